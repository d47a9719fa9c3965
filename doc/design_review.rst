Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, and who
worked concrete cases through it. Each fault below is fixed in the plan that the circuits follow. The last
column names the bench or run that covers the fault, or the step that will bring it where it does not exist
yet. Benches named here are in ``signoff/channel.toml``. Those that a row of the limits reads run in
``signoff run`` at every corner. The others (gatebias, gm_op, nmos_noise, phases, trim_law) are records,
which ``make records`` runs at every corner through ``signoff sim``, and ``make test`` runs them after
``signoff run``.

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
       over its measured period (0.71 mV at slow_cold at most); ``startup`` from both ramps and from en.
   * - DR2
     - A linear 4-bit DAC cannot span the trim range in steps of 0.4 dB or less.
     - Blocker
     - Reference gm follows 16 MHz times a MIM capacitor; DAC law (31 + k) / (47 - k); trim measures code 8,
       then the predicted code, and takes the neighbour if closer.
     - ``trim_law`` (record) prints span, largest step and monotonicity at each corner, and ``passband``
       trims at slow_cold and fast_hot. The sweep of the sf and fs corners comes with the corner work.
   * - DR3
     - Noise budget left out nMOS flicker and the gate-bias network.
     - Blocker
     - Input nMOS 64 um2 at L = 2 um, gate-bias elements of about 100 MOhm on gate nodes over 4 pF.
     - ``nmos_noise`` (record: .noise of one input nMOS at its size and current, flicker term at 500 kHz).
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
     - CM pMOS carries half of the pMOS current; replicas at the cell devices' size and density.
     - ``offset`` prints ``cm_error_mv`` of each of its 30 samples.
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
     - CI prints its wall time; CPU seconds per simulated microsecond are in the README. The whole of
       ``.ci/run`` took 70 minutes on 8 cores, over the 30-minute aim; a 2-core run has not been made.
   * - DR9
     - Three corners leave skew and crossed temperature untested.
     - Minor
     - Make targets for sf, fs, ff at -40 C and ss at 85 C.
     - Comes with the corner work.
   * - DR10
     - Switched-capacitor reference oscillates with its smoothing capacitor.
     - Blocker
     - 6.3 pF on the mirror gate puts the mirror pole 6.6 times below the loop limit at every corner.
     - ``startup`` from both ramps and from en at every corner, with a kick of the mirror node after
       settling whose decay is printed. The planted fault removes the capacitor, and the ``reference``
       bench then fails at tt.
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
       ``reference`` bench at tt.
       The trim measures code 8 and the predicted code in two short runs, each 9 us from en, rather than
       in one run with the code changed under a short hold.
     - CI prints its wall time; CPU per simulated microsecond is in the README. The offset samples start
       the reference from en through its start-up branch, not from .nodeset, because the switched source
       node has no DC path and .nodeset finds a false state.
   * - DR14
     - g1/go of 175 does not hold go to 0.1 fs*CR.
     - Minor
     - g1/go of 212 or more at the first cut.
     - ``gm_op`` (record) prints g1/go at the three corners. It reads 163 at tt, short of 212 (see the
       design notes).
