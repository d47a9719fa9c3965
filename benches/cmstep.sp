ossicle-channel cmstep: 50 mV common-mode step on both outputs by equal charge, codes 0 and 15

.include $ROOT/spice/wire_loads_charge_share.spice
.include $ROOT/spice/wire_loads_phase_clock.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/filter.spice

* klu cut the transient cpu by a fifth with the figures unchanged to five digits, and pays for trtol 3,
* which the gain of the filter needs (the default of 7 reads it 0.19 dB low)
.option num_threads=1 klu trtol=3

vsupply vdd 0 {vdd}

* clock and enable with real edges
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 7.7125n 15.625n)
rclock clock_source clk 50
venable enable_source 0 pwl(0 0 100n 0 100.1n {vdd})
renable enable_source en 1k

* code 0, then code 15 under a second hold
vhold hold_source 0 pwl(0 {vdd} 3u {vdd} 3.0001u 0 7u 0 7.0001u {vdd} 8u {vdd} 8.0001u 0)
rhold hold_source hold 1k
vcode code_source 0 pwl(0 0 7.1u 0 7.1001u {vdd})
rtrim0 code_source trim0 1k
rtrim1 code_source trim1 1k
rtrim2 code_source trim2 1k
rtrim3 code_source trim3 1k
rrange range_q 0 1k

* quiet inputs through the source resistance
vsource source 0 {vdd/2}
rsource_p source inp 500
rsource_n source inn 500

xfilter vdd 0 inp inn outp outn vcm clk en hold range_q trim0 trim1 trim2 trim3 filter

* next stage
cload_p outp 0 400f
cload_n outn 0 400f

* equal charge into both outputs, 1 ns edges at 4 us and 9 us
vstep step 0 pwl(0 0 4u 0 4.001u 1 9u 1 9.001u 2)
cinject_p step outp 39f
cinject_n step outn 39f

.save v(outp) v(outn) v(vcm)
.tran 2n 12u

.control
run
set wr_singlescale
set wr_vecnames
wrdata cmstep.txt v(outp) v(outn) v(vcm)
.endc

.end
