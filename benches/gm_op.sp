ossicle-channel gm_op: transconductance and output conductance of the gm cell at its own bias

.include $ROOT/spice/wire_loads_phase_clock.spice
.include $ROOT/spice/core.spice

.option num_threads=1

vsupply vdd 0 {vdd}

* clock, enable and hold with real edges
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 7.7125n 15.625n)
rclock clock_source clk 50
venable enable_source 0 pwl(0 0 100n 0 100.1n {vdd})
renable enable_source en 1k
vhold hold_source 0 pwl(0 {vdd} 4.1u {vdd} 4.1001u 0)
rhold hold_source hold 1k

* code 8
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 vdd 1k

* 2 mV differential input step at 5 us
vsource_p source_p 0 pwl(0 {vdd/2} 5u {vdd/2} 5.001u {vdd/2+1m})
vsource_n source_n 0 pwl(0 {vdd/2} 5u {vdd/2} 5.001u {vdd/2-1m})
rsource_p source_p inp 500
rsource_n source_n inn 500

* outputs held at vcm, then stepped 20 mV apart at 6 us
vstep_p held_p vcm pwl(0 0 6u 0 6.001u 10m)
vstep_n held_n vcm pwl(0 0 6u 0 6.001u -10m)
eoutp outp 0 held_p 0 1
eoutn outn 0 held_n 0 1

xcore vdd 0 inp inn outp outn vcm en hold trim0 trim1 trim2 trim3
+ phi1 phi2 phi3 phi4 phi1_b phi2_b phi3_b phi4_b core
xclock vdd 0 clk en phi1 phi2 phi3 phi4 phi1_b phi2_b phi3_b phi4_b phase_clock

.save i(eoutp) i(eoutn)
.tran 2n 7u

.control
run
let difference = i(eoutp) - i(eoutn)
meas tran resting avg difference from=4.5u to=5u
meas tran stepped avg difference from=5.5u to=6u
meas tran loaded avg difference from=6.5u to=7u
* current out of the cell into each held output, per volt of differential input or output
let g1 = abs((stepped - resting) / 2m)
let go = abs((loaded - stepped) / 20m)
let g1_us = g1 * 1e6
let go_us = go * 1e6
let g1_go = g1 / go
echo g1_us = $&g1_us
echo go_us = $&go_us
echo g1_go = $&g1_go
.endc

.end
