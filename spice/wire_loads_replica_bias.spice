.subckt replica_bias_wires vdd vss en hold trim0 trim1 trim2 trim3 vbn vbp vgn vgp vcmc_nom vcm phia phia_b phib phib_b

* estimated routing, plain c
cen en vss 3f
chold hold vss 3f
ctrim0 trim0 vss 3f
ctrim1 trim1 vss 3f
ctrim2 trim2 vss 3f
ctrim3 trim3 vss 3f
* shared phase line from the clock block
cphia phia vss 12f
cphia_b phia_b vss 12f
cphib phib vss 12f
cphib_b phib_b vss 12f
* bias lines run to both sides of the core
cvbn vbn vss 25f
cvbp vbp vss 25f
cvgn vgn vss 25f
cvgp vgp vss 25f
cvcmc_nom vcmc_nom vss 10f
* runs to the reset switches of all rotating capacitors
cvcm vcm vss 30f
cvdd vdd vss 20f
.ends replica_bias_wires
