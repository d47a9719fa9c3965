.subckt gm_cell_wires vdd vss inp inn outp outn vbn vbp vgn vgp vcmc hold

* estimated wire loads
* inputs carry the met3 bottom plates of 19.8 pF of coupling mim
cinp inp vss 280f
cinn inn vss 280f
coutp outp vss 8f
coutn outn vss 8f
cvbn vbn vss 5f
cvbp vbp vss 5f
cvgn vgn vss 5f
cvgp vgp vss 5f
cvcmc vcmc vss 6f
chold hold vss 4f

.ends gm_cell_wires
