* estimates: phase lines run to charge_share, cmfb and replica_bias
.subckt phase_clock_wires vdd vss clk en phi1 phi2 phi3 phi4 phi1_b phi2_b phi3_b phi4_b
cclk clk vss 5f
cen en vss 3f
cphi1 phi1 vss 15f
cphi2 phi2 vss 15f
cphi3 phi3 vss 15f
cphi4 phi4 vss 15f
cphi1b phi1_b vss 15f
cphi2b phi2_b vss 15f
cphi3b phi3_b vss 15f
cphi4b phi4_b vss 15f
.ends phase_clock_wires
