.subckt replica_bias vdd vss en hold trim0 trim1 trim2 trim3 vbn vbp vgn vgp vcmc_nom vcm phia phia_b phib phib_b

* enable and trim complements
* minimum size, gate loads only
xinv_en_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_en_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_trim0_n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_trim0_p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_trim1_n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_trim1_p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_trim2_n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_trim2_p trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_trim3_n trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_trim3_p trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* beta multiplier
* one cell unit at the cell's current density
xref_diode gate_ref gate_ref vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
* four units for k = 4, as m copies with mult alike, so the mismatch draw is the group's
xref_wide mirror gate_ref source vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4 mult=4
* two units keep vsg low at slow_cold
xmirror_out gate_ref mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
* matches the output pair
xmirror_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
* reference current 1:1 into the dac
xmirror_dac dac_in mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2

* switched source capacitor
* 35 units of cr's 147.5 ff set gm, one fewer than before go fell to 1.6 uS
xcs_ref sample vss sky130_fd_pr__cap_mim_m3_1 w=8.44 l=8.44 m=35 mult=35
* about 1.3 ns with cs_ref, well inside the 15 ns phase
xshare source phia sample vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as the share switch
xdump sample phib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 20 pf, 0.24 us with the 12 kohm of cs_ref, sets the ripple on vbn
xsmooth source vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=16 mult=16
* 6 pf, mirror pole over 6 times below the loop limit
xcomp mirror vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=5 mult=5

* start-up
* three in series keep the load near 1 ua at 1.98 v, because the l = 20 bin fails at ss and -40 c
xstart_load0 start_mid0 en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_load1 start_mid1 en_b start_mid0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_load2 start en_b start_mid1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a unit of the reference diode, so it sinks the reference current, over three times the load, at every corner
xstart_sense start gate_ref vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
* pulls the mirror down, limited to tens of microamps
xstart_kick mirror start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size
xstart_clear start en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* disable clamps
* minimum size, they only hold nodes while disabled
xclamp_gate gate_ref en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_source source en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_mirror mirror en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_dac dac_in en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_trim dac_out en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_vbn vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_vbp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_vgn vgn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_vgp vgp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_vcmc vcmc_nom en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim dac, gain (n0 + k)/(m0 - k) with n0 = 31, m0 = 47
* long units keep the dac in moderate inversion
xdac_in dac_in dac_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
xdac_in_bit0 dac_in dac_in_gate0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_in_bit1 dac_in dac_in_gate1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xdac_in_bit2 dac_in dac_in_gate2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xdac_in_bit3 dac_in dac_in_gate3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
* same unit as the input array
xdac_out dac_out dac_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=31 mult=31
xdac_out_bit0 dac_out dac_out_gate0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_out_bit1 dac_out dac_out_gate1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xdac_out_bit2 dac_out dac_out_gate2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xdac_out_bit3 dac_out dac_out_gate3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8

* dac gate selection
* minimum size, they carry no current
xsel_in0_n dac_in trim0_b dac_in_gate0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_in0_p dac_in trim0 dac_in_gate0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_in0 dac_in_gate0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_out0_n dac_in trim0 dac_out_gate0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_out0_p dac_in trim0_b dac_out_gate0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_out0 dac_out_gate0 trim0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_in1_n dac_in trim1_b dac_in_gate1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_in1_p dac_in trim1 dac_in_gate1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_in1 dac_in_gate1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_out1_n dac_in trim1 dac_out_gate1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_out1_p dac_in trim1_b dac_out_gate1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_out1 dac_out_gate1 trim1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_in2_n dac_in trim2_b dac_in_gate2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_in2_p dac_in trim2 dac_in_gate2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_in2 dac_in_gate2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_out2_n dac_in trim2 dac_out_gate2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_out2_p dac_in trim2_b dac_out_gate2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_out2 dac_out_gate2 trim2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_in3_n dac_in trim3_b dac_in_gate3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_in3_p dac_in trim3 dac_in_gate3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_in3 dac_in_gate3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_out3_n dac_in trim3 dac_out_gate3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_out3_p dac_in trim3_b dac_out_gate3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_out3 dac_out_gate3 trim3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trimmed current to the replicas
* two units at the cell pmos density
xtrim_diode dac_out dac_out vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
* four times the trim diode into the vbn replica, eight times into the vgn line
xfeed vbn dac_out vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8
xfeed_vgn vgn dac_out vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16 mult=16

* gate lines of the tailed pairs
* long diodes put each tail 60 to 150 mV above its saturation voltage over the corners and codes;
* each line runs at twice the replica current, because it slews the held gates at start
xline_n vgn vgn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=8 mult=8
xline_p vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8
* no input-unit copy on this sink, because vgp falls to 0.14 V at slow_cold
xsink_vgp vgp vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=8 mult=8

* replicas of the transconductor
* each is a tail unit under a copy of the cell device on its gate line, so its drain sits at the tail
* voltage of the cell
xreplica_n_top vbn vgn replica_n_tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4 mult=4
xreplica_n replica_n_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4 mult=4
* as many units as the vbn replica
xsink_p_top vbp vgn sink_p_tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4 mult=4
xsink_p sink_p_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4 mult=4
* twice the cell's count, so the doubled current slews the held pmos gates within the hold at slow_cold
xreplica_p_top vbp vgp replica_p_tail replica_p_tail sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=8 mult=8
xreplica_p replica_p_tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=8 mult=8

* cm replica at the cell's drain voltage
* a half cell whose output is held at vcm, so vcmc_nom balances the cell as it runs
xbalance_n balance vgn balance_tail_n vss sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4 mult=4
xbalance_tail_n balance_tail_n vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4 mult=4
xbalance_signal balance vgp balance_tail_p balance_tail_p sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4 mult=4
xbalance_tail_p balance_tail_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4 mult=4
xbalance_cm balance vcmc_nom vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
* half the input current
xsense_tail sense_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=2 mult=2
* lvt, because at slow_cold the pair sits between vcm and vcmc_nom
xsense_balance sense_load balance sense_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsense_vcm vcmc_nom vcm sense_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* two cm units, so the half cell mirrors the vcm side at twice its current
xsense_load sense_load sense_load vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
xsense_diode vcmc_nom vcmc_nom vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
* dominant pole of the balance loop
* 4 pF, about 60 degrees of phase margin against the vcmc_nom pole
xbalance_hold balance vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=4 mult=4

* vcm fast start, on while both en and hold are asserted
* small, the switches change state only at en and hold
xfast_nand_p0 vcm_fast_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfast_nand_p1 vcm_fast_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* two in series, twice minimum width
xfast_nand_n0 vcm_fast_b en fast_nand_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfast_nand_n1 fast_nand_mid hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfast_inv_n vcm_fast vcm_fast_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfast_inv_p vcm_fast vcm_fast_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* a tenth-scale copy of the divider below, switches included, so its midpoint is vcm's own value;
* about 10 kohm a leg, 0.06 us with the decoupling
xfast_on_p fast_top vcm_fast_b vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfast_on_n fast_bottom vcm_fast vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* wide for matching, because the two legs alone set vcm at hold release
xfast_upper fast_top fast_mid vss sky130_fd_pr__res_high_po w=1.41 l=44
xfast_lower fast_mid fast_bottom vss sky130_fd_pr__res_high_po w=1.41 l=44
* carries no current once vcm has reached the copy, so its resistance sets only the speed; lvt
* and 6 um because at slow_cold a standard nmos is nearly off at mid-rail. No pmos: after start the
* floating copy rises to vdd, and a pmos there leaks into vcm at zero gate voltage (0.24 mV of
* vcm at fast_hot with 1 um)
xfast_share fast_mid vcm_fast vcm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* vcm divider
* about 300 ohm, matched by the bottom switch
xvcm_on_p vcm_top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 300 ohm
xvcm_on_n vcm_bottom en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 100 kohm a leg, 9 ua from the supply
xvcm_upper vcm_top vcm vss sky130_fd_pr__res_high_po w=0.35 l=100
xvcm_lower vcm vcm_bottom vss sky130_fd_pr__res_high_po w=0.35 l=100
xclamp_vcm vcm en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 10 pf, 0.5 us with the divider, takes the reset charge
xvcm_decouple vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=8 mult=8
.ends replica_bias
