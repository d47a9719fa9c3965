.subckt phase_clock vdd vss clk en phi1 phi2 phi3 phi4 phi1_b phi2_b phi3_b phi4_b

* clock buffer
* small, it drives only the three flops
xck0 clk ckb vdd vss phase_clock_inv wn=0.84 wp=1.68
xck1 ckb ck vdd vss phase_clock_inv wn=0.84 wp=1.68

* run flop and johnson counter
* the counter is cleared by run rather than en, so it leaves 00 one clock after run rises and phi1 gets a whole first slot
xrun vdd ck ckb en run run_b vdd vss phase_clock_dff
xbita b_b ck ckb run a a_b vdd vss phase_clock_dff
xbitb a ck ckb run b b_b vdd vss phase_clock_dff

* previous phase fully off
* long-channel sense gates set the non-overlap gap
xsen1 phi4_b pb4 vdd vss phase_clock_inv wn=0.42 wp=0.84 l=0.5
xsen2 phi1_b pb1 vdd vss phase_clock_inv wn=0.42 wp=0.84 l=0.5
xsen3 phi2_b pb2 vdd vss phase_clock_inv wn=0.42 wp=0.84 l=0.5
xsen4 phi3_b pb3 vdd vss phase_clock_inv wn=0.42 wp=0.84 l=0.5
xoff1 phi4 pb4 off4 vdd vss phase_clock_nor2 wn=0.42 wp=1.68 l=0.5
xoff2 phi1 pb1 off1 vdd vss phase_clock_nor2 wn=0.42 wp=1.68 l=0.5
xoff3 phi2 pb2 off2 vdd vss phase_clock_nor2 wn=0.42 wp=1.68 l=0.5
xoff4 phi3 pb3 off3 vdd vss phase_clock_nor2 wn=0.42 wp=1.68 l=0.5

* decoder
* 4-high stack at 4x minimum
xdec1 a_b b_b run off4 h1 vdd vss phase_clock_nand4 wn=1.68 wp=0.84
xdec2 a b_b run off1 h2 vdd vss phase_clock_nand4 wn=1.68 wp=0.84
xdec3 a b run off2 h3 vdd vss phase_clock_nand4 wn=1.68 wp=0.84
xdec4 a_b b run off3 h4 vdd vss phase_clock_nand4 wn=1.68 wp=0.84

* drivers
* taper of about 3 into about 130 fF on phi and 80 fF on phi_b
xd1a h1 g1 vdd vss phase_clock_inv wn=0.42 wp=0.84
xd1b g1 p1 vdd vss phase_clock_inv wn=1.2 wp=2.4
xd1c p1 phi1 vdd vss phase_clock_inv wn=3.6 wp=7.2
xd1d h1 q1 vdd vss phase_clock_inv wn=0.84 wp=1.68
xd1e q1 phi1_b vdd vss phase_clock_inv wn=2.4 wp=4.8
xd2a h2 g2 vdd vss phase_clock_inv wn=0.42 wp=0.84
xd2b g2 p2 vdd vss phase_clock_inv wn=1.2 wp=2.4
xd2c p2 phi2 vdd vss phase_clock_inv wn=3.6 wp=7.2
xd2d h2 q2 vdd vss phase_clock_inv wn=0.84 wp=1.68
xd2e q2 phi2_b vdd vss phase_clock_inv wn=2.4 wp=4.8
xd3a h3 g3 vdd vss phase_clock_inv wn=0.42 wp=0.84
xd3b g3 p3 vdd vss phase_clock_inv wn=1.2 wp=2.4
xd3c p3 phi3 vdd vss phase_clock_inv wn=3.6 wp=7.2
xd3d h3 q3 vdd vss phase_clock_inv wn=0.84 wp=1.68
xd3e q3 phi3_b vdd vss phase_clock_inv wn=2.4 wp=4.8
xd4a h4 g4 vdd vss phase_clock_inv wn=0.42 wp=0.84
xd4b g4 p4 vdd vss phase_clock_inv wn=1.2 wp=2.4
xd4c p4 phi4 vdd vss phase_clock_inv wn=3.6 wp=7.2
xd4d h4 q4 vdd vss phase_clock_inv wn=0.84 wp=1.68
xd4e q4 phi4_b vdd vss phase_clock_inv wn=2.4 wp=4.8

.ends phase_clock

.subckt phase_clock_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends phase_clock_inv

.subckt phase_clock_nand2 a b y vdd vss wn=0.84 wp=0.84
xn1 y a x vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn2 x b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends phase_clock_nand2

.subckt phase_clock_nor2 a b y vdd vss wn=0.42 wp=1.68 l=0.15
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp1 y a x vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp2 x b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends phase_clock_nor2

.subckt phase_clock_nand4 a b c d y vdd vss wn=1.68 wp=0.84
xn1 y a x1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn2 x1 b x2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn3 x2 c x3 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn4 x3 d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp4 y d vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends phase_clock_nand4

.subckt phase_clock_tg a b on on_b vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp a on_b b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends phase_clock_tg

* rising-edge flop, rb low clears q
* minimum devices, each output drives two decoder inputs
.subckt phase_clock_dff d ck ck_b rb q q_b vdd vss
xmin d m ck_b ck vdd vss phase_clock_tg
xmnand m rb mq vdd vss phase_clock_nand2
xmfb mq mf vdd vss phase_clock_inv
xmhold mf m ck ck_b vdd vss phase_clock_tg
xsin mq s ck ck_b vdd vss phase_clock_tg
xsq s q vdd vss phase_clock_inv wn=0.84 wp=1.68
xsnand q rb sf vdd vss phase_clock_nand2
xshold sf s ck_b ck vdd vss phase_clock_tg
xqb q q_b vdd vss phase_clock_inv wn=0.84 wp=1.68
.ends phase_clock_dff
