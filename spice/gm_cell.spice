.subckt gm_cell vdd vss inp inn outp outn vbn vbp vgn vgp vcmc hold

* hold complement
* minimum size, drives four transmission gates only
xhold_inv_n hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_inv_p hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* gate drive of the nmos-gate bias elements
* lvt element and replica, because vgn reaches 0.88 V at slow_cold; a long narrow stack on vbp
* sources about 15 nA
xstack_n1 vdd vbp stack_n1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstack_n2 stack_n1 vbp stack_n2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstack_n3 stack_n2 vbp stack_n3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstack_n4 stack_n3 vbp replica_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wide replica puts the element deep in weak inversion
xreplica_n replica_n replica_n vgn vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=1 ad=1.62 as=1.62 pd=11.78 ps=11.78

* gate drive of the pmos-gate bias elements
* long narrow stack on vbp sources about 15 nA
xstack_p1 vdd vbp stack_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstack_p2 stack_p1 vbp stack_p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstack_p3 stack_p2 vbp stack_p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstack_p4 stack_p3 vbp replica_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wide replica puts the element deep in weak inversion
xreplica_p replica_p replica_p vgp vss sky130_fd_pr__nfet_01v8 w=5.6 l=1 ad=1.62 as=1.62 pd=11.78 ps=11.78

* tails
* both pairs share a tail, so a common-mode move of the gates moves only the tail nodes and a supply
* step falls across the pmos tail; twice the units of one side at the replicas' density
xtail_n tail_n vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=8 mult=8
* the pmos pair sits in its own n-well on tail_p
xtail_p tail_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=8 mult=8

* inp side, drives outn
* a group of units is m copies with mult alike, so its mismatch draw is that of the whole group
* coupling units of 1.52 pF, bottom plate (c1) on the input
* 13.7 pF, 11 times the nmos gate with its miller part
xcouple_n_p nmos_gate_p inp sky130_fd_pr__cap_mim_m3_1 w=30 l=25 m=9 mult=9
* 6.1 pF, 11 times the pmos gate with its miller part
xcouple_p_p pmos_gate_p inp sky130_fd_pr__cap_mim_m3_1 w=30 l=25 m=4 mult=4

* 192 um2 for flicker at 500 kHz, l = 4 um for go; lvt keeps vgn low enough for the hold switches
xinput_p outn nmos_gate_p tail_n vss sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4 mult=4
* half the pmos current, wide for gm at low noise
xsignal_p outn pmos_gate_p tail_p tail_p sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4 mult=4
* other half, l = 4 um trades gm for noise and go
xcm_p outn vcmc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4

* gate bias, 60 to 160 MOhm over the corners
xbias_n_p nmos_gate_p replica_n vgn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbias_p_p pmos_gate_p replica_p vgp vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.12 as=0.12 pd=1.42 ps=1.42
* hold switches
* 2 um nmos halves settle the large gate nodes within the hold at slow_cold, lvt on the nmos gates
* because a standard nmos is nearly off at 0.88 V there; the pmos halves stay minimum, off over most
* of both gate ranges at slow_cold
xhold_n_p1 nmos_gate_p hold vgn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_n_p2 nmos_gate_p hold_b vgn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_p_p1 pmos_gate_p hold vgp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_p_p2 pmos_gate_p hold_b vgp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* inn side, drives outp
xcouple_n_n nmos_gate_n inn sky130_fd_pr__cap_mim_m3_1 w=30 l=25 m=9 mult=9
xcouple_p_n pmos_gate_n inn sky130_fd_pr__cap_mim_m3_1 w=30 l=25 m=4 mult=4

* same units as the inp side
xinput_n outp nmos_gate_n tail_n vss sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4 mult=4
xsignal_n outp pmos_gate_n tail_p tail_p sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4 mult=4
xcm_n outp vcmc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4

xbias_n_n nmos_gate_n replica_n vgn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbias_p_n pmos_gate_n replica_p vgp vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_n_n1 nmos_gate_n hold vgn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_n_n2 nmos_gate_n hold_b vgn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_p_n1 pmos_gate_n hold vgp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_p_n2 pmos_gate_n hold_b vgp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends gm_cell
