# ossicle-channel

ossicle-channel is the I path of the receive IF channel filter of a Bluetooth Low Energy radio, on SKY130 at
1.8 V. It gives 24 dB of gain with a 1 MHz or 2 MHz bandwidth, selected by one pin for the 1M and 2M PHYs, and
its gain is trimmed in production by a 4-bit code. The filter is a charge-sharing IIR clocked at 64 MHz: a
differential pair of complementary inverters, each of its nMOS and pMOS pairs on a common-source tail,
converts the input voltage to current, which is
integrated on history capacitors while four rotating capacitors take turns sharing charge with them. A
switched-capacitor constant-gm reference biases the inverters so that their transconductance follows the
clock frequency times a MIM capacitor, and the gain is then set by a capacitor ratio. The Q path is a copy.

## Block diagram

```
inp,inn --[Cc]--> gm_cell ==outp,outn==> charge_share (CR x4, CH, CH_ext) ==> next stage (200 fF)
                   ^   ^   ^        \==> cmfb --vcmc--^
     vbn,vbp,vgn,vgp   |   hold             ^ vcm, vcmc_nom
trim[3:0], hold --> replica_bias (SC constant-gm) +
clk --> phase_clock --phi1..phi4--> charge_share, cmfb (phi1, phi3), replica_bias (phi2, phi4)
en, range_2m, trim --> channel_ctrl --> hold, ready, registered range and trim
```

## Results

The figures below come from the sign-off run of `.ci/run` on revision f46d098 in a fresh clone with an empty
HOME (`signoff run signoff/channel.toml`; table and values in `build/signoff/channel/spec/`). In every
channel bench the core (gm_cell, cmfb and replica_bias) is the reduced extraction of its drawn layout, and
charge_share and phase_clock are schematics with junction areas and estimated wire loads. Beside them stand
the figures of the sign-off run on revision 6466f46, in which the whole filter was the schematic with
estimated wire loads and the hold lasted 320 clocks. The passband rows are after the production trim at each
corner's process. Every transient of the filter runs with KLU at a truncation tolerance (trtol) of 3, where
ngspice's default of 7 read the gain about 0.2 dB low (design notes). The start-up runs keep the default,
because they judge bias settling only. The error-and-noise model is not built.

| figure | limit | tt, schematic | tt, extracted | slow_cold, schematic | slow_cold, extracted | fast_hot, schematic | fast_hot, extracted | bench |
|---|---|---|---|---|---|---|---|---|
| gain at code 8, whole channel from en (dB) | 23 to 25 at tt, 21 to 27 | 24.31 | 24.64 | 23.90 | 24.11 | 24.80 | 25.16 | function |
| power at 64 MHz, whole circuit (mW) | 1.1 | 0.442 | 0.465 | | | | | function |
| of which channel_ctrl, upper bound (mW) | | 0.018 | 0.018 | | | | | function |
| trim code chosen | | 8 | 7 | 8 | 8 | 7 | 6 | passband |
| gain at 250 kHz after trim, 1 MHz range (dB) | 23 to 25 | 24.23 | 24.28 | 23.73 | 24.00 | 24.44 | 24.51 | passband |
| gain at 250 kHz after trim, 2 MHz range (dB) | 23 to 25 | 24.18 | 24.23 | 23.63 | 23.91 | 24.42 | 24.51 | passband |
| -3 dB bandwidth, 1 MHz range (MHz) | 0.85 to 1.15 | 0.996 | 0.987 | 1.043 | 1.042 | 0.947 | 0.939 | passband |
| -3 dB bandwidth, 2 MHz range (MHz) | 1.7 to 2.3 | 1.976 | 1.925 | 2.154 | 2.123 | 1.842 | 1.795 | passband |
| output CM distance from vcm (mV) | 40 | 1.2 | 0.7 | 1.9 | 1.3 | 1.1 | 1.0 | passband |
| HD3 (dBc) | -40 (stretch -50) | -73.9 | -69.2 | -69.4 | -65.4 | -74.5 | -74.0 | passband |
| output swing of the HD3 tone (mVpp) | 200 | not read | 201.5 | 194.7 | 202.1 | not read | 201.7 | passband |
| gain at 250 kHz after trim, 2 MHz range, at -40 C and 1.98 V (dB) | 23 to 25 | not run | 24.61 | | | | | passband |
| output CM distance from vcm at -40 C and 1.98 V (mV) | 40 | not run | 1.2 | | | | | passband |
| CM step overshoot (%) | 20 | 6.8 | 6.1 | 6.0 | 5.3 | 7.3 | 6.2 | cmstep |
| CM step settling to 1 mV (us) | 5 | 1.22 | 1.10 | 1.03 | 0.97 | 1.41 | 1.22 | cmstep |
| start-up settling, worst of ramps and en (us) | 20 | 14.75 | 14.25 | 15.5 | 14.50 | 15.5 | 14.50 | startup |
| input-referred offset sigma, 30 samples (mV) | 4 | 0.67 | 0.59 | | | | | offset |
| input-referred noise at 500 kHz (nV/rtHz) | 25 (stretch 15) | not built | | | | | | model |
| model against transistors (dB) | 0.5 | not built | | | | | | model |

The power of channel_ctrl comes from a short transistor-level run of its gate netlist clocked at 64 MHz
with its counter running, which bounds its part after ready from above; the main run has the logic in
Icarus. The offset row is also the one row of `signoff/core.toml`, on the same extracted gm_cell, where it
read the same 0.59 mV in the same `.ci/run`. The power rose from 0.442 mW to 0.465 mW with the extraction,
which raises the reference current by about 8 % (below).

The trim takes code 7 at tt, 8 at slow_cold and 6 at fast_hot. On the extracted core the code-8 gain at the
trim conditions reads 24.53 dB at tt, about 0.3 dB above the schematic's, mostly from Magic's MIM overlap
capacitance (drawn core, below). The trimmed gain falls by 0.21 dB from the trim conditions (27 C and 1.8 V
of the ss process) to slow_cold, and rises by 0.32 dB to fast_hot. The HD3 tone is sized in each run from the
corner's own 250 kHz gain, read while the run pauses after its 1 MHz part, and the bench fails below 200 mVpp.
A supply step of 50 mV moves the gain by about 0.1 dB (records below), mostly through the reference current's
own dependence on the supply (design review TR5).

The locked corners pair -40 C with 1.62 V and 1.98 V with 85 C. The rows `gain_cold` and `cm_error_cold`
read the trimmed channel at -40 C and 1.98 V: after its tones, the passband runs the filter once more at that
temperature and supply of the corner's process, at the code of its trim, releases hold 4 us after en and
reads the 250 kHz gain in the 2 MHz range and the worst 62.5 ns mean of the output CM over the 4 us from 1 us
after the release. CI reads them at tt alone, because the runs at ss and ff would take about 19 CPU minutes
more. On revision efa56ac, whose passband ran that part at every corner, they read 24.61, 24.66 and 24.60 dB
and 1.24, 1.00 and 0.52 mV at tt, ss and ff (`signoff sim signoff/channel.toml passband`, extracted core).
Before its start-up branch was mended (revision 2445fc2) the bias oscillated there, and the same run read
26.61, 25.48 and 27.51 dB and 44.3, 15.8 and 34.1 mV (design notes). `make bias-grid` starts the bias
generator with the transconductor as its load (bench `reference`) at tt, ss, ff, sf and fs, each at -40,
27 and 85 C and 1.62, 1.8 and 1.98 V, with nominal resistors and capacitors. On revision f46d098 (extracted core) every one of the 45 runs settled
before the 4 us hold ends, and the start-up node, the kick device's gate, ended far below its threshold:

| process | settled from en (us) | start-up node (mV) |
|---|---|---|
| tt | 2.50 to 3.25 | 4.9 to 12.5 |
| ss | 2.50 to 3.25 | 4.3 to 11.3 |
| ff | 2.50 to 3.00 | 5.4 to 13.9 |
| sf | 2.50 to 3.00 | 4.1 to 11.1 |
| fs | 2.50 to 3.25 | 5.7 to 14.1 |

The startup bench fails any start that still moves in its final 0.5 us, ends outside windows about the
corner's operating point (15 % of the supply and reference current, 30 mV of the bias lines, 10 mV of vcm
about half the supply, 40 mV of output CM about vcm), ends apart from the other starts, or keeps more than
20 % of a kick of the reference after 1 us. channel_ctrl now holds for 256 clocks (4 us), and the startup
bench releases hold 3.5 us after en or the end of a ramp.

The output CM error over mismatch (`make cm-mismatch`, on the extracted core of revision 1ea6329): 30
whole-filter samples at tt, read 0.5 us after hold release, gave a mean of -0.53 mV and a sigma of 4.31 mV
(worst sample -9.78 mV). The magnitude of the mean plus 3 sigma is 13.5 mV, and with the 1.94 mV that the
passband read at slow_cold on the schematic of revision 85a15a1 it comes to 15.4 mV against 40 mV. Before the
tails (revision 9a8503c) the same target read a mean of -3.79 mV and a sigma of 4.27 mV.

Each pair of the transconductor now has a common-source tail, so input common-mode and supply steps no
longer reach the output common mode at full gain. The `steps` record below gives the tolerated steps, and
the datasheet states them. The input must still be quiet when hold is released.

## Records

Benches that no row reads are records, run by `make records` at every corner through `signoff sim` and kept
out of `make test`. `make records` was not run whole on the present revision, and the table below was not
run on the extracted core. Its figures were run one bench at a time through `signoff sim` on the schematic
with estimated wire loads of revision 2bc6c1c, whose circuits the later revisions keep (nmos_noise on
84c00ff, after its units became lvt, and ripple on d92d63b), except where the text names another run. No
record failed.

| figure | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|
| gate-bias element error, nMOS and pMOS gate (mV) | 0.0005, 0.0019 | 0.0001, 0.0056 | 0.224, 0.150 | gatebias |
| gate-bias element resistance, least of the four (MOhm) | 115 | 60 | 155 | gatebias |
| g1 with the input divider, go, g1/go | 382 uS, 2.00 uS, 191 | not run | not run | gm_op |
| trim span below and above code 8, largest step (dB), monotonic | 2.62, 2.12, 0.35, yes | 2.70, 2.19, 0.36, yes | 2.58, 2.08, 0.34, yes | trim_law |
| phase gap, high time, slowest edge (ns) | 0.53, 15.0, 0.13 | 0.78, 14.7, 0.18 | 0.43, 15.1, 0.12 | phases |
| gm_cell input noise at 500 kHz, 200 MHz floor, flicker part (nV/rtHz) | 12.50, 10.03, 7.46 | 9.84, 8.73, 4.55 | 14.82, 11.10, 9.81 | gm_noise |
| input nMOS of one side at 500 kHz, thermal, flicker part (nV/rtHz) | 10.13, 5.60, 8.44 | 7.98, 4.80, 6.38 | 11.95, 6.27, 10.18 | nmos_noise |
| input CM step +20 mV: output CM error (mV), gain shift (dB) | 6.9, 0.010 | 10.2, 0.013 | 8.5, 0.008 | steps |
| supply step -50 mV: output CM error (mV), gain shift (dB) | 29.9, -0.092 | 34.6, -0.130 | 28.2, -0.086 | steps |
| 10 mV peak of 1 MHz supply ripple: output CM, from vcm, vcm (mV), differential (uV) | 7.47, 6.95, 1.76, 1.2 | 7.46, 7.10, 1.62, 0.4 | 7.06, 6.19, 2.03, 4.0 | ripple |
| 10 mV peak of 16 MHz supply ripple: output CM (mV), steady CM shift at the worst phase (mV) | 3.56, 16.4 | 4.12, 15.8 | 3.23, 16.8 | ripple |

`gm_noise` is the differential .noise of gm_cell alone (both sides, coupling divider, gate-bias elements,
tails and CM pMOS, outputs held at mid-supply, bias lines from copies of the replica stacks), referred to the
differential input with the source excluded. Beside the cell it reads an ideal transconductor behind noisy
500 Ohm sources, which must give sqrt(4kT x 1 kOhm), and reads it within 0.0002 %. With the 2.5 nV/rtHz of
kT/C that the plan budgets, the cell's 12.50 nV/rtHz at tt comes to about 12.7 nV/rtHz, which meets the
noise row of 25 nV/rtHz and the stretch row of 15 nV/rtHz. This is an estimate by hand, not the model's
figure, which is not built. The lvt input units have less flicker noise than the standard units of the
same size, which read 14.31 nV/rtHz in the same bench before the tails. `nmos_noise` is the four input units
of one side alone, with their gate bias taken through a noiseless low-pass.

`steps` is one filter run at code 8 in the 1 MHz range with a 250 kHz tone of about 100 mVpp at the output:
after the hold release, an input common-mode step of +20 mV with a 1 ns edge through the 500 Ohm source
resistance of each input, then a second hold, a release, and a supply step of -50 mV with a 1 ns edge through
1 Ohm. It reads the worst output CM distance from vcm in 62.5 ns means over the 4 us after each step and the
change of the tone's gain. On the cell without tails (revision 390ff8f at tt) it read 540 mV and +0.64 dB
after the input step and 357 mV and -1.05 dB after the supply step. The clock and control sources stay at
1.8 V after the supply step.

`ripple` (revision d92d63b, on the schematic with the estimated wire loads of its time) is one filter run at
code 8 in the 1 MHz range with the 250 kHz tone of `steps`, started with hold released and the input at zero.
After a tone period without ripple, which serves as the baseline, 10 mV peak of ripple is put on the supply
source, which feeds vdd through 1 Ohm, first at 1 MHz and then at 16 MHz in three parts, each a quarter period
later against the clock. The clock and control sources stay at 1.8 V. Each amplitude is the phasor over one
tone period less the same phasor over the baseline, because 1 MHz is the tone's fourth harmonic and 16 MHz the
rotation rate of the four phases. The CM pMOS gate follows vdd (within 0.33 mV of 10 mV at 1 MHz and tt), so
the output CM moves because the CM loop moves the outputs to hold that gate-source voltage. A capacitor from
vcmc to vdd lowered the 1 MHz figure by a third and left the 16 MHz shift as it was, so it was not kept. The
datasheet states the tolerated ripple, about 54 mV peak at 1 MHz and 23 mV peak at 16 MHz. The record has
not been run on the extracted core.

`make trim-law` runs `trim_law` at 27 C and 1.8 V of tt, ss, ff, sf and fs. On the extracted core of
revision ee1d016 it read:

| process | span below code 8 (dB) | span above code 8 (dB) | largest step (dB) | monotonic |
|---|---|---|---|---|
| tt | 2.582 | 2.093 | 0.3411 | yes |
| ss | 2.581 | 2.091 | 0.3410 | yes |
| ff | 2.584 | 2.095 | 0.3413 | yes |
| sf | 2.583 | 2.094 | 0.3412 | yes |
| fs | 2.581 | 2.092 | 0.3410 | yes |

On the schematic of revision a56baad, before the tails, the span was 2.74 dB below code 8 and 2.22 dB above,
with a largest step of 0.362 dB.

`twotone` (a command bench that no row reads) sends two tones of 100 mVpp each at the output (375 kHz and
500 kHz, code 8, 1 MHz range), releases hold once with the tones starting at the release and once with them
on, and reads the products over 8 us. It was run at tt only, on the extracted core of revision ee1d016:

| release | output (mVpp) | IM3 (dBc) | IM2 (dBc) | output offset (mV) |
|---|---|---|---|---|
| input at zero | 200.9 | -70.0 | -84.0 | -0.63 |
| tones on | 200.5 | -56.6 | -47.5 | 71.1 |

On the schematic of revision 694a533, the resized transconductor without tails, it had read -74.0 and -56.7 dBc
of IM3 and -78.4 and -48.9 dBc of IM2.

`make crossings` runs the shortest bench of each block (offset, reference, phases, cmstep) and the passband
at the 17 crossed corners of `corners/crossings.toml`, with the core extracted and charge_share and
phase_clock on the schematic, as in the sign-off run, and the trim code of each passband chosen at 27 C and 1.8 V of the corner's process with its resistors and
capacitors, then held. It was run once, `make crossings JOBS=8` in a fresh clone of revision 430d953 (the
circuits and benches of f46d098), in 36 minutes of wall time and 282 CPU minutes on 8 cores. Every row of
`corners/crossings.toml` was met at every crossed corner, and nothing failed, so nothing was mended:

| corner | process, supply, temperature, R and C | code | gain 1M / 2M (dB) | bandwidth 1M / 2M (MHz) | HD3 (dBc) | CM from vcm (mV) | CM step overshoot (%) / settling (us) |
|---|---|---|---|---|---|---|---|
| ss_hot_low | ss, 1.62 V, 85 C | 7 | 23.71 / 23.65 | 1.013 / 2.021 | -73.9 | 0.6 | 6.7 / 1.16 |
| ff_hot_low | ff, 1.62 V, 85 C | 6 | 23.84 / 23.79 | 0.998 / 1.971 | -69.0 | 2.2 | 5.8 / 1.03 |
| tt_cold_high | tt, 1.98 V, -40 C | 7 | 24.65 / 24.63 | 0.982 / 1.901 | -86.0 | 1.5 | 5.3 / 1.03 |
| ss_cold_high | ss, 1.98 V, -40 C, high | 8 | 24.73 / 24.66 | 1.018 / 2.008 | -73.0 | 1.0 | 5.4 / 0.91 |
| ff_cold_high | ff, 1.98 V, -40 C | 6 | 24.52 / 24.49 | 0.966 / 1.868 | -72.3 | 1.3 | 5.9 / 1.03 |
| sf_cold_low | sf, 1.62 V, -40 C | 6 | 23.83 / 23.78 | 0.979 / 1.947 | -68.0 | 5.0 | 4.8 / 0.97 |
| sf_cold_high | sf, 1.98 V, -40 C | 6 | 24.65 / 24.58 | 0.941 / 1.849 | -52.3 | 3.6 | 5.6 / 1.03 |
| sf_hot_low | sf, 1.62 V, 85 C | 6 | 23.79 / 23.75 | 0.994 / 1.974 | -76.7 | 3.3 | 5.6 / 1.03 |
| sf_hot_high | sf, 1.98 V, 85 C | 6 | 24.36 / 24.33 | 0.969 / 1.885 | -72.0 | 1.9 | 5.5 / 1.03 |
| fs_cold_low | fs, 1.62 V, -40 C | 7 | 23.76 / 23.70 | 1.026 / 2.056 | -62.9 | 1.2 | 6.3 / 1.16 |
| fs_cold_high | fs, 1.98 V, -40 C | 7 | 24.55 / 24.50 | 0.997 / 1.928 | -66.6 | 0.4 | 5.6 / 1.03 |
| fs_hot_low | fs, 1.62 V, 85 C | 7 | 23.69 / 23.63 | 1.028 / 2.046 | -86.4 | 1.2 | 6.3 / 1.16 |
| fs_hot_high | fs, 1.98 V, 85 C | 7 | 24.37 / 24.32 | 0.999 / 1.934 | -71.8 | 0.3 | 6.1 / 1.10 |
| tt_rc_high | tt, 1.8 V, 27 C, high | 7 | 24.14 / 24.08 | 1.014 / 2.016 | -70.9 | 0.5 | 5.7 / 0.97 |
| tt_rc_low | tt, 1.8 V, 27 C, low | 6 | 24.10 / 24.09 | 0.953 / 1.825 | -68.8 | 1.0 | 6.4 / 1.28 |
| ss_cold_low_rc_low | ss, 1.62 V, -40 C, low | 7 | 23.78 / 23.74 | 0.991 / 1.941 | -65.1 | 1.4 | 5.3 / 1.22 |
| ff_hot_high_rc_high | ff, 1.98 V, 85 C, high | 7 | 24.44 / 24.39 | 1.011 / 1.999 | -82.4 | 0.7 | 5.2 / 0.85 |
| limit | | | 23 to 25 | 0.85 to 1.15 / 1.7 to 2.3 | -40 (stretch -50) | 40 | 20 / 5 |

R and C left blank are typical. The HD3 tone read 200.7 to 202.3 mVpp at the output. The bias generator
(`reference`) settled within 3.25 us of en at every crossed corner, the four phases (`phases`) kept a gap of
at least 0.36 ns between them, a high time of at least 14.7 ns and edges of at most 0.19 ns, and gm_cell alone
(`offset`, no mismatch drawn) read g1 from 340 to 457 uS and a systematic offset under 1 nV. The lowest
margins are the gain at ss_cold_high, 0.27 dB under the top of its range, and HD3 at sf_cold_high, 2.3 dB
inside the stretch row of -50 dBc.

HD3 at sf_cold_high (-52.3 dBc) is 16 dB worse than at sf_cold_low and grows with the supply. In copies of
that run's tones deck (extracted core, code 6, not a make target) with device currents saved, the
differential drain current of the input nMOS and signal pMOS read -72.4 dBc of third harmonic where the
output read -52.3, so most of it does not come from those currents. Halving the tone (100.8 mVpp at the
output) read -67.2 dBc, 15 dB lower for 6 dB less swing, and the same deck at 1.8 V (194 mVpp) read
-59.9 dBc. `signoff sim corners/crossings.toml passband --corner sf_cold_high --schematic` on the same
revision, with every block on the schematic, read -62.0 dBc at trim code 7. The cause was not found.

## Drawn core

gm_cell, cmfb and replica_bias are drawn, each by one Magic Tcl script under `layout/` that places the kit's
device generators and straight wires by coordinates (`make layout`). In gm_cell the input units of the two
sides are interleaved with the nMOS tail units in one common-centroid row with dummies at the ends, and the
signal pMOS, the pMOS tail and the CM pMOS sit in rows on the same axis, with each replica between the
elements it drives. The coupling capacitors of each side are a column of MIM units, the other side mirrored,
inside a ring of dummy units. In replica_bias the input and output arrays of the trim DAC share four rows
about one centre, and the replicas of each cell device are interleaved. Guard rings surround the analog
devices, and every port is labelled on metal in the top cell. `signoff run signoff/core.toml` checks them;
in the `.ci/run` on revision f46d098 it ended SIGNOFF PASS with:

| block | area (um2) | DRC (KLayout, Magic) | LVS (netgen) | wiring capacitance (fF) |
|---|---|---|---|---|
| gm_cell | 71510 | 0, 0 | match, 36 devices after merging | 2957 |
| cmfb | 2247 | 0, 0 | match, 48 devices after merging | 119 |
| replica_bias | 75794 | 0, 0 | match, 110 devices after merging | 4782 |

Every channel bench simulates the extraction of the core. `make reduced` takes Magic's flat netlist of each
drawn block through `signoff extract layout/extract.toml` (a configuration of the drawn blocks without an
extraction of their own) into `build/flat/`, and `ossicle/reduce.py` merges its parallel units of equal model,
size and nets into one instance with m and mult set to their count, keeping every net's junction area and all
913 wiring capacitors and dropping the devices with every terminal on one net (the dummies). That leaves 36,
48 and 110 instances, the counts that netgen reports after merging, and the `extracted` key of each drawn cell
gives the result to signoff, which checks it against the schematic. The drawn blocks carry no estimated wire
loads any more. A 4.5 us filter transient at tt (revision 19226ab, two runs side by side at a time) took 236
CPU s on the reduced extraction, 472 s on the flat one and 213 s on the schematic with estimated wire loads,
and the reduced and flat extractions gave the same differential output within 10 nV.

Magic's extraction adds the metal4 top plate over the metal3 bottom plate of every MIM unit as wiring
capacitance, about 4 % of each MIM array, although the MIM layer lies between them. Its 296 fF beside the 5.2 pF of Cs_ref is most of
the 8 % by which the extracted reference current exceeds the schematic's at tt, and across the coupling
capacitors it raises the coupling divider, so the
extracted gain reads about 0.38 dB above what the same circuit without the overlap gives (design notes), and
the trim takes code 7 at tt where the schematic takes code 8. The capacitors are kept, because they cannot be
told apart from real wiring between the same nets. The core has no drawn top level, so the wires between
the three blocks carry neither an extraction nor an estimated load (pending list). The layout fault `tests/faults/input_unit_on_inn_side.patch`
draws one input unit of the inp side as an inn unit, which LVS of gm_cell catches.

![gm_cell](doc/gm_cell_layout.png)

![replica_bias](doc/replica_bias_layout.png)

![cmfb](doc/cmfb_layout.png)

The pictures are made by `make layout-plot` (`layout/plot.py`) from the GDS of `make layout`.

![whole channel from en at tt](doc/function_tt.png)

![passband after trim at tt](doc/passband_tt.png)

The plots are made by `make plots` (`ossicle/plots.py`) from the run folders of a sign-off run. Those
committed were made from the sign-off run of the first cut and were not made again.

## Simulation cost

The whole of `.ci/run` on revision 5e274d3, in a fresh clone with an empty HOME and `shared/` beside it, took
3568 s (59 minutes) of wall time and 190.5 CPU minutes on 8 cores, with `signoff run` taking at most four
cores and nothing else running on the machine, under the budget of 200 CPU minutes. Its benches and circuits
are those of revision f46d098, whose run took 4917 s and 272.8 CPU minutes (below). The same benches and
circuits on revision 9361515, run in the same way, took 1562 s and 87.8 CPU minutes on a machine whose
`/proc/cpuinfo` names 8 AMD EPYC cores at 2.45 GHz, less than half the CPU time of the run of 5e274d3 on the
machine of that day; `make crossings` (above) ran on the EPYC machine. The CPU time of each simulation in the
run of f46d098, sampled from the process table every 5 s, was:

| bench | simulated per corner | CPU s at tt, slow_cold, fast_hot | CPU s per simulated us at tt | CPU minutes, all corners |
|---|---|---|---|---|
| passband | 8.1 us of trim at code 8 and 5.5 us more in the same run where the law predicts another code (tt and fast_hot), 20.1 us of tones in three parts, 9.1 us at -40 C and 1.98 V (tt) | 3115, 2155, 2422 | 73 | 128.2 |
| startup | 15.5 us slow ramp, 6.5 us fast ramp, 7 us from en with the kick | 951, 958, 964 | 33 | 47.9 |
| function | 9.6 us of the channel with the logic in Icarus, 0.41 us of the logic at transistor level | 745, 778, 726 | 78 | 37.5 |
| cmstep | 12 us | 946, 868, 774 | 79 | 43.1 |

The planted reference fault ran the fast-ramp start at tt twice (250 and 268 s), and the rest (synthesis,
the drawing, extraction and checks of the core, the unit tests and the core's offset) took about 7 CPU
minutes.

Every bench took more CPU per simulated microsecond than in the run of revision f824e7d (194.1 CPU minutes
on 8 cores): function, which ran first, 1.11 times as much, passband 1.43, cmstep 1.45 and startup, which
ran last, 1.68 times. After the run the same machine took 173.5 CPU s for the fast-ramp deck of startup at
tt alone and 184 to 189 s for each of four copies side by side, against 290 s in the run, and 219 CPU s for a
4.5 us filter transient at tt alone, against 236 s on revision 19226ab. The machine therefore ran its
simulations slower during the run than alone, and the cause was not found. Against the run of f824e7d the
change adds the 9.1 us run at -40 C and 1.98 V at tt and saves 2.6 us of trim at tt and at fast_hot, about
4 CPU minutes more at that run's rates, an estimate that was not measured. A run on 2 cores has not been
made.

Levers measured and not kept: the trim reading at tt taken from a tones run (it moved the trim at tt by a
code on the extracted core); cmstep at the default trtol of 7 saved about 40 % of its CPU but read its
settling time 0.9 us long; gear integration at trtol 7 cost about as much as the trapezoidal rule at trtol 3
and moved the trim reading by 0.013 dB; least-squares reads of the trim tone over part of a period were
0.05 to 0.07 dB off the whole-period read; ngspice's device bypass moved the differential output by up to
14 mV of 176 mV; larger precharge capacitors in the CMFB did not shorten the hold.

## Using the repository

The project needs the SKY130 PDK (`sky130A` under `$PDK_ROOT`, default `/opt/pdk`), ngspice with its Icarus
library for d_cosim (`ivlng.so` and `ivlng.vpi`), Icarus Verilog (`iverilog`), Yosys with `read_slang`, Magic,
Python 3 with NumPy and pytest, and the sign-off command `signoff`. `signoff` is the project's sign-off: a
run is signed off only when its last line reads `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that
failed is on the list in `signoff/pending`, which CI prints.

| command | what it does |
|---|---|
| `make` | synthesises the control logic and runs the whole channel at the typical corner, printing its figures |
| `make test` | the unit tests, then `signoff run` on `signoff/channel.toml` and on `signoff/core.toml`, then the pending list |
| `make bench BENCH=passband CORNER=slow_cold` | one bench at one corner while designing |
| `make layout` | draws gm_cell, cmfb and replica_bias from their Magic scripts into `build/gds/` |
| `make reduced` | Magic's flat netlist of each drawn block (`build/flat/`) and the same netlist with its parallel units merged (`build/reduced/`), which the configurations simulate |
| `make layout-plot` | the pictures of the drawn blocks in `doc/`, with the klayout module of `$PYTHON_EXE` |
| `make records` | the record benches at every corner, with a line per bench and corner |
| `make cm-mismatch` | the output CM error over 30 whole-filter mismatch samples at tt plus the worst corner's passband figure (`CM_CORNER_MV`, or the report of the last sign-off run), against 40 mV; it fails before simulating when it has neither |
| `make trim-law` | the trim law over all codes at 27 C and 1.8 V of tt, ss, ff, sf and fs |
| `make crossings` | the shortest bench of each block and the passband at the crossed corners of `corners/crossings.toml` |
| `make bias-grid` | the reference bench from en at tt, ss, ff, sf and fs, each at -40, 27 and 85 C and 1.62, 1.8 and 1.98 V (`corners/bias_grid.toml`) |

`.ci/run` checks the tools above, installs the Python packages that the tests import, calls `make test`
and prints its wall time and the CPU time of all its children.

## Ports of channel

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V, 1.62 to 1.98 V |
| inp, inn | input | differential input, AC-coupled inside; driven from 1 kOhm differential |
| outp, outn | output | differential output on CH; 200 fF differential load |
| vcm | output | output common-mode reference, vdd/2 |
| clk | input | 64 MHz clock |
| en | input | low: bias and phases off; rising: start sequence |
| range_2m | input | 0 selects 1 MHz, 1 selects 2 MHz; taken at enable |
| trim0..trim3 | input | gain trim code, 8 nominal; taken at enable |
| ready | output | asserted when the filter has settled after enable |

## Layout of the repository

| path | contents |
|---|---|
| `layout/` | one Magic Tcl script per drawn block, on the kit's device generators, the picture script, and `extract.toml`, the drawn blocks without an extraction of their own, for `signoff extract` |
| `spice/` | one block a file (gm_cell, cmfb, replica_bias, charge_share, phase_clock), the levels core, filter and channel, and the estimated wire loads of charge_share and phase_clock, the blocks not drawn |
| `rtl/` | channel_ctrl in SystemVerilog; Yosys maps it onto sky130_fd_sc_hd, `ossicle/netlist.py` writes the gate netlist as SPICE, and `make rtl` compiles it in Icarus for the function bench |
| `benches/` | ngspice decks of the benches, and the d_cosim wrapper of channel_ctrl |
| `ossicle/` | measurement scripts of the benches, the production trim, the function, passband, startup, steps, ripple and two-tone runs, and the reduction of the extracted netlists |
| `tests/` | unit tests of the measurement scripts; `tests/faults/` holds the planted faults |
| `signoff/` | the sign-off configurations of the channel and of the drawn core, their locked limits and the pending list |
| `corners/` | configurations of the process and crossed-corner records, which CI does not run |
| `doc/` | datasheet, design review table and design notes |
