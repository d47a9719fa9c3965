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

RESULTS_TABLE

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
