ossicle-channel datasheet
=========================

ossicle-channel is the I path of the receive IF channel filter of a Bluetooth Low Energy radio on SKY130 at
1.8 V. It is a first-order charge-sharing IIR low-pass filter clocked at 64 MHz with 24 dB of gain, a 1 MHz or
2 MHz bandwidth selected by ``range_2m``, and a 4-bit gain trim. The figures on this page come from
transistor-level runs in which the core (gm_cell, cmfb and replica_bias) is its drawn layout's extraction,
with its parallel units merged, and charge_share and phase_clock are schematics with junction areas and
estimated wire loads, except where a figure names another source. The error-and-noise model is not built
yet.

Operation
---------

``en`` low switches off the bias generator and the four-phase clock. When ``en`` rises, ``channel_ctrl``
synchronises it, latches ``range_2m`` and ``trim0`` to ``trim3``, and keeps ``hold`` asserted for 256 clock
periods (4 us), during which every transconductor gate is tied to its bias line and the outputs are shorted
to each other. ``ready`` is asserted 64 periods (1 us) after ``hold`` is released. While ``en`` and ``hold``
are both asserted, a tenth-scale copy of the vcm divider drives vcm through an nMOS switch, and after
release the 100 kOhm divider alone holds it. The times from ``en`` below are those of the ``startup``
bench's run from ``en`` in the sign-off run on revision f46d098, read on 250 ns means. That bench drives
``hold`` itself and releases it 3.5 us after ``en``, half a microsecond before ``channel_ctrl`` would, so the
output common mode settles after that release. At slow_cold vcm is last outside 1 mV of its final value
after the release in that bench, which runs at ngspice's default truncation tolerance; at the filter's
tolerance of 3 vcm moves by 0.6 mV at the release. ``en`` must rise
after ``vdd`` is inside its range: with ``en`` tied to a supply that ramps slower than about 5 us, the hold
count starts before the bias can settle, and the output common mode then recovers only at the input
high-pass corner.

.. list-table::
   :header-rows: 1

   * - settled from ``en`` (us)
     - tt
     - slow_cold
     - fast_hot
   * - vcm to 1 mV
     - 2.25
     - 4.50
     - 2.00
   * - vbn to 1 mV
     - 2.50
     - 2.50
     - 2.50
   * - vgn to 1 mV
     - 3.00
     - 2.50
     - 3.00
   * - supply current to 2 %
     - 3.75
     - 3.75
     - 3.75
   * - output CM to 2 mV
     - 4.00
     - 4.75
     - 4.25

The gain at 250 kHz is

.. math::

   A = k_c \frac{1+\alpha}{2} |H(f)| \frac{g_1}{f_s C_R + g_o + f_{ref} C_r}

with :math:`k_c` the input coupling divider, :math:`\alpha = C_H/(C_H+C_R)`, :math:`g_1` the
transconductance of one inverter, :math:`g_o` its output conductance and :math:`f_{ref} C_r` the load of the
common-mode refresh. The bias generator makes :math:`g_1` proportional to 16 MHz times a MIM capacitor built
from the same unit as :math:`C_R`, so the untrimmed gain depends on the MOS spread only.

Production trim
---------------

At 27 C and 1.8 V, in the 1 MHz range, a 250 kHz tone of 20 mVpp differential is applied at code 8 from the
release of ``hold``, and the gain is measured as the fundamental of the differential output over a whole
period after the ready time.
The trim law then predicts the code that gives 24.1 dB. That code is applied with a new enable, because
``channel_ctrl`` takes ``trim0`` to ``trim3`` only when ``en`` rises, and its gain is measured in the same way.
Its neighbour toward 24.1 dB is taken if the law puts it closer. The code is held over supply, temperature and both ranges. The
law is the replica transconductance against code at tt (bench ``trim_law`` on the schematic, ``signoff sim``
on revision 2bc6c1c):

.. list-table::
   :header-rows: 1

   * - code
     - 0
     - 2
     - 4
     - 6
     - 8
     - 10
     - 12
     - 14
     - 15
   * - gain change (dB)
     - -2.62
     - -1.93
     - -1.27
     - -0.63
     - 0
     - 0.62
     - 1.22
     - 1.82
     - 2.12

Results
-------

Figures of the sign-off run ``signoff run signoff/channel.toml`` in ``.ci/run`` on revision f46d098, with the
core extracted, after the production trim at each corner's process. Corners are tt (1.8 V, 27 C), slow_cold
(ss, 1.62 V, -40 C, high resistors and capacitors) and fast_hot (ff, 1.98 V, 85 C, low resistors and
capacitors). Every transient of the filter ran at trtol 3 with KLU. The power includes an upper bound of
0.018 mW for channel_ctrl from a transistor-level run of its gate netlist. The noise line is the record
``gm_noise`` (differential .noise of gm_cell alone, ``signoff sim`` on the schematic of revision 2bc6c1c), not
the specification's noise figure, which the error-and-noise model will give with kT/C added. The offset is
that of the extracted gm_cell. The extracted gain reads about 0.38 dB high, because Magic counts the MIM
overlap of Cs_ref and of the coupling capacitors as wiring (design notes).

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow_cold
     - fast_hot
   * - gain at 250 kHz, 1 MHz range (dB)
     - 23 to 25
     - 24.28
     - 24.00
     - 24.51
   * - gain at 250 kHz, 2 MHz range (dB)
     - 23 to 25
     - 24.23
     - 23.91
     - 24.51
   * - -3 dB bandwidth, 1 MHz range (MHz)
     - 0.85 to 1.15
     - 0.987
     - 1.042
     - 0.939
   * - -3 dB bandwidth, 2 MHz range (MHz)
     - 1.7 to 2.3
     - 1.925
     - 2.123
     - 1.795
   * - trim code
     -
     - 7
     - 8
     - 6
   * - untrimmed gain at code 8, whole channel (dB)
     - 21 to 27
     - 24.64
     - 24.11
     - 25.16
   * - output CM distance from vcm (mV)
     - 40
     - 0.7
     - 1.3
     - 1.0
   * - HD3 at 200 mVpp differential output (dBc)
     - -40
     - -69.2
     - -65.4
     - -74.0
   * - output swing of the HD3 tone (mVpp)
     - at least 200
     - 201.5
     - 202.1
     - 201.7
   * - CM step overshoot (%)
     - 20
     - 6.1
     - 5.3
     - 6.2
   * - CM step settling to 1 mV (us)
     - 5
     - 1.10
     - 0.97
     - 1.22
   * - start-up settling (us)
     - 20
     - 14.25
     - 14.50
     - 14.50
   * - power at 64 MHz (mW)
     - 1.1
     - 0.465
     -
     -
   * - input-referred offset sigma, 30 samples (mV)
     - 4
     - 0.59
     -
     -
   * - gm_cell input noise at 500 kHz, source excluded, without kT/C (nV/rtHz)
     -
     - 12.50
     - 9.84
     - 14.82

The trim code is held over supply and temperature. At -40 C and 1.98 V, the corner of the ranges that the
table's corners do not reach, the passband runs the filter once more from ``en`` at each process's trim code
in the 2 MHz range. It read 24.61 dB at 250 kHz and 1.2 mV of output CM from vcm at tt in the same sign-off
run, and 24.66 and 24.60 dB and 1.00 and 0.52 mV with ss and ff transistors on revision efa56ac, whose
passband ran that part at every corner, against 23 to 25 dB and 40 mV.

Beyond the three corners of the table, the passband, the common-mode step and each block's shortest bench were
run once at 17 crossed corners (``make crossings`` on revision 430d953, core extracted, charge_share and
phase_clock on the schematic): ss and ff at 85 C and 1.62 V; tt and ff at -40 C and 1.98 V, and ss there with
resistors and capacitors high; sf and fs at both ends of supply and temperature; tt with resistors and
capacitors high and low; ss at -40 C and 1.62 V with them low and ff at 85 C and 1.98 V with them high. Each
with the trim code of its process held, every figure stayed inside its limit: gain 23.63 to 24.73 dB in both
ranges, bandwidth 0.941 to 1.028 MHz and 1.825 to 2.056 MHz in the two ranges, output CM within 5.0 mV of vcm,
CM step overshoot at most 6.7 % and settling at most 1.28 us, and HD3 no worse than -52.3 dBc (sf at 1.98 V
and -40 C; -62.9 dBc or lower elsewhere). The README holds the table of each corner.

The bandwidth is the -3 dB point of the tones at 250 kHz and around the pole, against a low-frequency gain
taken from the 250 kHz tone with a first-order correction.

The offset is that of the transconductor alone at its operating point (bench ``offset``): the differential
output current into outputs held at mid-supply, divided by :math:`g_1` from the input pins at 250 kHz,
coupling divider included. The bias lines come from diode-connected cell units at the cell currents.

Input common mode and supply
----------------------------

Each pair of the transconductor has a common-source tail, so a common-mode move of the gates moves only the
tail nodes, and a supply step falls across the pMOS tail. The tolerated steps below are those of the
``steps`` record (``signoff sim`` on the schematic of revision 2bc6c1c and of later revisions with the same
circuits): one filter run at code 8 in the 1 MHz range with a 250 kHz tone of about 100 mVpp at the
output, an input common-mode step through the 500 Ohm source resistance of each input, and, after a second
hold, a supply step through 1 Ohm. The output CM error is the worst distance of the output common mode from
vcm in 62.5 ns means over the 4 us after the step, and the gain shift is the change of the tone's gain over
that period.

.. list-table::
   :header-rows: 1

   * - step (1 ns edge)
     - figure
     - tt
     - slow_cold
     - fast_hot
   * - input common mode +20 mV
     - output CM error (mV)
     - 6.9
     - 10.2
     - 8.5
   * -
     - gain shift (dB)
     - 0.010
     - 0.013
     - 0.008
   * - supply -50 mV
     - output CM error (mV)
     - 29.9
     - 34.6
     - 28.2
   * -
     - gain shift (dB)
     - -0.092
     - -0.130
     - -0.086

The gain shift after a supply step is the reference current's own dependence on the supply (about 1 % per
50 mV), which stays for as long as the supply does. Steps up to these sizes and edges keep the output common
mode inside the specification's 40 mV.

The coupling capacitors also keep the input of the instant of hold release as a differential offset at the
gates, which decays at the input high-pass corner, so the differential input must be quiet (under about
0.3 mV) when ``hold`` is released. The production trim and the benches start their tones at the release. In
the ``twotone`` record at tt (two tones of 100 mVpp each at the output, ``signoff sim`` on the extracted core
of revision ee1d016), a release with the tones at zero left -0.63 mV of output offset, with IM3 at -70.0 dBc
and IM2 at -84.0 dBc, while a release with the tones on left 71 mV of offset, with IM3 at -56.6 dBc and IM2
at -47.5 dBc.

Supply ripple
-------------

Ripple on ``vdd`` reaches the output common mode, and the differential output only by microvolts. The figures
below are those of the ``ripple`` record (``signoff sim`` on the schematic with estimated wire loads of
revision d92d63b, not yet on the extracted core): one filter run at code 8 in
the 1 MHz range with a 250 kHz tone of about 100 mVpp at the output, started with ``hold`` released and the
input at zero, then 10 mV peak of ripple on the supply source, which feeds ``vdd`` through 1 Ohm. The ripple
runs first at 1 MHz and then at 16 MHz in three parts, each a quarter period later against the clock than the
one before. The clock and control inputs stay at the nominal 1.8 V. Every amplitude is read over one tone
period, which holds whole periods of the ripple, less the same reading over a tone period before the ripple
starts. The steady shift is the change of the mean output common mode from vcm over the same period.

.. list-table::
   :header-rows: 1

   * - 10 mV peak of ripple on vdd
     - figure
     - tt
     - slow_cold
     - fast_hot
   * - 1 MHz
     - output CM (mV)
     - 7.47
     - 7.46
     - 7.06
   * -
     - output CM from vcm (mV)
     - 6.95
     - 7.10
     - 6.19
   * -
     - vcm (mV)
     - 1.76
     - 1.62
     - 2.03
   * -
     - differential output (uV)
     - 1.2
     - 0.4
     - 4.0
   * - 16 MHz, largest of three phases
     - output CM (mV)
     - 3.56
     - 4.12
     - 3.23
   * -
     - differential output (uV)
     - 0.8
     - 0.6
     - 1.2
   * - 16 MHz, worst phase
     - steady output CM shift (mV)
     - 16.4
     - 15.8
     - 16.8

The CM pMOS keeps its gate-source voltage under ripple (vcmc followed ``vdd`` to within 0.33 mV at 1 MHz
and tt), because the loop moves the outputs instead: between refreshes the sense capacitors keep their
charge, so the output common mode follows ``vdd``, and only the refresh pulls it back to vcm. Ripple at
16 MHz, the rotation rate of the four phases, is met by the switched circuits at the same point of every
cycle, so it shifts the output common mode by a steady amount that depends on its phase against the clock.
At the three phases of the record the shift is a part of under 1 mV that does not depend on the phase
and a part of up to 16 mV that does. Ripple close to 16 MHz but not locked to the clock is expected to
turn this shift into a wander of the output common mode at the difference frequency. The 16 MHz component
itself averages out over a clock cycle of four phases, which is how the CM row reads the output, but it
reaches the next stage.

The tolerated ripple below keeps the output common mode within the specification's 40 mV of vcm, with
the corner's output CM distance from vcm in the passband (table above) taken off the 40 mV. It assumes that
the figures scale with the ripple amplitude. A copy of the tt run with 30 mV peak of ripple read 21.15 mV
from vcm at 1 MHz and a shift of 49.05 mV at the worst phase at 16 MHz, within 2 % of three times the
figures at 10 mV. Ripple at frequencies other than 1 MHz and 16 MHz has not been run.

.. list-table::
   :header-rows: 1

   * - tolerated ripple on vdd (mV peak)
     - tt
     - slow_cold
     - fast_hot
   * - 1 MHz
     - 56
     - 54
     - 63
   * - 16 MHz, any phase against the clock
     - 24
     - 24
     - 23

Figures not yet produced
------------------------

Input-referred noise comes from the error-and-noise model, which is not built yet. The ``gm_noise`` record
gives the transconductor's part, and ``nmos_noise`` that of the input nMOS of one side. The model's
agreement with the transistors and the control logic's Icarus bench and its OpenROAD flow are not produced
yet. Each of these stands in ``signoff/pending``.
