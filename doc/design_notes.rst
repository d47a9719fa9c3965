Design notes
============

Each note records a failure met while designing the first cut, its cause and its fix.

Transconductor and common-mode feedback
---------------------------------------

Gate-bias element model fault
   An nMOS element of W = 0.42 um and L = 20 um stopped ngspice at ss and -40 C with "Pclm not positive".
   The L = 20 um bin of the kit is broken there. The element is now L = 14 um with a wider replica.

Slow drift after hold release
   With 250 fF sense capacitors the refresh time constant was about 2 us, and the small offset between the
   hold and run states drifted for microseconds, which read as 15 % overshoot in the first step run.
   Cs is now 60 fF, so the refresh time constant is about 0.5 us.

Precharge at slow_cold
   The transmission gates on the vcm and output side barely conduct at mid-rail at 1.62 V and -40 C, so the
   output CM sat 36 mV low at hold release. Those switches now use nfet_01v8_lvt.

Common-mode ripple
   Switch charge leaves 1 to 3 mV peak to peak of 16 MHz ripple on the outputs, more than the 1 mV settling
   window. Dummy switches on vcmc and more capacitance on vcmc did not reduce it. Settling is judged on the
   common mode averaged over each 62.5 ns clock period.

Replica systematic offset
   The diode replicas sat at a drain voltage of about 0.64 V against the cell's 0.9 V, so the cell ran about
   0.6 uA out of balance and the output CM sat 4 to 7 mV off vcm (passband cm_error_mv of 5.6, 4.1 and 5.0 mV
   at tt, slow_cold and fast_hot). A cascode cannot lift a diode's drain above its own gate, and a follower
   that sets the gap does not track vcm over supply and corner. vcmc_nom now comes from a half cell in
   replica_bias (four input units on vbn, four signal pMOS units on vbp and four CM pMOS units on vcmc_nom),
   whose output is held at vcm by an lvt pair. The pair steers a tail of half the input current between two CM
   units on each side, and the vcm side is the diode that sets vcmc_nom, so the half cell's CM units carry
   twice its current. The half cell therefore runs at the cell's gate and drain voltages, and the cell
   balances at vcmc = vcmc_nom. vbn and vbp still come from diodes at their own drain voltage, which moves the
   cell currents by about 1 % and so only the untrimmed gain. With the cell's outputs held at mid-supply and
   vcmc tied to vcmc_nom, a development deck read a cell imbalance of -0.87 uA at tt before and -0.012, 0.005
   and 0.006 uA at tt, slow_cold and fast_hot after. The half cell's output sits 6 to 14 mV below vcm, the
   pair's systematic offset, which is worth about 15 nA. In the same deck, replica_bias and gm_cell draw 126
   uA at tt against 100 uA before, and the doubled vbp replica (below) adds about 9 uA. passband then read
   cm_error_mv of 2.4, 3.5 and 3.6 mV at tt, slow_cold and fast_hot. That remainder was not broken down.

Ringing of the balance loop
   The half cell's output is the slow node of the loop, and vcmc_nom, with the gates of six CM units on it,
   is the second pole. With 2 pF on the output, a 40 fC kick undershot by 26 % at every corner. With 4 pF
   it undershoots by 9 % and settles within 0.4 us at tt.

Hold switch of the nMOS gate at slow_cold
   With the coupling capacitors grown to 13.7 pF, the nMOS gates were still 5.7 mV below vbn 6 us into
   hold at slow_cold, a time constant of about 2 us. At 1.62 V and -40 C the pMOS half of the transmission
   gate is off at 0.69 V and the minimum nMOS half barely conducts. The nMOS half is now 2 um wide. Its
   leakage raises the gatebias error at fast_hot from 0.035 mV to 0.14 mV, against 1 mV. The same slow
   hold, with 6.1 pF, is a likely cause of the 0.93 mV gate-to-bias error at slow_cold noted below.

Output CM at hold release at slow_cold
   The first passband run with the half cell read cm_error_mv of 33.1 mV at slow_cold, against 4.1 mV before,
   while tt and fast_hot read 2.4 mV and 3.6 mV. The output CM was 167 mV above vcm at hold release and
   decayed with the refresh time constant. At 1.62 V and -40 C, vbp and the held pMOS gates, 13 pF in all,
   came down from the supply through the minimum transmission gates and on 9.35 uA of sink current only by
   3.75 us after en, and the half cell's output, and with it vcmc_nom, could not settle before vbp did. The
   old vcmc_nom came from a diode on vbn and did not wait for vbp. Both halves of the pMOS-gate transmission
   gates are now 2 um wide, and the vbp replica and its sink have twice the units, so vbp carries 18.7 uA.
   A 5.5 us run of the passband tone deck at slow_cold then had vbp settled by 2.5 us and the output CM within
   2 mV of vcm from 3.75 us, before the release at 4.1 us, and passband read cm_error_mv of 3.5 mV at
   slow_cold.

gmin in the gate-bias bench
   The default gmin of ngspice puts about 0.6 pA on each gate, as large as the leakage being measured, so
   the gatebias bench sets gmin to 1e-15.

Tailed pairs at slow_cold
   The first build of the tails kept standard input units, so vgn sat at 0.84 to 0.97 V at slow_cold. The
   nMOS gates then had pMOS bias elements and 2 um pMOS hold halves, and neither conducts at that level on a
   1.62 V supply at -40 C, while the minimum nMOS half is near its threshold with the body effect. At the end
   of the hold the gates were 200 mV below vgn, the input pairs were nearly off and cmstep at slow_cold read
   the output CM 290 mV (code 0) and 570 mV (code 15) above vcm. The input units, their replicas and the vgn
   line are now nfet_01v8_lvt, which lowers vgn to 0.74 to 0.88 V there, the nMOS-gate hold halves are 2 um
   lvt nMOS and the nMOS-gate elements are lvt nMOS (w = 0.42 um, l = 8 um) driven from an lvt replica.
   The gates then end the hold within 10 mV of vgn, and that error is common mode, which the tail takes.
   The lvt units cost output conductance: gm_op at tt read g1/go 191 (go 2.0 uS), against 225 with the
   standard units of the same size and the plan's 212. At the cell's bias the input units give 1.26 uS of
   the 1.50 uS that the devices of one side present. The passband rows hold at every corner with it, and
   longer lvt units would need larger coupling capacitors to keep the input divider.

Gate lines slewing the held gates
   With the lvt lines at the replica current, cmstep at slow_cold and code 0 read 26.5 % overshoot against
   the row's 20 %. The output CM was 77 mV below vcm at hold release and still 15 mV below at the step 1 us
   later, because vgn slews 27 pF of held gates from the line current and had not settled when the 3 us hold
   of that bench ended, so the balance loop behind vcmc_nom had not either. Both lines now run at twice the
   replica current.

Supply ripple on the output common mode
   10 mV peak of 1 MHz ripple on vdd put 7.47 mV of 1 MHz on the output common mode at tt, in phase with
   the supply (``ripple`` at tt on revision 414b737), while vcmc followed vdd to within 0.33 mV. The CM pMOS
   thus keeps its gate-source voltage, and the outputs move instead. Between refreshes the sense capacitors
   keep their charge, so the loop holds the outputs at vcmc plus that charge's voltage, and only the
   refresh, with its time constant of about 0.5 us, brings them back to vcm. Copies of that run's deck, each
   changed in one place, separated the paths. With the sources and wells of the CM pMOS on a quiet supply
   the 1 MHz part fell to 4.25 mV, and with 1.6 pF of MIM from vcmc to vdd it fell to 4.88 mV. With
   phase_clock and charge_share on a quiet supply (a copy of the deck of revision d492789) it stayed at
   7.36 mV. Extra capacitance on vcmc cannot tie the outputs to vcm, because the ratio of the sense
   capacitance to the whole of vcmc scales the loop's correction as much as the disturbance, so it only
   lowers the loop's unity-gain frequency. It also left 16 MHz as it was (3.35 mV and a steady shift of
   8.06 mV, against 3.55 mV and 7.67 mV), so it was not kept. At 16 MHz, the rotation rate, the ripple
   shifts the output common mode by a steady amount that follows its phase against the clock: -8.07,
   -14.43 and +7.25 mV at three phases a quarter period apart (``ripple`` at tt on revision d92d63b), which
   is 0.41 mV that does not depend on the phase and 16.0 mV that does. The quiet CM pMOS supply halved the
   shift at the first phase (3.82 mV against 7.67 mV), and the quiet phase_clock and charge_share did not
   reduce it (8.33 and 15.10 mV at the first two phases, against 7.67 and 14.22 mV). Where the ripple is
   sampled was not isolated further. No fix is adopted, and the datasheet states the tolerated ripple.

Bias generator
--------------

Start-up load model fault
   A pMOS load of W = 0.42 um and L = 20 um fails at ss and -40 C with the same model fault as above. The
   load is made of devices of L = 6 um in series instead.

Start-up stuck at slow_cold
   A strong kick device from the mirror node to the reference gate made a second equilibrium at 74 nA, too
   low for the sense device to trip. The kick now pulls the mirror node weakly to vss.

Oscillation without compensation
   Without the mirror-gate capacitor the reference does not settle at tt (period-averaged current between
   3.4 and 8.4 uA), as the design review predicted. 6.3 pF puts the mirror pole 6.6 times below the loop
   limit at every corner. A planted fault removes it and the reference bench must fail.

Start-up kick left on when cold at a high supply
   The locked corners pair -40 C with 1.62 V and 1.98 V with 85 C, and no bench ran cold at a high supply.
   There the bias did not settle. With the trim of 27 C and 1.8 V held, the passband's run at -40 C and
   1.98 V in the 2 MHz range read 26.61, 25.48 and 27.51 dB at 250 kHz and an output CM up to 44.3, 15.8 and
   34.1 mV from vcm at tt, ss and ff, against 23 to 25 dB and 40 mV (``signoff sim signoff/channel.toml
   passband`` on the extracted core of revision 2445fc2). In a copy of the reference deck with a 6 uA, 10 ns
   kick of the mirror added 2.75 us after en, run on the schematic at tt, ss, ff, sf and fs at -40, 27 and
   85 C and 1.62, 1.8 and 1.98 V, the start-up node ended above 0.3 V at 11 of the 45 conditions, all at
   -40 C or with fs at 1.98 V, and at five of them (ff, fs, ss and tt at -40 C and 1.98 V, fs at -40 C and
   1.8 V) vcmc_nom swung by 13 to 24 mV in 62.5 ns means, in a relaxation cycle of about 190 ns with the
   start node and the kick.

   The sense device (W = 2 um, L = 0.5 um) sat on the gate of the reference diode (L = 4 um). At the same
   gate voltage it passes about 0.3 of a diode unit's current at 27 C and 0.2 at -40 C, so at -40 C it
   sank about 0.8 uA, while its load of two long pMOS with the supply across them passes 0.95 uA at 1.8 V
   and 1.44 uA at 1.98 V (1.6 uA at ff). The start node then rose, and the kick device fed the mirror.

   The sense device is now a unit of the reference diode (W = 12 um, L = 4 um), drawn in the reference's
   row in place of its left dummy, so it sinks the reference current itself, 3.6 to 5.5 uA over the same
   45 conditions. The load has a third pMOS of L = 6 um in series and passes at most 1.07 uA. In the same
   copy of the deck the start node then ended at 4 to 15 mV at all 45 conditions, and the kick left 6 to
   13 % of its peak after 1 us. On the extracted core of revision efa56ac the run at -40 C and 1.98 V read
   24.61, 24.66 and 24.60 dB and 1.24, 1.00 and 0.52 mV at tt, ss and ff. At the three corners the other
   passband figures moved by 0.012 dB or less in gain, 2.1 kHz or less in bandwidth and 0.02 mV or less in
   output CM, and HD3 by up to 1.3 dB (-72.7 to -74.0 dBc at fast_hot), all with the trim codes of before
   (``signoff sim signoff/channel.toml passband``). ``startup`` at slow_cold read 14.5 us, as before.

   In the copy of the reference deck at tt, 27 C and 1.8 V the old start node rose a second time, to 1.09 V
   0.61 us after en, and kicked the mirror again, where the new one stays below 20 mV after its first
   pulse, so the lines take longer to reach their final values. In the sign-off run of revision f46d098 the start from en at tt
   settled vgn to 1 mV at 3.0 us against 1.75 us on revision f824e7d, vcm at 2.25 us against 1.25 us and
   the output CM to 2 mV at 4.0 us against 2.5 us (``startup``, 250 ns means), and cmstep read 6.1, 5.3 and
   6.2 % of overshoot against 5.6, 5.1 and 5.6 % at tt, slow_cold and fast_hot. ``make bias-grid`` on the
   same revision had every line settled within 3.25 us of en at all 45 conditions, inside the 4 us hold.

Trim step
   A DAC law of (27 + k) / (43 - k) gave a 0.41 dB step at tt. It is now (31 + k) / (47 - k), 0.36 dB.

Reference current against the supply
   Prototype runs of the common-mode revision found that the trimmed reference current rises by 1.04 % for a
   50 mV supply step at tt and stays there, in the present replica_bias as well. The filter's gain follows
   by about 0.1 dB per 50 mV, which is about 0.38 dB at 1.62 V and 1.98 V away from the 1.8 V of the trim,
   against the 0.1 dB that the plan's gain budget gives the supply. If the same holds at ss and -40 C, which
   was not run, it is about half of the 0.7 to 0.8 dB that the trimmed gain loses from the trim conditions
   to slow_cold. The finite output resistance of the mirror and DAC outputs is the suspected cause, and
   cascoding them, or a regulated supply for the reference, is the candidate fix.

False operating point
   The switched source capacitor leaves the source node without a DC path, so .nodeset alone finds a false
   state at 13 uA instead of 18 uA, and holding only the source node latches the loop at over 1 mA. Every
   bench therefore starts the reference from en low through its start-up branch.

Fast start of vcm through switches at mid-rail
   The first fast path of vcm put a transmission gate at mid-rail in each leg of an 8 kOhm divider. The two
   gates sit at common modes about 0.14 V apart, so their resistances differed by 0.75 kOhm and vcm sat
   31 mV low while hold was asserted. The fast path is now a tenth-scale copy of the divider, rail switches
   included, whose midpoint reaches vcm through one transmission gate. That gate carries no current once vcm
   has settled, so vcm moves by 0.1 mV between hold and run at tt.

Fast-path gate at slow_cold
   With a 2 um transmission gate, vcm took 0.76 us from en to settle to 1 mV at slow_cold, with a tail time
   constant of 150 ns, because the lvt nMOS barely conducts at 0.81 V and the pMOS does not. The gate is now
   6 um wide.

Leakage of the fast path into vcm
   After start the copy of the divider floats between its open rail switches and rises to vdd, so the pMOS
   half of the transmission gate sat at zero gate voltage between the copy and vcm. At fast_hot its leakage
   moved vcm by 0.45 mV with 6 um and by 0.24 mV with 1 um. The gate is now an nMOS alone, which is held off
   by about -1 V there, and vcm is the same as without the fast path.

ngspice control language
   An inline comment after an element fails, alterparam takes no expression, and ``>`` in ``let`` is not a
   comparison (``gt`` is). The decks follow those rules.

Clock and charge sharing
------------------------

Effective rotating capacitance
   Switch junctions, overlap and channel charge add to each CR plate, so the effective CR is about 328 fF per
   side at tt against 295 fF of MIM (371 fF at slow_cold, 268 fF at fast_hot). CH and the trim centre use the
   measured value.

Pole against the MIM corner
   The sign-off run of revision 8f94ce8 read the bandwidth 4.6 % (1 MHz range) and 6.1 % (2 MHz range)
   below tt at fast_hot, and 4.5 % and 8.8 % above tt at slow_cold. A development bench of charge_share
   alone, clocked by phase_clock, with the fixed 400 fF load of the benches and an ideal differential current
   into the outputs, gave the pole and the effective CR and CH from a fit to the step response. In the 2 MHz
   range the pole read 1.941 MHz at tt and 1.836 MHz at fast_hot. With the tt process at the low MIM corner
   it read 1.855 MHz, and with the ff process, 85 C and 1.98 V at the nominal MIM corner 1.927 MHz, so the
   pole follows the MIM corner and not the MOS process. CR is 93 % MIM, while CH also holds the fixed
   next-stage load, the switch junctions and the drains of the core, so the low MIM corner takes 16 % off
   the effective CR (317.5 fF to 267.9 fF a side) but only 10 % off CH. The switch parasitics on the CR
   plates (about 23 fF a plate at tt, 14 fF at fast_hot) explain less than 1 % of the shift, so narrower
   switches or dummies would not remove it.

   A third of each CR plate was then made an inverted lvt gate (13 um by 1 um, source, drain and body at
   vss), whose capacitance moves by less than 2 % over the corners. The passband bench read bandwidths of
   0.962, 0.939 and 0.979 MHz and 1.931, 1.978 and 1.914 MHz at tt, slow_cold and fast_hot, but the gates
   load each CR plate to vss, so CR now pulls the output common mode toward vcm at every connection. cmstep
   at slow_cold then read an overshoot of 32 % at code 15, against the row's 20 % and 9.9 % before. The
   change was not kept. A fix must leave CR floating in common mode (for example a part of CH that does not
   follow the MIM corner, or a CMFB retuned for the extra common-mode path), and is still open. The fast_hot
   margin stays at 7 % of the 1 MHz limit.

Floating CR plates in common mode
   The plates of a floating CR drop about 0.33 V in common mode at each switch turn-off. That charge is common
   mode only and the CMFB absorbs it, but it is a CM load that the CMFB design has to carry.

Fit errors in the development benches
   A first CR settling fit did not remove the ramp of the input current and read 6.4 ns, and a first pole fit
   from ratios of successive slots amplified 1 mV of jitter. Both were replaced by least-squares fits.

Noise benches
-------------

Replica noise in the device noise record
   The first ``nmos_noise`` copied the replica's gate voltage onto the device through an E source, which
   copied the replica's noise as well and read 18.7 nV/rtHz at tt. The copy now passes a noiseless
   low-pass of 0.16 Hz, and the four input units alone read 13.3 nV/rtHz at their gate. ``gm_noise``
   carries an ideal transconductor behind noisy 500 Ohm sources beside the cell, which must read
   4.07 nV/rtHz at 27 C, as a check of the bench itself.

Transconductor noise against the stretch row
   ``gm_noise`` read 16.06 nV/rtHz at tt, and with kT/C about 16.3 nV/rtHz, just above the stretch row of 15
   nV/rtHz, at a power of 0.25 mW against the 1.1 mW row. A development copy of the bench with one noise
   summary point gives ngspice's contribution of every device, and was not committed. Referred to the
   differential input at 500 kHz, with the coupling divider (about 8 % of each figure) in every term, they
   are:

   ============================  ==========  ==========
   contribution at tt (nV/rtHz)  before      after
   ============================  ==========  ==========
   input nMOS, thermal           11.54       11.65
   input nMOS, flicker           8.96        5.04
   signal pMOS, thermal          4.58        4.88
   signal pMOS, flicker          0.99        0.94
   CM pMOS, thermal              4.59        4.29
   CM pMOS, flicker              0.99        0.62
   gate-bias elements            0.67        0.33
   total                         16.06       14.31
   ============================  ==========  ==========

   The kit's nMOS model gives a channel noise of about 2.1 times 4kT*gm, against about 0.9 times for the pMOS,
   so the input nMOS's thermal part cannot be moved without more gm. Flicker falls with the input nMOS's area
   (192 um2 instead of 64 um2). The CM pMOS at L = 4 um has about a sixth less gm at the same current, and the
   wider signal pMOS (W = 12 um a unit) gives more of g1 from the quieter device. The gate-bias elements fall
   with the larger gate capacitance. g1 stays where the reference puts it, so neither CR nor CH had to move
   for the noise. ``gm_noise`` now reads 14.31, 11.54 and 16.76 nV/rtHz at tt, slow_cold and fast_hot. With
   the 2.5 nV/rtHz of kT/C that the plan budgets, tt comes to about 14.5 nV/rtHz, a hand estimate until the
   model gives the figure. The lower gm of the CM pMOS raises the mismatch part of the output CM error by
   about a fifth, and ``make cm-mismatch`` was not run again.

Flicker part read from the 200 MHz floor
   ``gm_noise`` and ``nmos_noise`` take the density at 200 MHz as the thermal floor and call the rest at 500
   kHz flicker. With the L = 4 um input nMOS that no longer holds. The device contributions show its channel
   noise, referred to the input, about a sixth lower at 200 MHz than at 500 kHz, so the two records now
   overstate the flicker part. ``nmos_noise`` reads a flicker part of 10.3 nV/rtHz at tt against 9.2 before,
   while the per-device flicker term of the input nMOS fell from 8.96 to about 5 nV/rtHz in ``gm_noise``. The
   totals at 500 kHz are unaffected.

Drawn core
----------

Wiring on the refresh plate of cmfb
   The first clean drawing of cmfb put 7.7 fF of wiring on refresh_top_p, beside an 8 fF refresh capacitor.
   The switches are now chained so that neighbouring columns share a node and the plates land on those
   nodes from above, which leaves 3.97 fF.

First DRC and LVS runs of gm_cell and replica_bias
   gm_cell failed DRC on a metal3 port pad under the least width, on metal3 too close to a capacitor's top
   plate (the input now leaves the array on metal2) and on nMOS more than 15 um from a tap (a substrate tap
   now runs across the gate lines). replica_bias failed LVS on one compensation unit whose bottom plate was
   not tied to vdd, and DRC on a metal3 pad of the mirror net beside a capacitor plate and on metal4
   corners under the least width. Each was mended in its script.

Riser of the start-up sense
   The first drawing of the sense unit in the reference row put the metal3 riser of its drain 0.45 um right
   of the drain's via1. The two metal2 pads and the short g.start line between them left a notch of 0.11 um,
   which KLayout (m2.2) and Magic (met2.2) reported as metal2 spacing below 0.14 um. The riser now stands on
   the via1 itself, so the pads are concentric, and DRC of replica_bias is clean in both.

Schematic changed after the drawing
   The lvt units of gm_cell and the doubled gate lines of replica_bias went into the schematics after the
   first drawings, and LVS then failed on the device kinds of gm_cell and on four replica_bias groups at
   half width. Both scripts were brought up to the schematics, and `make test` now builds and checks the
   drawing in every CI run.

Bench and fault texts that named single units
   Grouping the parallel units broke the planted reference fault, whose patch removed five named
   compensation units, and trim_law, which summed the replica units by name. With the lvt units, trim_law
   read no current at all, because an lvt device's inner model is msky130_fd_pr__nfet_01v8_lvt. The patch
   and the bench now name the grouped instances and the lvt model.

Extracted core in the channel benches
   Magic's extraction of the drawn blocks is flat, with every unit and dummy its own device (126 devices in
   gm_cell, 66 in cmfb and 431 in replica_bias). ``make reduced`` takes it from ``signoff extract``, and
   ``ossicle/reduce.py`` merges the units of equal model, size and nets into one instance with m and mult
   set to their count. That gives 36, 48 and 110 instances, the counts that netgen reports after merging.
   The kit's MOSFET subcircuits take ad, as, pd and ps per unit and m repeats them, so each group carries
   the mean of its units' areas and every net keeps the junction area of the flat netlist. Devices with
   every terminal on one net are dropped, which removes the dummy units, the MIM units of the dummy rings
   and the tap-ring diffusion that Magic puts on them. All wiring capacitors are kept. Where exactly
   one schematic instance has a group's model, size and nets, the group takes its name, so that probes
   such as those of ``trim_law`` still reach the replicas. The drawn blocks no longer carry estimated wire
   loads. The inputs of gm_cell now carry 1.06 pF each, mostly the metal3 bottom plates of the coupling
   capacitors, against the 280 fF of the estimate.

   A 4.5 us filter transient at tt (``decks.filter_deck``, code 8, 1 MHz range, a 10 mV tone at 250 kHz
   from the hold release at 3.1 us) was run on revision 19226ab on the schematic with its estimated wire
   loads, on the flat extraction and on the reduced one, two runs side by side at a time:

   ==================================  =========  =====================
   netlist                             CPU (s)    run beside
   ==================================  =========  =====================
   schematic, estimated wire loads     213        reduced, 236 s
   flat extraction                     472        reduced, 265 s
   reduced extraction                  236, 265   as above
   ==================================  =========  =====================

   The reduced netlist gives the flat one's differential output within 10 nV at the same time points, at
   56 % of its CPU. Against the schematic it costs about 11 %. It has the same 2130 circuit equations as
   the schematic, because the extraction adds no net and the kit's device subcircuits have the same inner
   nodes, but its 907 capacitors raise the matrix entries from 15114 to 15920 and the load time of the
   first 20 ns by 9 % (``.option acct``). The same run without the 907 capacitors took 284 s beside 312 s
   with them, so the capacitors account for the extra cost. The flat netlist has 3469 equations, because
   each of its extra device instances brings its own inner nodes. The whole ``cmstep`` bench at tt took
   720 s of CPU on the reduced extraction beside 625 s on the schematic without wire loads (``--schematic``),
   read from the process table every 5 s, on revision 4ece531.

   The differential output of the extraction differs from the schematic's by up to 5.7 mV, and its peak
   1.4 us after the release is 174.9 mV against 169.4 mV. Magic counts the metal4 top plate over the
   metal3 bottom plate of each MIM unit as wiring, although the MIM layer lies between them. That puts
   296 fF beside the 5.2 pF of Cs_ref, which raises the transconductance that the reference sets, and 612 fF
   and 268 fF across the coupling capacitors of each side (4.5 % and 4.4 %). With those five capacitors taken
   out of the reduced netlist, the same run peaks at 167.4 mV, so the overlap accounts for about 0.38 dB of
   gain and the rest of the extraction lowers it by about 0.1 dB against the estimated wire loads. The
   capacitors are kept, because they cannot be told apart from the real wiring between the same nets, so
   the extracted gain reads high by that amount. In ``passband`` at tt on the extraction the code-8 trim
   run read 24.53 dB and the trim took code 7 (24.28 dB in the 1 MHz range), where the schematic takes
   code 8.

Control logic
-------------

Transistor-level cost of the control logic
   The first channel_ctrl (a 10-bit counter, registered hold and ready, and flip-flops with multiplexers for
   the settings) mapped to 735 transistors and ran at about 50 s of CPU per simulated microsecond on its own,
   more than the whole analog filter. The settings are now latches that close when en_sync rises, and hold
   and ready are decoded from a counter that stops at the ready count (533 transistors).

Co-simulated logic late by a nanosecond
   In the first d_cosim trial hold and ready followed clk by about 1.3 ns, because d_cosim and the XSPICE
   bridges each default to a 1 ns delay. The function bench now sets 100 ps on the input bridge and on
   d_cosim and 150 ps edges on the output bridge, about 0.3 ns from clk to a buffer input. The first trial
   also showed that d_cosim takes the first node of each list as the top bit of the vector, which the
   wrapper ``benches/channel_ctrl_cosim.v`` follows.

Logic power window that never closed
   The first count of counter edges in the logic power run searched for each crossing from the time of the
   one before, found the same crossing again and never returned. The edges are now counted over the window
   at once.

Whole-filter benches
--------------------

Gate error read with the tone on it
   The first gate-to-bias error of the function bench read 2.3 to 3.1 mV. Most of it was the input sample
   that the coupling capacitors hold when hold is released, a differential step of the gates that decays at
   the input high-pass corner and is no bias error. The bench now prints the common part of each gate pair
   as ``gate_bias_error_mv`` (0.1 mV at tt) and the held sample apart as ``gate_held_input_mv``.

Start-up settling read on simulator noise
   The first startup bench judged 62.5 ns means of the supply current to 1 % and of every voltage to 1 mV.
   At fast_hot the slow-ramp run never settled by that measure, because in steady state those means still
   wander by 2.1 mV of output CM and 2.8 % of supply current, at the simulator's relative tolerance of 1e-3
   on a 1 V node. Settling is now judged on 250 ns means, to 2 % of the supply current, 1 mV of vbn, vbp
   and vcm, and 2 mV of output CM (5 % of the CM budget).

Start-up row that could not fail
   The startup bench printed the length of its own record when a run did not settle, and a signal that
   never moved read 0 us, so a reference stuck at zero, ringing or in its second state at 74 nA met the
   20 us row. Each start now fails the bench with its reason when a signal still moves in its final
   0.5 us, when its final values lie outside windows about the corner's operating point, or when more than
   20 % of the kick is left after 1 us, and the starts fail together when they end apart. The windows,
   tolerances and operating points are stated once in ``ossicle/startup.py``. The reference current is the
   drain current of the mirror diodes of replica_bias, found in the netlist by their nodes, so that an
   extracted replica_bias is read as well. The reference without its compensation capacitor fails the fast
   ramp at tt (supply current still moving), and that single start is the planted fault's run, on the
   schematic that the patch changes. The starts run in turn and stop at the first failure.

Start-up runs at the default truncation tolerance
   The startup runs keep ngspice's trtol of 7, which reads the end of a start off where the output CM
   matters. The run from en at slow_cold (revision fb941cb) ended with the output CM 9.9 mV above vcm and
   178.4 uA of supply current at trtol 7, and 1.4 mV below vcm and 184.1 uA at trtol 3, with 37 % more time
   points. vcm ended at 809.6 mV at trtol 7 and at 807.4 mV at trtol 3, where it moved by only 0.6 mV at
   the hold release, so the late settling of vcm after release at slow_cold that the startup runs report is
   read on the simulator's error. At trtol 7 the ramp runs end 1 to 2 % above the run from en in supply current, and at slow_cold
   the output CM creeps up by about 1 mV a microsecond after release and ends 6 mV apart between the
   starts. On the extracted core (revision 829b24a) the ramp runs ended 1.4 to 3.4 % above the run from en
   in supply current, with the reference current and the bias lines equal to 0.05 %. The operating points
   of the bench are those that it reads at trtol 7 on the extracted core, and its windows (15 % of the
   currents, 30 mV of the bias lines, 40 mV of output CM) and agreement tolerances (5 % of supply current,
   0.5 % of reference current, 10 mV of output CM) are wide against these errors, so the bench keeps the
   cheaper tolerance. The windows also hold the schematic, which the planted fault's clean copy runs at
   tt: it ends 8 % below the extraction in supply current, 7 % in reference current and 14 mV in vgn,
   because the extraction adds the MIM overlap to Cs_ref.

Hold released during a slow supply ramp
   With en tied to the supply, channel_ctrl starts its hold count once the logic sees en, about half way
   up the ramp. A startup run that released hold 5 us after half of a 10 us ramp did not settle at
   slow_cold within 21 us: the bias lines were still moving at release, the gates kept the wrong bias on
   their coupling capacitors, and the output CM sat 0.25 V above vcm, recovering only at the input
   high-pass corner. This is the failing case of the first design-review fault, met by the supply rather
   than by en. The ramp runs release hold 5 us after the end of the ramp, and the datasheet requires en to
   rise with the supply inside its range. A hold count started from a supply monitor would remove the
   restriction.

Output offset from the held input sample
   Hold ties the transconductor gates to their bias lines while the input tone is present, so at release
   the coupling capacitors keep the input of that instant as a differential offset, which decays at the
   input high-pass corner of a few hundred hertz. In the function bench at tt it puts about -80 mV of
   differential DC on the output. The gain, read as the fundamental, is not affected, and HD3 at 200 mVpp
   stays below -73 dBc with it, but a receiver that needs a small output offset right after ready must
   release hold with no signal at the input.

Output conductance against the plan
   ``gm_op`` read g1/go of 163 at tt (g1 = 406 uS, go = 2.49 uS), where the plan asks for 212. Operating
   points and an AC run of gm_cell alone at the tt bias currents split the go of a side as below. The coupling
   term is the drain step fed back through each device's gate-drain overlap onto its coupled gate, which the
   coupling capacitors divide down. The remainder is the difference to ``gm_op``, mostly the CM refresh
   capacitors.

   =============================  ==========  ==========
   part of go at tt (uS)          before      after
   =============================  ==========  ==========
   input nMOS                     1.56        0.94
   signal pMOS                    0.13        0.14
   CM pMOS                        0.13        0.07
   gate-drain overlap coupling    0.45        0.32
   remainder (``gm_op``)          0.23        0.16
   =============================  ==========  ==========

   The input nMOS is now L = 4 um and W = 12 um a unit (192 um2 a side), and the CM pMOS L = 4 um. The
   reference and replica nMOS units follow the input unit, so the switched-capacitor reference still sets the
   input nMOS's gm, at a current a few percent higher. The coupling capacitors grew to 9 and 4 units a side
   (13.7 pF and 6.1 pF, 11 times the gates with their Miller part), so the gate nodes carry more than 6 pF.
   ``gm_op`` then read g1 = 404 uS, go = 1.64 uS and g1/go = 247 at tt. The lower go raised the code-8 gain at
   tt from 24.58 dB to 24.77 dB, so cs_ref lost one of its 36 units, and the code-8 gain is back at 24.59 dB.
   ``gm_op`` reads g1 = 395 uS, go = 1.60 uS and g1/go = 247 at tt, 425 uS, 1.72 uS and 247 at slow_cold and
   361 uS, 1.50 uS and 240 at fast_hot. The trim at tt chose code 6 instead of 7, because the code-8 gain sits
   on the boundary where codes 6 and 7 miss 24.1 dB by the same amount. The lower go also lowers the pole by
   about 4 % in both ranges, because CH was sized with the old go. At fast_hot the 2 MHz range reads 1.714 MHz
   against 1.7 MHz. CH then shrank from 0.5 pF to 0.45 pF and CH_ext from 0.9 pF to 0.85 pF, about 6 % of
   the history capacitance in each range with the fixed load and the drains counted, to centre both ranges
   between their limits over the three corners.

Third harmonic read over the wrong window
   The first harmonic measurement took the third harmonic over as many of its own periods as the
   fundamental had, so it read a third of the window and returned -11 dB for a -40 dB test tone. Its unit
   test caught it, and the harmonic is now read over the same whole window as the fundamental.

Record check that rejected its own figures
   The first ``make records`` marked gatebias as failed because its check for error messages matched the
   figure names ``gate_error_n_mv`` and ``gate_error_p_mv``. The check now looks for the messages that
   signoff prints for a failed run.

Gain reading against the truncation tolerance
   With channel_ctrl in Icarus, the function bench read 24.49 dB at tt with ngspice's default trtol of 7
   and 24.67 dB with the trtol of 1 that ngspice sets by default once an XSPICE device is present. The
   code-8 trim deck of passband at tt then read 24.381 dB at trtol 7, 24.579 dB at 3, 24.573 dB at 1 and
   24.574 dB at 0.5, so the default tolerance reads the gain of the filter 0.19 dB low and 3 is converged
   to 0.01 dB. A maximum step of 5 ns or 1 ns in place of 2 ns changed nothing. The CPU time of that deck
   was 373 s at trtol 7, 445 s at 3, 598 s at 1 and 796 s at 0.5, with KLU throughout. Every transient of
   the filter now runs at trtol 3 with KLU (xtrtol 3 in the function bench), so the gain figures before
   this change read about 0.2 dB low. The deck with the transistor-level logic read 24.55 dB, 23.83 dB and
   25.25 dB at tt, slow_cold and fast_hot at trtol 7, against 24.49 dB, 23.75 dB and 25.24 dB with the
   logic in Icarus at trtol 7.

Simulations sharing the cores
   The first clean-clone run after the CPU changes took 239.5 CPU minutes. The passband and startup
   command benches each ran two simulations at once beside signoff's own parallel corners, so 13
   simulations shared 8 cores, and the same trim deck took 465 CPU s on the loaded machine against 373 s on
   a quiet one. The command benches now run one simulation at a time, the startup runs keep trtol 7
   because they judge bias settling only, and the trim runs release hold 1 us earlier. The next run took
   223.7 CPU minutes with other simulations on the machine and 189.3 CPU minutes with none, still too
   close to the budget of 200.

CI over its budget with the extracted core
   With every channel bench on the extracted core, the clean-clone ``.ci/run`` of revision f732507 took
   227.0 CPU minutes on an otherwise idle machine, against 192.0 on revision fb941cb with the schematic,
   although ``signoff run`` now takes at most four cores, which cut the CPU of cmstep at tt from 757 s to
   561 s and of function from about 840 s to 550 s a corner. The extraction costs about 11 % more a
   simulated microsecond, and passband alone took 111 CPU minutes, because the trim runs a second trim at
   every corner where the law predicts another code than 8 (tt and fast_hot on the extraction) and because
   that run's tt passband made a third tones run. The shorter hold saves a microsecond of every run from en.
   The same run on revision f824e7d, where the trim reads every code in a trim run again, took 194.1 CPU
   minutes, inside the budget of 200 but over the 170 that leave room for the model, the logic bench and
   the flow.

Function bench after the shorter hold
   The first function run with the 256-clock hold stopped before simulating, because Yosys mapped the new
   count decode onto sky130_fd_sc_hd__nor2b_1 and nor4b_1, which the bench's cell list in
   ``signoff/channel.toml`` did not name. The list now names exactly the cells of the gate netlist, and the
   run read 24.32 dB and 0.442 mW at tt on the schematic (revision dbfe30e).

Output CM error read as a figure without its prefix
   On the extracted core ``signoff sim ... passband --corner tt`` marked cm_error as not measured, because
   its 0.67 mV against the 40 mV limit looked to signoff like a figure without its prefix. The figure is
   printed in mV as named, so the passband bench lists it in ``as_printed``.

Hold not shortened by the fast start of vcm
   The fast start brings vcm within 1 mV in 0.3 to 0.5 us of en, but runs from en with hold kept asserted
   showed the sense-capacitor precharge of the CMFB and the output CM settling to 2 mV only 4.5 us after en
   at slow_cold (2.5 us at tt), so the 4 us holds of the benches and the 320 clocks of channel_ctrl were
   kept. A larger precharge capacitor during hold was the candidate fix.

Hold shortened to 256 clocks
   Since the gate lines run at twice the replica current, the hold settles sooner. A run from en at
   slow_cold with hold kept asserted, at trtol 3 on the schematic of revision fb941cb, had the bias lines,
   the four gates, vcmc and vcmc_nom within 0.5 mV of their final values 2.6 us after en and the output CM
   within 0.5 mV of its final distance from vcm 3.0 us after en. The same run with the precharge capacitors
   four times larger settled no sooner, because the lines and vcmc_nom set the time, so the capacitors were
   kept. channel_ctrl now holds for 256 clocks (4 us) and raises ready 64 clocks later, and the startup
   bench releases hold 3.5 us after en or the end of a ramp, half a microsecond before channel_ctrl would.
   The startup bench then met its row at slow_cold in 14.5 us.

Simulation cost of the resized transconductor
   The resize of the transconductor and its replicas (input nMOS 12 um by 4 um, CM pMOS 8 um by 4 um, signal
   pMOS 12 um by 2 um, coupling capacitors of 13.7 pF and 6.1 pF a side, vcmc_nom from a half-cell replica)
   met every built row in a clean-clone ``.ci/run`` on revision 694a533 but took 250.2 CPU minutes, every
   filter transient 15 to 20 % above the smaller cell per simulated microsecond. The cause was the count of
   unit instances, not the nodes: every parallel unit was its own BSIM4 instance with its body and
   source-drain resistance nodes, and the resize had added unit groups (eight vbp replica units, the half
   cell). Each group of parallel units is now one instance with m and mult set to its count, so ngspice
   evaluates it once and the mismatch draw is that of the group's whole area. A 4.5 us filter transient at
   tt read the same waveforms to 0.3 nV with 181 s of CPU against 262 s, and cmstep at tt took 482 s against
   775 s.

Supply step read through the input step's tail
   The first ``steps`` deck applied the supply step 0.5 us after a hold that followed the input
   common-mode step, as the passband bench re-holds between its parts. On the cell without tails the output
   CM was still 90 mV below vcm at that release, and the supply part read 23.6 mV of error before its own
   step. The input returns to its first level early in a 2 us hold, and the supply part then starts 2.9 mV
   from vcm.

Device bypass
   ngspice's device bypass (``.option bypass=1``) cut the CPU of a 4.5 us filter transient at tt by about a
   fifth (218 s against 285 s, run side by side), but moved the differential output by up to 14 mV of its
   176 mV, so it was not kept.

Logic input loads in the function bench
   The XSPICE bridges draw no current, so in the main run of the function bench the input pins of
   channel_ctrl (about 25 fF on clk, behind the 50 Ohm of the clock source) are not loaded. The short
   transistor-level run of the logic has them. They are to be added to the main run as kit capacitors.

Trim reading and the tone's phase at hold release
   With hold released 3 us after en instead of 4 us, the trim run at code 8 read 24.537 dB at tt instead
   of 24.579 dB. The cause was not the shorter hold but the tone, which ran from the start of the run and
   stood at -0.99 of its peak at the earlier release against +0.16 at the later one. The coupling
   capacitors keep the input's value at release as a gate offset that decays only at the gate-bias time
   constant, and that offset moves the gain. Every passband and trim tone now starts at its hold release,
   so the gates are released with the input at zero, and the trim run at code 8 reads 24.574 dB with the
   3 us hold. At tt the trim then takes code 6 where it took code 7 (trimmed gain 24.00 dB against
   24.31 dB in the 1 MHz range), because 24.28 dB at code 7 is now further from the 24.1 dB target than the
   23.95 dB that the law gives for code 6. The HD3 read in the same run moved from -72.3 dBc to -77.1 dBc,
   as its tone is no longer released onto an offset.

Common-mode step at the default truncation tolerance
   cmstep at trtol 7 cost 410 CPU s at tt against about 700 s at trtol 3, but read a settling time of
   1.78 us against 0.85 us, because the common mode wanders by about 1 mV at that tolerance. cmstep stays at
   trtol 3.

Third harmonic against the truncation tolerance
   HD3 in the 1 MHz tone run at tt read -82.6 dBc at trtol 7, -72.6 dBc at 3 and -70.6 dBc at 1, while the
   gain in the same runs moved by 0.001 dB between 3 and 1. The HD3 figure is therefore known to about
   2 dB, and its margin to the -40 dBc row and the -50 dBc stretch row is over 17 dB. Between the first cut
   and this run, the HD3 tone also moved from a run of its own, read 1 us after hold release, into the
   1 MHz tone run, read 6.5 us after release. The two moves were not separated.

Gate bias at slow_cold
   In the sign-off run at trtol 3 with the vcm fast start, the common part of the gate-to-bias error in the
   function bench read 0.93 mV at slow_cold over the measured period, against 0.71 mV in the first cut
   and the 1 mV of the plan. The cause is not isolated.

Common-mode step size
   A 25 fF injection capacitor gave a 32 mV step, not 50 mV, because the output CM node carries the sense
   capacitors and switch junctions as well as the 400 fF load. The injection capacitors are now 39 fF.

HD3 swing at slow_cold
   The HD3 tone was sized from the gain that the trim expects at 27 C and 1.8 V of the corner's process, so
   where the corner's own gain is lower the output fell short of 200 mVpp, and HD3 read better by about twice
   the shortfall in dB. At slow_cold the trim reads 23.966 dB at code 8 and the corner 23.729 dB, a difference
   that alone puts the output at about 195 mVpp (HD3 -69.4 dBc in the sign-off run of 6466f46). The tones run
   now stops at the end of its 1 MHz part, at the hold edge where ngspice already has a breakpoint, writes the
   record so far and calls ``python3 -m ossicle.passband hd3-tone``. That reads the 250 kHz gain of the 1 MHz
   part and writes an ngspice script that alters the six sources of the HD3 tone for 202 mVpp, and the run
   resumes. The bench fails below 200 mVpp, and when the gain that sized the tone is not the one read from the
   finished record. On revision 85a15a1 the output read 201.66 mVpp with HD3 at -73.82 dBc at tt, and 202.14
   mVpp with -68.41 dBc at slow_cold. At tt the same deck with the sized tone written in and no pause gave the
   same 92882 time points within 0.1 ps, the inputs and outputs within 1 uV and the differential output within
   10 nV, row by row, and the same figures within 0.0001 dB. The largest differences lie before the pause,
   where that deck holds the stop sources of the tone at values that cancel only to rounding, and after it they
   are about 1 nV.

   ngspice reports the pause through doAnalyses with the last error message it stored, which in these runs
   was "Too many iterations without convergence" from an earlier retried time step. The log check takes a
   "condition met" line followed by that report and "run simulation interrupted" as one expected pause, and
   fails on any other stop or error.

Trim reading at tt not taken from the tones
   At tt the trim conditions are the corner's own, so the trim runs repeat the 1 MHz part of a tones run.
   A first cut took the 250 kHz gain of a tones run at code 8 as the trim reading, and ran the tones again at
   any other code that the trim picked. On the schematic at tt the 10 mV trim tone alone, released at
   3.1 us, read 24.212 dB (revision fb941cb), and the 1.5 mV tone among five, released at 4.1 us, read
   24.231 dB (85a15a1), and the bench took 934 CPU s on 12a3a60 against 1445 CPU s on fb941cb, run side by
   side with other simulations on the machine. On the extracted core the trim at tt reads 24.53 dB at code 8
   and predicts code 7, which that cut measured with another tones run of 20.1 us. A second cut kept the
   trim run at code 8 and measured the predicted code with the tones run at that code. In the ``.ci/run`` of
   revision f732507 the tones run at code 7 read its gain high enough for the trim to take code 6, where
   the trim run at code 7 keeps code 7 (passband at tt on revision 19226ab), and the third tones run made
   the bench cost 2418 CPU s at tt. The two tones read the gain apart by a few hundredths of a decibel,
   enough to move the code where the gain sits near the boundary between two codes, so the trim reading
   moved the trimmed gain at tt by a code. Both cuts were dropped, and the trim reads its codes with its own
   tone in the trim run, as the production trim does.

Cold run against the CI budget
   The passband's run at -40 C and 1.98 V takes 9.1 us of filter transient a corner, and at ff its CPU per
   simulated microsecond was about a third above the tones run's beside it (runs of revisions 2445fc2 and
   efa56ac, six to eight simulations on 8 cores). At the three corners it would add about 27 CPU minutes
   to the 194 of the ``.ci/run`` of revision f824e7d. CI therefore reads it at tt alone (``cold`` in the
   ``[vars]`` of ``signoff/channel.toml``), and ss and ff at -40 C and 1.98 V stand as crossed corners. The
   trim also reads both codes in one run now, as the plan has it: code 8 from 4.1 to 8.1 us, then a pause
   that writes the code the law predicts onto the trim sources under a 0.5 us hold, and the second code
   from 9.6 us. Where the law keeps code 8 the run ends at the pause. That replaces the second trim run's
   8.1 us with 5.5 us at tt and fast_hot. On revision efa56ac's circuits it read the second code at
   24.2461 dB at tt and 24.1950 dB at fast_hot, against 24.2473 and 24.1964 dB in a run of its own, with
   code 8 the same to the last digit. The bench drives the filter's trim lines and ``hold`` below
   ``channel_ctrl``. At the channel's pins the code is taken only when ``en`` rises, so the production
   trim applies the second code with a new enable, which is the run of its own above.

CI slower than its decks alone
   The ``.ci/run`` of revision f46d098 took 272.8 CPU minutes, over the budget of 200, where the run of
   f824e7d took 194.1. Every bench took more CPU per simulated microsecond than in that run, 1.11 times for
   function, which ran first, up to 1.68 times for startup, which ran last. The cold run and the one-run
   trim come to about 4 CPU minutes at f824e7d's rates, an estimate not measured. After the run the fast-ramp
   deck of startup at tt took 173.5 CPU s alone and 184 to 189 s for each of four copies side by side,
   against 290 s in the run, so four simulations side by side do not explain it. The cause was not found,
   and the budget stood in ``signoff/pending`` with these figures until a run on a quiet machine settled
   it: the ``.ci/run`` of revision 5e274d3, which changed documents and one comment only, in a fresh clone
   with an empty HOME and nothing else running, took 3568 s and 190.5 CPU minutes on 8 cores.
