Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, and who
worked concrete cases through it. Each fault below is fixed in the plan that the circuits follow. The last
column names the bench or run that covers the fault, or the step that will bring it where it does not exist
yet. Benches named here are in ``signoff/channel.toml``. Those that a row of the limits reads run in
``signoff run`` at every corner. The others (gatebias, gm_op, gm_noise, nmos_noise, phases, trim_law, twotone, steps, ripple) are
records, which ``make records`` runs at every corner through ``signoff sim``, outside ``make test``. The
cm_mismatch bench is a record of its own, run by ``make cm-mismatch``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Gate bias cannot settle within a whole-filter run after enable (function at slow_cold, 20 kHz
       input corner, gate starting at 0 V).
     - Blocker
     - Hold transmission gates tie each gate to its bias line until ``channel_ctrl`` releases hold; every
       whole-filter bench starts with en low and hold asserted.
     - ``function`` at all three corners within 10.6 us of simulated time, printing ``gate_bias_error_mv``
       over its measured period; ``startup`` from both ramps and from en. The first cut read 0.71 mV at
       slow_cold at most, at the start of the measured period, in the sign-off run of revision bb45c2e. With
       2 um hold switches the resized cell read 0.115 mV at slow_cold in the ``.ci/run`` of revision
       694a533. Neither circuit is the present one, and no figure of the present cell is recorded.
   * - DR2
     - A linear 4-bit DAC cannot span the trim range in steps of 0.4 dB or less.
     - Blocker
     - Reference gm follows 16 MHz times a MIM capacitor; DAC law (31 + k) / (47 - k); trim measures code 8,
       then the predicted code, and takes the neighbour if closer.
     - ``trim_law`` (record) prints span, largest step and monotonicity at each corner, and ``passband``
       trims at slow_cold and fast_hot. ``make trim-law`` runs it at 27 C and 1.8 V of tt, ss, ff, sf and
       fs (``corners/trim_law.toml``). On revision a56baad: span 2.739 to 2.741 dB below code 8 and 2.217 to
       2.220 dB above it, largest step 0.3616 to 0.3618 dB, monotonic at all five.
   * - DR3
     - Noise budget left out nMOS flicker and the gate-bias network.
     - Blocker
     - Input nMOS 192 um2 at L = 4 um, gate-bias elements of about 100 MOhm on gate nodes over 6 pF.
     - ``nmos_noise`` (record: .noise of the input nMOS of one side at its size and current, flicker term
       at 500 kHz) and ``gm_noise`` (record: differential .noise of gm_cell with its real bias elements).
       The noise row of the model comes with the model.
   * - DR4
     - First-cut gain 1.5 dB low, model would not match the benches.
     - Major
     - One gain definition (fundamental of the continuous differential output over whole periods), full
       gain formula, first cut re-centred.
     - ``function`` at tt (row ``function_typical``) and ``gm_op`` (record) printing g1/go at the three
       corners. The model rows come with the model.
   * - DR5
     - Replica mismatch puts the output CM error near 40 mV at 3 sigma.
     - Major
     - CM pMOS carries half of the pMOS current; replicas at the cell devices' size and density; vcmc_nom
       from a half-cell replica whose output is held at vcm, so the cell runs balanced.
     - ``make cm-mismatch`` (record) runs 30 whole-filter samples at tt (bench ``cm_mismatch``) and
       records the mean and sigma of ``cm_error_mv``, and the magnitude of the mean plus three sigma added
       to the worst corner's ``cm_error_mv`` of ``passband``, against 40 mV: 22.2 mV on revision 9a8503c
       (mean -3.79 mV, sigma 4.27 mV, corner figure 5.6 mV).
   * - DR6
     - CMFB refresh capacitors load the signal.
     - Major
     - Cr of about 8 fF at 16 MHz, under 1 % of fs*CR, and the term carried in the gain formula.
     - The run of ``passband`` with the refresh held comes with the corner work.
   * - DR7
     - Bandwidth budget missed the fixed capacitance and go.
     - Major
     - CH sized with go, f_ref*Cr and every fixed capacitance.
     - ``passband`` at slow_cold and fast_hot in both ranges.
   * - DR8
     - CI run could exceed its time on two cores.
     - Major
     - Hold sequence keeps every whole-filter run short; faults aim at short benches; long sweeps are make
       targets.
     - CI prints its wall time and CPU minutes; CPU seconds per simulated microsecond are in the README.
       The whole of ``.ci/run`` took 528 CPU minutes on the first cut (recorded with revision 3dfeb47) and
       223.7 CPU minutes (40 minutes on 8 cores) on revision 8f94ce8 after the changes of DR15, still over
       the 200-minute budget; a 2-core run has not been made.
   * - DR9
     - Three corners leave skew and crossed temperature untested.
     - Minor
     - Make targets for sf, fs, ff at -40 C and ss at 85 C.
     - ``make crossings`` runs the shortest bench of each block (offset, reference, phases, cmstep) and
       ``passband`` at the 17 crossed corners of ``corners/crossings.toml``. Run on revision 430d953 with
       the core extracted: every row met at every crossed corner (README, table of the crossed corners).
   * - DR10
     - Switched-capacitor reference oscillates with its smoothing capacitor.
     - Blocker
     - 6.3 pF on the mirror gate puts the mirror pole 6.6 times below the loop limit at every corner.
     - ``startup`` from both ramps and from en at every corner, with a kick of the mirror node after
       settling whose decay is printed. The planted fault removes the capacitor, and the fast-ramp start of
       ``startup`` then fails at tt.
   * - DR11
     - Gate-bias element does not hold the gate at its bias line.
     - Major
     - Continuous-time subthreshold element of about 100 MOhm, no switched refresh.
     - ``gatebias`` (record) prints element current times resistance for both gate types at every corner.
   * - DR12
     - Hold pulled the transconductors' DC imbalance into vcm.
     - Major
     - Hold shorts outp to outn, the CMFB runs during hold, vcm carries no DC load.
     - ``passband`` takes ``cm_error_mv`` from the first whole period after the ready time and prints
       ``vcm_release_mv``.
   * - DR13
     - Bench list needed about three CPU hours.
     - Major
     - One trim per corner at 27 C and 1.8 V, both cmstep codes in one run, the fault aimed at the
       fast-ramp start of ``startup`` at tt.
       The trim measures code 8 and the predicted code in one run, with the code changed under a short
       hold.
     - CI prints its wall time; CPU per simulated microsecond is in the README. The offset samples are
       operating points of gm_cell alone with replica bias lines. The cm_mismatch samples start the
       reference from en through its start-up branch, not from .nodeset, because the switched source node
       has no DC path and .nodeset finds a false state.
   * - DR14
     - g1/go of 175 does not hold go to 0.1 fs*CR.
     - Minor
     - g1/go of 212 or more at the first cut.
     - ``gm_op`` (record) prints g1/go at the three corners. At tt it read 163 with L = 2 um input devices
       (``make records`` on revision 6e1d6eb), 247 after the resize (``.ci/run`` on revision 694a533) and
       191 with the lvt input units and the tails (``signoff sim`` on revision 2bc6c1c), below the 212 of
       the fix (design notes).
   * - DR15
     - The named CPU levers left CI near 275 CPU minutes before the extracted core, the model, the logic
       bench, the flow and the faults.
     - Blocker
     - channel_ctrl in Icarus through d_cosim in ``function``; ``offset`` on gm_cell alone at an operating
       point; the fault on the ``reference`` bench at tt; records out of ``make test``; the HD3 tone in the
       1 MHz tone run; shorter startup runs, each ending 2 us after hold release; KLU in every transient of
       the filter; one simulation at a time inside the command benches. The vcm fast start brings vcm to
       1 mV within 0.5 us of en, but the sense-capacitor precharge at slow_cold still needs about 4.5 us,
       so the holds were not shortened.
     - ``.ci/run`` prints its CPU minutes: 223.7 on revision 8f94ce8 and 226.1 on 4af7688, both with other
       simulations on the machine, against 200. The passband tones now run in one deck with short holds
       between its parts. The levers measured and not kept are in the README.
   * - DR16
     - The transconductor noise was read as a per-side figure.
     - Not a fault
     - The ``nmos_noise`` record copied the replica's noise with the gate bias; it now takes the bias
       through a noiseless low-pass. It read 13.3 nV/rtHz at tt on the standard L = 2 um input units
       (``make records`` on revision 6e1d6eb) and reads 10.13 nV/rtHz on the lvt units (``signoff sim``
       on revision 84c00ff).
     - ``gm_noise`` (record) with its known-case check, differential at tt: 14.31 nV/rtHz on the resized
       cell without tails (``.ci/run`` on revision 694a533) and 12.50 nV/rtHz on the tailed cell with lvt
       input units (``signoff sim`` on revision 2bc6c1c); the model's noise row.
   * - DR17
     - A circuit fault that moves model and transistors alike leaves the model rows unmoved.
     - Major
     - The fault that must move a model figure is aimed at a figure only the model gives.
     - Comes with the model.
   * - DR18
     - An input common-mode step cannot be held by any loop at its edge.
     - Major
     - The tolerated step is defined by size and edge time, and the rejection acts through common-mode
       currents only. A first revision was broken (CM1 to CM14 below) and replaced by a second, tails under
       each pair (TR1 to TR12 below), which is reviewed and not built.
     - The input common-mode and supply step benches come with the revision.
   * - DR19
     - With the logic in Icarus the power row misses the logic.
     - Minor
     - ``function`` adds the supply power of a short transistor-level run of channel_ctrl's gate netlist
       clocked at 64 MHz, an upper bound because the counter runs there.
     - The power row: 0.442 mW at tt, of which 0.018 mW is the logic, in the sign-off run of revision
       6466f46. Before the resize and the tails it read 0.252 mW (sign-off run of revision 8f94ce8).

Common-mode and supply rejection of the transconductor
------------------------------------------------------

The first cut passes an input common-mode step to the output common mode at the full g1, and a supply step
moves every pMOS gate-source voltage for the gate-bias time constant of about 0.6 ms. In runs at tt a 20 mV
input common-mode step with a 1 ns edge put the output common mode 190 mV below vcm at once and 70 mV below
for the gate-bias time constant, and a 50 mV supply step put it 72 mV above vcm with the gain 0.85 dB high.
A revision of the transconductor was drawn up to fix both: a gate common-mode servo for each gate pair,
whose two bias elements return to a servo-driven node vx that also reaches each gate through a 0.5 pF MIM
capacitor Cx, with tolerated steps of 20 mV at the input and 50 mV of supply, each with an edge of 1 us or
longer, and the input required to be quiet at hold release.

The revision was read against the specification and the plan alone and broken by worked cases, with device
figures (bias lines, gm, sense-device headroom, Vgs mismatch over 100 devices, gate capacitance, element
current against voltage, hold-switch leakage, go) from ngspice runs of single devices at the three corners.
Loop, charge, noise, budget and CPU figures were worked by hand from them, and no servo transient was run,
because the revision gives no servo circuit. The revision is not built. It is to be reworked against the
findings below and reviewed again before the transconductor is drawn, and was replaced by the second
revision that follows.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 27 26

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CM1
     - The pMOS-pair servo cannot sense its gates: at slow_cold vbp is 0.352 V, so an nMOS sense device
       needs its tail at -262 mV (-177 mV with lvt), and a pMOS sense device at 3.5 uA needs its source at
       1.645 V with vdd at 1.62 V.
     - Blocker
     - Tail-less pfet_01v8 sense devices with the source on vdd, at lower density than the cell,
       compared with a double pfet on vbp through an nMOS mirror.
     - A DC sweep of each servo alone at the three corners, printing headroom and open-loop gain.
   * - CM2
     - vx must move (Cc/Cx) times the input step and (1 + Cc_p/Cx) times the supply step: a 50 mV supply
       step needs vx_p 460 mV from vbp, which is -0.11 V at slow_cold.
     - Blocker
     - Cx_p of about 1.2 pF (about -1 dB of the pMOS share), or a tolerated supply step of 20 to 25 mV,
       with the swing stated per corner.
     - Step benches at slow_cold printing peak vx and its headroom.
   * - CM3
     - nfet_01v8 sense devices on vbn leave their tail at +10 mV or below; lvt leaves 59 to 110 mV, in
       triode at fast_hot.
     - Major
     - Low-density lvt sense devices with a weak-inversion or resistor tail, headroom stated per corner.
     - The servo DC sweep.
   * - CM4
     - A 16 um2 sense device has a Vgs sigma of 1.65 mV, so the servo offset misses the 1 mV gate-bias
       rule in about half of the parts, and 3 sigma would need about 400 um2 per device.
     - Major
     - Budget the servo offset against the figures it moves instead of the 1 mV rule.
     - A 30-sample mismatch run of the servo alone.
   * - CM5
     - The servo offset adds 13.6 mV (3 sigma) of output CM error: 35 mV in steady state and 42 mV with a
       tolerated input step, over the 40 mV row.
     - Major
     - Re-budget the CM row, or a tolerated input step of about 10 mV.
     - The cm_mismatch record with the servos in.
   * - CM6
     - The subthreshold element conducts one way: with vx above the gate it passes 0.22 to 0.30 nA, so vx
       relaxes at about 0.5 mV/us (450 to 850 us after a step), and three 50 mV supply steps 100 us apart
       drive vx_p above vdd.
     - Major
     - A bias element that conducts both ways, or a stated step spacing and ramp rate.
     - A recorded make target of about 2 ms with repeated steps.
   * - CM7
     - Each sense device adds 80 fF to its gate: kc falls 0.79 dB, not 0.6 dB, and the cell's input
       noise rises 9.5 %.
     - Minor
     - Corrected trim centre and noise budget.
     - ``gm_noise`` with the servo in, and the untrimmed gain at code 8.
   * - CM8
     - g1/go is already 160 against 212 and falls with the 11 % current needed to restore g1.
     - Minor
     - go restated at the new currents, longer output devices or the go spread in the budgets.
     - ``gm_op`` at every corner.
   * - CM9
     - The servos need about 100 uW, not 50 uW.
     - Minor
     - Corrected figure; the power row keeps its margin.
     - The power row.
   * - CM10
     - The quiet-release rule conflicts with the trim and passband benches, which release hold with the
       tone present (about 0.01 dB of gain).
     - Minor
     - Apply the tone after ready in trim and benches, or bound the error.
     - ``passband`` released once at a tone peak and once quiet.
   * - CM11
     - The new whole-filter step benches are unbudgeted in CPU and too short to see the relaxation of CM6.
     - Minor
     - Step benches on gm_cell, servo and cmfb without the clocked filter, one whole-filter step run at tt.
     - The CPU figures in the README.
   * - CM12
     - Suspected conditional stability from the element-Cx doublet, interaction with the CMFB loop, start
       at release.
     - Not a fault
     - The doublet (3.2 kHz zero, 2.7 kHz pole) sits 500 times below the 1.6 MHz crossover; the CMFB loop
       is about 17 times faster; the gates start 0.2 mV off.
     - The servo step bench.
   * - CM13
     - Suspected leakage against the 1 mV rule.
     - Not a fault
     - 52 fA of hold-switch leakage at fast_hot gives 5 uV.
     - ``gatebias``.
   * - CM14
     - Suspected HD3, CM-to-differential conversion, servo noise and MIM area.
     - Not a fault
     - About -68 dBc, 0.3 mV of output step, 0.3 nV/rtHz and 1000 um2.
     - ``passband``, ``gm_noise``.


Second revision: tails under each pair
--------------------------------------

The second revision gives each pair of the transconductor a common-source tail: the input nMOS of both
sides share a source node tied to vss by a tail of 2N input units on vbn, and the signal pMOS share one tied
to vdd by 2P signal units on vbp, with the pMOS pair in its own n-well. A common-mode move of the gates then
moves only the tail nodes, and a supply step appears across the pMOS tail instead of the signal pMOS. Two
new lines, vgn and vgp, bias the gates from long diodes at a fixed ratio of the unit (four nMOS of w = 4 um,
l = 12 um and four pMOS of w = 8 um, l = 8 um for the present units, each line at four unit currents so that
it settles inside the hold), and the replicas of vbn and vbp and the sinks that mirror vbn carry a copy of
the input unit on top, gate on vgn, so that their drains sit at the tail voltage. Without those copies the
output common mode sat 9 to 16 mV off vcm in the block runs. The input
must be quiet at hold release (under 0.3 mV differential), which the benches meet by starting their tones at
each release. In block runs of prototype decks, a 20 mV input common-mode step with a 1 ns edge moved the
output common mode by 1.0 to 1.1 mV and the gain by 0.012 to 0.018 dB at the three corners, against 63 to
73 mV and 0.84 to 0.98 dB for the present cell, and a 50 mV supply step moved them by 0.3 mV and 0.01 dB at
tt. More CMFB loop gain was rejected because the gain moved 0.9 dB even with the outputs clamped, and a
fast-settling gate-bias mode after release because it keeps a new sample of about the amplitude times the
ratio of its corner to the signal frequency.

The revision was read against the specification and the plan alone, and broken by worked cases with small
decks of kit devices at the revision's sizes and currents, at tt, slow_cold and fast_hot and codes 0, 8 and
15. No deck of the project, no whole-filter run and no mismatch run was made in that reading.

The revision is built. TR2 was met with lvt input units, an lvt vgn line (w = 2.5 um, l = 8 um), lvt
nMOS-gate elements and 2 um lvt nMOS hold halves, which put vgn at 0.74 to 0.88 V at slow_cold, and both
lines run at twice the replica current so that they slew the held gates within the hold (design notes,
"Tailed pairs at slow_cold" and "Gate lines slewing the held gates"). The ``steps`` record (one filter run at
code 8 with a 250 kHz tone of about 100 mVpp at the output, an input common-mode step of +20 mV and, after a
second hold, a supply step of -50 mV, both with 1 ns edges) read at tt, on the schematic of revision
2bc6c1c and of later revisions with the same circuits, an output CM error of 6.9 mV and a gain shift of
0.010 dB after the input step and 29.9 mV and -0.092 dB after the supply step, against 540 mV, +0.64 dB,
357 mV and -1.05 dB for the cell without tails. At slow_cold it read 10.2 mV, 0.013 dB, 34.6 mV and
-0.130 dB, and at fast_hot 8.5 mV, 0.008 dB, 28.2 mV and -0.086 dB. The findings stand as follows: TR1 is covered at code 8 by ``steps`` at slow_cold, not at
code 0; TR2 is fixed as above; TR3 stands (the vgp sink runs about 3 % short of its current at slow_cold and
code 15 in the block runs, which moves vgp by about a millivolt); TR4 is met by keeping ``steps`` a record,
outside ``make test``, at about 20 us of filter transient a corner; TR5 is open, and ``steps`` shows it as
the -0.09 dB gain shift after the supply step; TR6 does not apply to the built lines; TR7 stands, with g1/go 191 at
tt on ``gm_op`` with the lvt units (design notes); TR8 to TR12 are as the table gives.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 27 26

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - TR1
     - The fast supply drop of 100 mV is bounded at fast_hot, but slow_cold at code 0 has the least pMOS tail margin (90 mV by the revision's own table). A drop from 1.72 V to 1.62 V with the gates held takes the margin from 106 mV to 13 mV, the pMOS tail current down 5.1 % and the gain down 0.09 dB.
     - Major
     - Bound the drop at slow_cold and code 0 (about 60 mV), or widen the pMOS tail margin with a longer vgp level device or a lower signal-pMOS density.
     - The supply step bench with a drop at slow_cold and code 0, printing the tail margin.
   * - TR2
     - The nMOS gate line rises to 0.90 V (code 8) and 0.96 V (code 15) at slow_cold, where an nMOS gate-bias element would need 1.60 V and 1.67 V of gate drive on a 1.62 V supply. A minimum hold gate at that level is 7.7 times weaker and leaves the gates 160 to 200 mV short at release, and 10 mV of device shift between the sides turns that into 8 to 20 mV of differential sample.
     - Major (blocker with nMOS elements)
     - Lower the nMOS gate line, for example with nfet_01v8_lvt input and tail units, then size the hold gates and the element drive at slow_cold and code 15.
     - ``gatebias`` at slow_cold, codes 8 and 15; ``startup`` with the differential gate offset at release.
   * - TR3
     - The vgp sink leaves saturation at slow_cold and code 15 (77 mV against 92 mV) and runs 14 % short of its current.
     - Minor
     - A sink at lower density or of nfet_01v8_lvt.
     - A headroom bench with the sink's margin at codes 0 and 15.
   * - TR4
     - The proposed step benches were costed with ideal 16 MHz phases. With phase_clock at 64 MHz a run costs about 4.5 CPU minutes, so six runs would put CI at about 216 to 251 CPU minutes.
     - Major
     - Both steps in one deck per corner, at slow_cold and fast_hot, the tt run a make target, and the CPU measured with phase_clock before landing.
     - The CPU record of a whole ``.ci/run``.
   * - TR5
     - The reference current rises about 1 % per 50 mV of supply, so the trimmed gain moves about 0.38 dB at 1.62 V and 1.98 V, and the gain budget sums to 0.93 dB against the 1 dB of the limit.
     - Major
     - A supply-independent reference current (cascoded mirror and DAC outputs, or a regulated reference supply).
     - ``passband`` at slow_cold and fast_hot; a supply sweep of the trimmed reference current.
   * - TR6
     - The revision's slow_cold headroom table fits outputs at 0.9 V, not at the corner's vcm of 0.81 V. The tail margins are unaffected.
     - Minor
     - Regenerate the table with the outputs at vdd/2.
     - The headroom bench.
   * - TR7
     - g1/go is 162 to 169 against 212, and the go term is 11 % of the 1 MHz pole.
     - Minor
     - The longer input devices of the resize.
     - ``gm_op``; ``passband``.
   * - TR8
     - The CM budget sums (31.4, 36.7 and 42.1 mV) are right, but the 1 us supply-edge case is under 40 mV only with the systematic term of code 8.
     - Minor
     - State the 1 us tolerance at code 8, or measure replica_bias at codes 0 and 15.
     - ``cmstep`` at codes 0 and 15; ``passband``.
   * - TR9
     - The trim releases hold two or three times, and the quiet-release rule needs the tone muted before each release. No bench checks the 0.3 mV limit.
     - Minor
     - Mute the tone in the trim procedure and the passband deck, and read the output offset at release with the tone muted at slow_cold.
     - ``passband`` (tones start at each release); ``twotone``.
   * - TR10
     - Suspected HD3 of the tailed pairs.
     - Not a fault
     - -72 dBc at 200 mVpp at slow_cold and code 0, -74 to -80 dBc elsewhere.
     - ``passband``.
   * - TR11
     - Suspected start-up of the new bias-line chain.
     - Not a fault
     - Settles to 1 mV by 1.46 us at slow_cold and code 0 with ideal feeds, with no second operating point.
     - ``startup`` with the tailed blocks.
   * - TR12
     - Suspected noise and power of the tails and lines.
     - Not a fault
     - The tails and lines add common-mode noise only, under 0.05 nV/rtHz with 2 % gm imbalance; power 0.317 mW at tt.
     - The noise row; ``function``.

Review of the drawn core
------------------------

A reading of the circuits, benches and sign-off set-up as built with the drawn core, and held-out runs of the
filter at tt, gave the findings below. Each names the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR20
     - The start-up row cannot fail: a run that never settles read the length of its record, a signal that
       never moves read 0 us, and no final value was compared with an operating point.
     - Blocker
     - Each start fails the startup bench with its reason when a signal still moves in its final 0.5 us,
       when its final values lie outside windows about the corner's operating point, or when more than 20 %
       of the kick is left after 1 us, and the starts fail together when they end apart. The planted
       reference fault is caught by the fast-ramp start at tt.
     - Unit tests of an unsettled, a flat, a ringing and a wrongly settled start, each failing, and a good
       start passing. ``startup`` at every corner and the planted fault, in the sign-off run of revision
       f824e7d.
   * - DR21
     - Supply ripple above the CM refresh rate reaches the output common mode (7.5 mV of output CM for
       10 mV peak of 1 MHz ripple at tt).
     - Major
     - The CM pMOS gate follows vdd within 0.33 mV of 10 mV, and the output CM moves because the CM loop
       moves the outputs to hold that gate-source voltage. A capacitor from vcmc to vdd lowered the 1 MHz
       figure by a third and left the 16 MHz shift as it was, so it was not kept. The datasheet states the
       tolerated ripple: about 54 mV peak at 1 MHz and 23 mV peak at 16 MHz.
     - ``ripple`` record at every corner, ``signoff sim`` on revision d92d63b (schematic).
   * - DR22
     - The HD3 tone was sized from the gain that the trim predicts at 27 C, so at slow_cold HD3 was read at
       194.7 mVpp.
     - Minor
     - The tones run pauses after its 1 MHz part, reads the corner's own 250 kHz gain, sizes the HD3 tone
       for 202 mVpp and resumes. The bench fails below 200 mVpp.
     - ``hd3_output_mvpp`` at every corner, in the sign-off run of revision f824e7d.
   * - DR23
     - The flat extraction doubles the cost of every filter transient.
     - Blocker for the CI budget
     - ``ossicle/reduce.py`` merges the flat extraction's parallel units into grouped instances, and the
       ``extracted`` key of each drawn cell gives it to signoff. A 4.5 us filter transient at tt took 236
       CPU s on it against 472 s on the flat extraction and 213 s on the schematic, with the differential
       output of the flat one within 10 nV (revision 19226ab).
     - Every channel bench on the extracted core; CI's CPU minutes in the README, from the ``.ci/run`` of
       revision f824e7d.
   * - DR24
     - Records outside CI are stale or never run, the CM mismatch target used an old corner figure by
       default, and a unit test skipped when ngspice was missing.
     - Minor
     - ``make cm-mismatch`` takes the corner figure from the last sign-off report or the command line and
       fails without one. The simulation tests fail without ngspice. Records not run on the present
       circuits stand in ``signoff/pending``.
     - The README's record tables; ``signoff/pending``.
   * - DR25
     - Cold at 1.98 V the start-up sense device could not hold its node low, the kick stayed on and the
       bias oscillated.
     - Major
     - Sense device a unit of the reference diode; load of three pMOS.
     - ``gain_cold``, ``cm_error_cold`` at tt; ``make bias-grid``.
   * - DR26
     - The datasheet's trim wrote its second code under a hold without a new enable, which the channel's
       pins do not allow.
     - Minor
     - The production trim applies the second code with a new enable.
     - The datasheet's production trim.
