# ossicle-channel

ossicle-channel is the I path of the receive IF channel filter of a Bluetooth Low Energy radio, on SKY130 at
1.8 V. It gives 24 dB of gain with a 1 MHz or 2 MHz bandwidth, selected by one pin for the 1M and 2M PHYs, and
its gain is trimmed in production by a 4-bit code. The filter is a charge-sharing IIR clocked at 64 MHz: a
pseudo-differential pair of complementary inverters converts the input voltage to current, which is
integrated on history capacitors while four rotating capacitors take turns sharing charge with them. A
switched-capacitor constant-gm reference biases the inverters so that their transconductance follows the
clock frequency times a MIM capacitor, and the gain is then set by a capacitor ratio. The Q path is a copy.

## Block diagram

```
inp,inn --[Cc]--> gm_cell ==outp,outn==> charge_share (CR x4, CH, CH_ext) ==> next stage (200 fF)
                   ^   ^   ^        \==> cmfb --vcmc--^
             vbn,vbp   |   hold             ^ vcm, vcmc_nom
trim[3:0] --> replica_bias (SC constant-gm) +
clk --> phase_clock --phi1..phi4--> charge_share, cmfb (phi1, phi3), replica_bias (phi2, phi4)
en, range_2m, trim --> channel_ctrl --> hold, ready, registered range and trim
```

## Results

All figures come from the transistor-level schematic, with junction areas on every MOSFET and estimated wire
loads, in the sign-off run `signoff run signoff/channel.toml` of the first cut (`make test`; table and values
in `build/signoff/channel/spec/`). Nothing is drawn or extracted yet, and the error-and-noise model is not
built. The passband rows are after the production trim at each corner's process. The start-up row and the
reference kick come from later `signoff sim` runs of the startup bench with the fast start of vcm, whose runs
release hold 4.5 us after en or after the end of the ramp. The other rows were not run again after that
change to replica_bias.

| figure | limit | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| gain at code 8, whole channel from en (dB) | 23 to 25 at tt, 21 to 27 | 24.55 | 23.83 | 25.25 | function |
| power at 64 MHz (mW) | 1.1 | 0.246 | | | function |
| trim code chosen | | 7 | 8 | 6 | passband |
| gain at 250 kHz after trim, 1 MHz range (dB) | 23 to 25 | 24.09 | 23.50 | 24.57 | passband |
| gain at 250 kHz after trim, 2 MHz range (dB) | 23 to 25 | 24.05 | 23.43 | 24.56 | passband |
| -3 dB bandwidth, 1 MHz range (MHz) | 0.85 to 1.15 | 0.983 | 1.011 | 0.916 | passband |
| -3 dB bandwidth, 2 MHz range (MHz) | 1.7 to 2.3 | 1.982 | 2.106 | 1.810 | passband |
| output CM distance from vcm (mV) | 40 | 7.2 | 9.1 | 6.8 | passband |
| HD3 at 200 mVpp differential output (dBc) | -40 (stretch -50) | -73.7 | -77.0 | -77.5 | passband |
| CM step overshoot (%) | 20 | 2.5 | 11.1 | 2.4 | cmstep |
| CM step settling to 1 mV (us) | 5 | 0.35 | 1.10 | 1.97 | cmstep |
| start-up settling, worst of ramps and en (us) | 20 | 15.0 | 15.25 | 16.0 | startup |
| input-referred offset sigma, 30 samples (mV) | 4 | 0.69 | | | offset |
| input-referred noise at 500 kHz (nV/rtHz) | 25 (stretch 15) | not built | | | model |
| model against transistors (dB) | 0.5 | not built | | | model |

The output CM error of the 30 offset samples at tt has a mean of -7.5 mV and a sigma of 4.1 mV (worst
sample 17.7 mV), so its three-sigma spread of 12.2 mV added to the worst corner figure of the function bench
(9.7 mV at slow_cold) gives 21.9 mV against 40 mV.

Figures of the design-review records (`make records`, also run by `make test`, on the schematic), with two
more from the sign-off benches:

| figure | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|
| gate-bias element error, nMOS and pMOS gate (mV) | 0.0001, 0.0006 | 0.00002, 0.0008 | 0.035, 0.040 | gatebias |
| gate-bias element resistance, smallest (MOhm) | 102 | 56 | 127 | gatebias |
| gate-to-bias error at the start of the measured period (mV) | 0.10 | 0.71 | 0.02 | function |
| reference kick of 60 fC: vbn peak (mV), share left after 1 us (%) | 6.2, 2.1 | 5.6, 2.8 | 6.9, 1.4 | startup |
| g1 with the input divider, go, g1/go | 406 uS, 2.49 uS, 163 | 416 uS, 2.60 uS, 160 | 376 uS, 2.35 uS, 160 | gm_op |
| trim span below and above code 8, largest step (dB) | 2.74, 2.22, 0.36 | 2.75, 2.24, 0.36 | 2.76, 2.23, 0.36 | trim_law |
| phase gap, high time, slowest edge (ns) | 0.53, 15.0, 0.13 | 0.78, 14.7, 0.18 | 0.43, 15.1, 0.12 | phases |

The input nMOS alone (four units of W = 8 um, L = 2 um at 18 uA) gives 18.7 nV/rtHz at 500 kHz referred to its
gate, of which 14.3 nV/rtHz is flicker noise (`nmos_noise`, tt, .noise; flicker taken as the part above the
200 MHz floor).

![whole channel from en at tt](doc/function_tt.png)

![passband after trim at tt](doc/passband_tt.png)

The plots are made by `make plots` (`ossicle/plots.py`) from the run folders of the last sign-off run.

## Simulation cost

The whole of `.ci/run` on the first cut, in a fresh clone with an empty HOME, took 4172 s (70 minutes) of
wall time and 528 CPU minutes on 8 cores, over the 30-minute aim; CI prints the wall time of each run. In `signoff sim` runs of single benches at tt, the CPU
time per simulated microsecond was about 143 s for the whole channel (function, whose 533-transistor
control logic costs more than the filter), 46 s for the filter with its clock (cmstep, passband), 36 s for
startup and 35 s for one offset sample. Under the load of the whole run the function bench took 46 minutes
of wall time and sets the length of the run. A run on 2 cores has not been made.

The startup bench simulates 32 us of the filter per corner, against 45 us in the first cut: 16.5 us from the
slow ramp, 7.5 us from the fast ramp and 8 us from en with the kick. Each run ends 2 us after hold release,
and at most two of its runs go at once. One startup run took 962 CPU s at tt, 943 CPU s at slow_cold and
1200 CPU s at fast_hot. The planted fault that leaves out the reference's compensation capacitor is caught
by the `reference` bench at tt (replica_bias from en, its phases from phase_clock, a transconductor on its
bias lines, 4 us), which runs once on a clean copy and once with the fault, about 340 CPU s in all.

## Using the repository

The project needs the SKY130 PDK (`sky130A` under `$PDK_ROOT`, default `/opt/pdk`), ngspice, Yosys with
`read_slang`, Python 3 with NumPy and pytest, and the sign-off command `signoff`. `signoff` is the project's
sign-off: a run is signed off only when its last line reads `SIGNOFF PASS`. `SIGNOFF OPEN` means that
everything that failed is on the list in `signoff/pending`, which CI prints.

| command | what it does |
|---|---|
| `make` | synthesises the control logic and runs the whole channel at the typical corner, printing its figures |
| `make test` | the unit tests, then `signoff run signoff/channel.toml` over every bench and corner, then the pending list |
| `make bench BENCH=passband CORNER=slow_cold` | one bench at one corner while designing |

`.ci/run` installs the Python packages that the tests import and calls `make test`.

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
| `spice/` | one block a file (gm_cell, cmfb, replica_bias, charge_share, phase_clock), the levels core, filter and channel, and estimated wire loads per block |
| `rtl/` | channel_ctrl in SystemVerilog; Yosys maps it onto sky130_fd_sc_hd and `ossicle/netlist.py` writes the gate netlist as SPICE |
| `benches/` | ngspice decks of the benches |
| `ossicle/` | measurement scripts of the benches, the production trim, and the passband and startup runs |
| `tests/` | unit tests of the measurement scripts; `tests/faults/` holds the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table and design notes |
