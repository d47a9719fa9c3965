.subckt cmfb vdd vss outp outn vcm vcmc_nom vcmc hold phia phia_b phib phib_b

* hold complement
* minimum size, drives four transmission gates only
xhold_inv_n hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_inv_p hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* sense capacitors, 30 fF units, bottom plate (c1) on the output
* 60 fF keeps the refresh time constant near 0.5 us with an 8 fF cr
xsense_p vcmc outp sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 m=2 mult=2
xsense_n vcmc outn sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 m=2 mult=2

* refresh, outp side
* 8 fF keeps 16 MHz times cr, switch junctions included, under 1 % of fs*CR
* bottom plate (c1) on the vcmc side, which carries no differential signal
xrefresh_p refresh_top_p refresh_bottom_p sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
* lvt on the mid-rail side, where a standard nmos is off at slow_cold
xcharge_top_p1 refresh_top_p phia vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcharge_top_p2 refresh_top_p phia_b vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcharge_bottom_p1 refresh_bottom_p phia vcmc_nom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcharge_bottom_p2 refresh_bottom_p phia_b vcmc_nom vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xshare_top_p1 refresh_top_p phib outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xshare_top_p2 refresh_top_p phib_b outp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xshare_bottom_p1 refresh_bottom_p phib vcmc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xshare_bottom_p2 refresh_bottom_p phib_b vcmc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* refresh, outn side
xrefresh_n refresh_top_n refresh_bottom_n sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xcharge_top_n1 refresh_top_n phia vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcharge_top_n2 refresh_top_n phia_b vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcharge_bottom_n1 refresh_bottom_n phia vcmc_nom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcharge_bottom_n2 refresh_bottom_n phia_b vcmc_nom vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xshare_top_n1 refresh_top_n phib outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xshare_top_n2 refresh_top_n phib_b outn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xshare_bottom_n1 refresh_bottom_n phib vcmc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xshare_bottom_n2 refresh_bottom_n phib_b vcmc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* precharge of cs during hold
* a 60 fF refresh capacitor runs beside cr only while hold is asserted. it brings cs
* to vcm - vcmc_nom within about 1 us while the loop keeps the outputs regulated.
xprecharge_p precharge_top_p precharge_bottom_p sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xprecharge_top_p1 precharge_top_p phia vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprecharge_top_p2 precharge_top_p phia_b vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprecharge_bottom_p1 precharge_bottom_p phia vcmc_nom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprecharge_bottom_p2 precharge_bottom_p phia_b vcmc_nom vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpreshare_top_p1 precharge_top_p phib hold_top_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpreshare_top_p2 precharge_top_p phib_b hold_top_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpreshare_bottom_p1 precharge_bottom_p phib hold_bottom_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpreshare_bottom_p2 precharge_bottom_p phib_b hold_bottom_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_top_p1 hold_top_p hold outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_top_p2 hold_top_p hold_b outp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_bottom_p1 hold_bottom_p hold vcmc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_bottom_p2 hold_bottom_p hold_b vcmc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xprecharge_n precharge_top_n precharge_bottom_n sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xprecharge_top_n1 precharge_top_n phia vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprecharge_top_n2 precharge_top_n phia_b vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprecharge_bottom_n1 precharge_bottom_n phia vcmc_nom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprecharge_bottom_n2 precharge_bottom_n phia_b vcmc_nom vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpreshare_top_n1 precharge_top_n phib hold_top_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpreshare_top_n2 precharge_top_n phib_b hold_top_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpreshare_bottom_n1 precharge_bottom_n phib hold_bottom_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpreshare_bottom_n2 precharge_bottom_n phib_b hold_bottom_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_top_n1 hold_top_n hold outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_top_n2 hold_top_n hold_b outn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_bottom_n1 hold_bottom_n hold vcmc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_bottom_n2 hold_bottom_n hold_b vcmc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends cmfb
