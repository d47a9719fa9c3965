.subckt core vdd vss inp inn outp outn vcm en hold trim0 trim1 trim2 trim3
+ phi1 phi2 phi3 phi4 phi1_b phi2_b phi3_b phi4_b

xgm vdd vss inp inn outp outn vbn vbp vgn vgp vcmc hold gm_cell

* cm refresh on phi1 and phi3
xcmfb vdd vss outp outn vcm vcmc_nom vcmc hold phi1 phi1_b phi3 phi3_b cmfb

* reference switched on phi2 and phi4, away from the cm refresh
xbias vdd vss en hold trim0 trim1 trim2 trim3 vbn vbp vgn vgp vcmc_nom vcm phi2 phi2_b phi4 phi4_b replica_bias

.ends core
