.subckt charge_share vdd vss outp outn vcm range_q hold phi1 phi2 phi3 phi4 phi1_b phi2_b phi3_b phi4_b

* rotating capacitors
* 73.75 fF halves of a 147.5 fF CR, turned opposite ways so both plates carry one bottom plate
xcr1a cr1p cr1n sky130_fd_pr__cap_mim_m3_1 w=5.92 l=5.92
xcr1b cr1n cr1p sky130_fd_pr__cap_mim_m3_1 w=5.92 l=5.92
xcr2a cr2p cr2n sky130_fd_pr__cap_mim_m3_1 w=5.92 l=5.92
xcr2b cr2n cr2p sky130_fd_pr__cap_mim_m3_1 w=5.92 l=5.92
xcr3a cr3p cr3n sky130_fd_pr__cap_mim_m3_1 w=5.92 l=5.92
xcr3b cr3n cr3p sky130_fd_pr__cap_mim_m3_1 w=5.92 l=5.92
xcr4a cr4p cr4n sky130_fd_pr__cap_mim_m3_1 w=5.92 l=5.92
xcr4b cr4n cr4p sky130_fd_pr__cap_mim_m3_1 w=5.92 l=5.92

* connect in own phase
* lvt 12 um gives tau near 1 ns at ss mid-rail, where the pMOS is off
* pMOS at half width, it only helps away from mid-rail
xs1p outp cr1p phi1 phi1_b vdd vss charge_share_tg wn=12 wp=6
xs1n outn cr1n phi1 phi1_b vdd vss charge_share_tg wn=12 wp=6
xs2p outp cr2p phi2 phi2_b vdd vss charge_share_tg wn=12 wp=6
xs2n outn cr2n phi2 phi2_b vdd vss charge_share_tg wn=12 wp=6
xs3p outp cr3p phi3 phi3_b vdd vss charge_share_tg wn=12 wp=6
xs3n outn cr3n phi3 phi3_b vdd vss charge_share_tg wn=12 wp=6
xs4p outp cr4p phi4 phi4_b vdd vss charge_share_tg wn=12 wp=6
xs4n outn cr4n phi4 phi4_b vdd vss charge_share_tg wn=12 wp=6

* reset two phases later
* same size as connect, so both settle alike
xr1p vcm cr1p phi3 phi3_b vdd vss charge_share_tg wn=12 wp=6
xr1n vcm cr1n phi3 phi3_b vdd vss charge_share_tg wn=12 wp=6
xr2p vcm cr2p phi4 phi4_b vdd vss charge_share_tg wn=12 wp=6
xr2n vcm cr2n phi4 phi4_b vdd vss charge_share_tg wn=12 wp=6
xr3p vcm cr3p phi1 phi1_b vdd vss charge_share_tg wn=12 wp=6
xr3n vcm cr3n phi1 phi1_b vdd vss charge_share_tg wn=12 wp=6
xr4p vcm cr4p phi2 phi2_b vdd vss charge_share_tg wn=12 wp=6
xr4n vcm cr4n phi2 phi2_b vdd vss charge_share_tg wn=12 wp=6

* history capacitor
* 226 fF halves of a 0.45 pF CH, sized with the go of the resized transconductor
xcha outp outn sky130_fd_pr__cap_mim_m3_1 w=10.49 l=10.49
xchb outn outp sky130_fd_pr__cap_mim_m3_1 w=10.49 l=10.49

* range extension
* 423 fF halves of a 0.85 pF CH_ext
xcxa extp extn sky130_fd_pr__cap_mim_m3_1 w=14.39 l=14.39
xcxb extn extp sky130_fd_pr__cap_mim_m3_1 w=14.39 l=14.39
* 24 um keeps the CH to CH_ext pole near 100 MHz at ss
xxp outp extp range_b range_q vdd vss charge_share_tg wn=24 wp=12
xxn outn extn range_b range_q vdd vss charge_share_tg wn=24 wp=12
* park switches only hold the plates at vcm
xpp vcm extp range_q range_b vdd vss charge_share_tg wn=2 wp=2
xpn vcm extn range_q range_b vdd vss charge_share_tg wn=2 wp=2

* differential reset
* 4 um, tau about 15 ns on the 1 MHz CH at ss
xhold outp outn hold hold_b vdd vss charge_share_tg wn=4 wp=4

* control complements
xrange range_q range_b vdd vss charge_share_inv
xholdb hold hold_b vdd vss charge_share_inv

.ends charge_share

.subckt charge_share_tg a b on on_b vdd vss wn=1 wp=1
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a on_b b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends charge_share_tg

* minimum inverter, static load only
.subckt charge_share_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends charge_share_inv
