phases: four-phase clock into charge_share and the phase loads of cmfb and replica_bias

.include $ROOT/spice/wire_loads_phase_clock.spice
.include $ROOT/spice/wire_loads_charge_share.spice

* cmfb or bias switches, about 20 fF on each line
.subckt switch_load phi phi_b node vdd vss
xn node phi node vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4
xp node phi_b node vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4
.ends switch_load

* supply and fixture
vsup vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 7.7125n 15.625n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 40n 0 40.1n {vdd})
ren en_src en 1k
vrange range_q 0 0
vhold hold 0 0
vref vcm_src 0 {vdd/2}
rref vcm_src vcm 2k
xdecouple vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* clock and its loads
xclock vdd 0 clk en phi1 phi2 phi3 phi4 phi1_b phi2_b phi3_b phi4_b phase_clock
xclockw vdd 0 clk en phi1 phi2 phi3 phi4 phi1_b phi2_b phi3_b phi4_b phase_clock_wires
xshare vdd 0 outp outn vcm range_q hold phi1 phi2 phi3 phi4 phi1_b phi2_b phi3_b phi4_b charge_share
xsharew vdd 0 outp outn vcm range_q hold phi1 phi2 phi3 phi4 phi1_b phi2_b phi3_b phi4_b charge_share_wires
xcmfb1 phi1 phi1_b vcm vdd 0 switch_load
xcmfb3 phi3 phi3_b vcm vdd 0 switch_load
xbias2 phi2 phi2_b vcm vdd 0 switch_load
xbias4 phi4 phi4_b vcm vdd 0 switch_load

* 400 fF next stage, 175 kOhm dc path to vcm
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xdcp outp vcm 0 sky130_fd_pr__res_high_po w=0.35 l=175
xdcn outn vcm 0 sky130_fd_pr__res_high_po w=0.35 l=175

.option num_threads=1
.tran 20p 290n

* half-supply crossings, from one slot before each phase
* windows assume en rising at 40 ns, so phi1 starts on the clock edge at 47.9 ns
* phase 5 is phase 1 of the next cycle
.meas tran r1 when v(phi1)='vdd/2' rise=1 td=168.875n
.meas tran rb1 when v(phi1_b)='vdd/2' fall=1 td=168.875n
.meas tran f1 when v(phi1)='vdd/2' fall=1 td=168.875n
.meas tran fb1 when v(phi1_b)='vdd/2' rise=1 td=168.875n
.meas tran r2 when v(phi2)='vdd/2' rise=1 td=184.5n
.meas tran rb2 when v(phi2_b)='vdd/2' fall=1 td=184.5n
.meas tran f2 when v(phi2)='vdd/2' fall=1 td=184.5n
.meas tran fb2 when v(phi2_b)='vdd/2' rise=1 td=184.5n
.meas tran r3 when v(phi3)='vdd/2' rise=1 td=200.125n
.meas tran rb3 when v(phi3_b)='vdd/2' fall=1 td=200.125n
.meas tran f3 when v(phi3)='vdd/2' fall=1 td=200.125n
.meas tran fb3 when v(phi3_b)='vdd/2' rise=1 td=200.125n
.meas tran r4 when v(phi4)='vdd/2' rise=1 td=215.75n
.meas tran rb4 when v(phi4_b)='vdd/2' fall=1 td=215.75n
.meas tran f4 when v(phi4)='vdd/2' fall=1 td=215.75n
.meas tran fb4 when v(phi4_b)='vdd/2' rise=1 td=215.75n
.meas tran r5 when v(phi1)='vdd/2' rise=1 td=231.375n
.meas tran rb5 when v(phi1_b)='vdd/2' fall=1 td=231.375n

* gaps and high times
.meas tran gap1 param='min(r2,rb2)-max(f1,fb1)'
.meas tran gap2 param='min(r3,rb3)-max(f2,fb2)'
.meas tran gap3 param='min(r4,rb4)-max(f3,fb3)'
.meas tran gap4 param='min(r5,rb5)-max(f4,fb4)'
.meas tran high1 param='min(f1-r1,fb1-rb1)'
.meas tran high2 param='min(f2-r2,fb2-rb2)'
.meas tran high3 param='min(f3-r3,fb3-rb3)'
.meas tran high4 param='min(f4-r4,fb4-rb4)'

* edges at the switch gates
.meas tran er1 trig v(phi1) val='0.1*vdd' rise=1 td=168.875n targ v(phi1) val='0.9*vdd' rise=1 td=168.875n
.meas tran ef1 trig v(phi1) val='0.9*vdd' fall=1 td=168.875n targ v(phi1) val='0.1*vdd' fall=1 td=168.875n
.meas tran erb1 trig v(phi1_b) val='0.1*vdd' rise=1 td=168.875n targ v(phi1_b) val='0.9*vdd' rise=1 td=168.875n
.meas tran efb1 trig v(phi1_b) val='0.9*vdd' fall=1 td=168.875n targ v(phi1_b) val='0.1*vdd' fall=1 td=168.875n
.meas tran er2 trig v(phi2) val='0.1*vdd' rise=1 td=184.5n targ v(phi2) val='0.9*vdd' rise=1 td=184.5n
.meas tran ef2 trig v(phi2) val='0.9*vdd' fall=1 td=184.5n targ v(phi2) val='0.1*vdd' fall=1 td=184.5n
.meas tran erb2 trig v(phi2_b) val='0.1*vdd' rise=1 td=184.5n targ v(phi2_b) val='0.9*vdd' rise=1 td=184.5n
.meas tran efb2 trig v(phi2_b) val='0.9*vdd' fall=1 td=184.5n targ v(phi2_b) val='0.1*vdd' fall=1 td=184.5n
.meas tran er3 trig v(phi3) val='0.1*vdd' rise=1 td=200.125n targ v(phi3) val='0.9*vdd' rise=1 td=200.125n
.meas tran ef3 trig v(phi3) val='0.9*vdd' fall=1 td=200.125n targ v(phi3) val='0.1*vdd' fall=1 td=200.125n
.meas tran erb3 trig v(phi3_b) val='0.1*vdd' rise=1 td=200.125n targ v(phi3_b) val='0.9*vdd' rise=1 td=200.125n
.meas tran efb3 trig v(phi3_b) val='0.9*vdd' fall=1 td=200.125n targ v(phi3_b) val='0.1*vdd' fall=1 td=200.125n
.meas tran er4 trig v(phi4) val='0.1*vdd' rise=1 td=215.75n targ v(phi4) val='0.9*vdd' rise=1 td=215.75n
.meas tran ef4 trig v(phi4) val='0.9*vdd' fall=1 td=215.75n targ v(phi4) val='0.1*vdd' fall=1 td=215.75n
.meas tran erb4 trig v(phi4_b) val='0.1*vdd' rise=1 td=215.75n targ v(phi4_b) val='0.9*vdd' rise=1 td=215.75n
.meas tran efb4 trig v(phi4_b) val='0.9*vdd' fall=1 td=215.75n targ v(phi4_b) val='0.1*vdd' fall=1 td=215.75n

* supply, two whole cycles
.meas tran isup avg i(vsup) from=160n to=285n

* figures
.meas tran gap_min_ns param='1e9*min(min(gap1,gap2),min(gap3,gap4))'
.meas tran high_min_ns param='1e9*min(min(high1,high2),min(high3,high4))'
.meas tran edge_max_ns param='1e9*max(max(max(max(er1,er2),max(er3,er4)),max(max(ef1,ef2),max(ef3,ef4))),max(max(max(erb1,erb2),max(erb3,erb4)),max(max(efb1,efb2),max(efb3,efb4))))'
.meas tran clock_power_uw param='-1e6*vdd*isup'

.end
