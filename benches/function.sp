ossicle-channel function: whole channel from enable, code 8, 1 MHz range, 250 kHz tone read after ready

.include $ROOT/spice/wire_loads_gm_cell.spice
.include $ROOT/spice/wire_loads_cmfb.spice
.include $ROOT/spice/wire_loads_replica_bias.spice
.include $ROOT/spice/wire_loads_charge_share.spice
.include $ROOT/spice/wire_loads_phase_clock.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/filter.spice
.include $ROOT/spice/channel.spice
.include $ROOT/build/rtl/channel_ctrl.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.option num_threads=1
.param tone=250k amplitude=2.5m

vsupply vdd 0 {vdd}

* clock and enable with real edges
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 7.7125n 15.625n)
rclock clock_source clk 50
venable enable_source 0 pwl(0 0 200n 0 200.1n {vdd})
renable enable_source en 1k

* code 8, 1 MHz range
rrange range_2m 0 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 vdd 1k

* 10 mVpp differential tone through 500 Ohm a side
vsource_p source_p 0 sin({vdd/2} {amplitude} {tone})
vsource_n source_n 0 sin({vdd/2} {-amplitude} {tone})
rsource_p source_p inp 500
rsource_n source_n inn 500

x1 vdd 0 inp inn outp outn vcm clk en range_2m trim0 trim1 trim2 trim3 ready channel

* next stage
cload_p outp 0 400f
cload_n outn 0 400f

.save v(inp) v(inn) v(outp) v(outn) v(vcm) v(ready) i(vsupply)
+ v(x1.xfilter.xcore.vbn) v(x1.xfilter.xcore.vbp)
+ v(x1.xfilter.xcore.xgm.nmos_gate_p) v(x1.xfilter.xcore.xgm.nmos_gate_n)
+ v(x1.xfilter.xcore.xgm.pmos_gate_p) v(x1.xfilter.xcore.xgm.pmos_gate_n)

.tran 2n 10.6u

.control
run
let gate_error_np = v(x1.xfilter.xcore.xgm.nmos_gate_p) - v(x1.xfilter.xcore.vbn)
let gate_error_nn = v(x1.xfilter.xcore.xgm.nmos_gate_n) - v(x1.xfilter.xcore.vbn)
let gate_error_pp = v(x1.xfilter.xcore.xgm.pmos_gate_p) - v(x1.xfilter.xcore.vbp)
let gate_error_pn = v(x1.xfilter.xcore.xgm.pmos_gate_n) - v(x1.xfilter.xcore.vbp)
set wr_singlescale
set wr_vecnames
wrdata function.txt v(inp) v(inn) v(outp) v(outn) v(vcm) v(ready) i(vsupply) gate_error_np gate_error_nn gate_error_pp gate_error_pn
.endc

.end
