* bias lines of gm_cell for its own benches, from copies of replica_bias's line devices at the
* currents of code 8 at tt; the replica stacks and line diodes are those of replica_bias
.subckt gm_lines vdd vss vbn vbp vgn vgp vcmc

* gate lines
ibias_gn vdd vgn 18.7u
xline_n vgn vgn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=4 mult=4
ibias_gp vgp vss 18.7u
xline_p vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4

* tail lines
ibias_n vdd vbn 18.7u
xreplica_n_top vbn vgn replica_n_tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4 mult=4
xreplica_n replica_n_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4 mult=4
ibias_p vbp vss 9.35u
xreplica_p_top vbp vgp replica_p_tail replica_p_tail sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4 mult=4
xreplica_p replica_p_tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4 mult=4

* cm line
ibias_cm vcmc vss 9.35u
xreplica_cm vcmc vcmc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4

.ends gm_lines
