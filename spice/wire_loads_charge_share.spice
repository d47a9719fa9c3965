* estimates: local routing, plus the MIM bottom plates and switch rails on the outputs
.subckt charge_share_wires vdd vss outp outn vcm range_q hold phi1 phi2 phi3 phi4 phi1_b phi2_b phi3_b phi4_b
coutp outp vss 20f
coutn outn vss 20f
cvcm vcm vss 10f
crange range_q vss 2f
chold hold vss 2f
cphi1 phi1 vss 4f
cphi2 phi2 vss 4f
cphi3 phi3 vss 4f
cphi4 phi4 vss 4f
cphi1b phi1_b vss 4f
cphi2b phi2_b vss 4f
cphi3b phi3_b vss 4f
cphi4b phi4_b vss 4f
.ends charge_share_wires
