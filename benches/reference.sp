ossicle-channel reference: replica_bias from en, its phases from phase_clock, its lines loaded by the transconductor

.include $ROOT/spice/wire_loads_phase_clock.spice
.option num_threads=1

* the reference has its own supply source, so its current is read apart from the clock's
vsupply vdd 0 {vdd}
vreference vdd_reference 0 {vdd}

* clock and enable with real edges, hold asserted as during start
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 7.7125n 15.625n)
rclock clock_source clk 50
venable enable_source 0 pwl(0 0 250n 0 250.1n {vdd})
renable enable_source en 1k
vhold hold_source 0 {vdd}
rhold hold_source hold 1k
vcode code_source 0 {vdd}
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 code_source trim3 1k

xclock vdd 0 clk en phi1 phi2 phi3 phi4 phi1_b phi2_b phi3_b phi4_b phase_clock
xclock_wires vdd 0 clk en phi1 phi2 phi3 phi4 phi1_b phi2_b phi3_b phi4_b phase_clock_wires

* code 8, switched on phi2 and phi4 as in the core
xbias vdd_reference 0 en hold trim0 trim1 trim2 trim3 vbn vbp vgn vgp vcmc_nom vcm phi2 phi2_b phi4 phi4_b replica_bias

* the transconductor, whose gates hold ties to vgn and vgp
vsource source 0 {vdd/2}
rsource_p source inp 500
rsource_n source inn 500
rout_p source outp 500
rout_n source outn 500
xgm vdd 0 inp inn outp outn vbn vbp vgn vgp vcmc_nom hold gm_cell

* phase switches of cmfb and the rotating capacitor resets on vcm and vcmc_nom
cvcm_load vcm 0 200f
cvcmc_nom_load vcmc_nom 0 50f
* phase lines into charge_share and cmfb, the rest of the driver loads
cphase1 phi1 0 130f
cphase2 phi2 0 100f
cphase3 phi3 0 130f
cphase4 phi4 0 100f
cphase1_b phi1_b 0 80f
cphase2_b phi2_b 0 60f
cphase3_b phi3_b 0 80f
cphase4_b phi4_b 0 60f

.save v(vbn) v(vbp) v(vgn) v(vgp) v(vcmc_nom) v(vcm) i(vreference) v(xbias.start)
.tran 2n 4u
.control
run
set wr_singlescale
set wr_vecnames
wrdata reference.txt v(vbn) v(vbp) v(vgn) v(vgp) v(vcmc_nom) v(vcm) i(vreference) v(xbias.start)
.endc
.end
