ossicle-channel cm_mismatch: output common-mode error of the whole filter, one mismatch sample

.include $ROOT/spice/wire_loads_charge_share.spice
.include $ROOT/spice/wire_loads_phase_clock.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/filter.spice

.option num_threads=1

vsupply vdd 0 {vdd}

* clock, enable and hold with real edges
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 7.7125n 15.625n)
rclock clock_source clk 50
venable enable_source 0 pwl(0 0 100n 0 100.1n {vdd})
renable enable_source en 1k
vhold hold_source 0 pwl(0 {vdd} 2.5u {vdd} 2.5001u 0)
rhold hold_source hold 1k

* code 8, 1 MHz range
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 vdd 1k
rrange range_q 0 1k

* inputs at mid-supply, output common mode read from 3 us
vsource_p source_p 0 {vdd/2}
vsource_n source_n 0 {vdd/2}
rsource_p source_p inp 500
rsource_n source_n inn 500

xfilter vdd 0 inp inn outp outn vcm clk en hold range_q trim0 trim1 trim2 trim3 filter

* next stage
cload_p outp 0 400f
cload_n outn 0 400f

.save v(outp) v(outn) v(vcm)
.tran 2n 3.52u

.control
run
set wr_singlescale
set wr_vecnames
wrdata cm_mismatch.txt v(outp) v(outn) v(vcm)
.endc

.end
