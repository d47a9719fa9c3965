.subckt filter vdd vss inp inn outp outn vcm clk en hold range_q trim0 trim1 trim2 trim3

xcore vdd vss inp inn outp outn vcm en hold trim0 trim1 trim2 trim3
+ phi1 phi2 phi3 phi4 phi1_b phi2_b phi3_b phi4_b core

xshare vdd vss outp outn vcm range_q hold phi1 phi2 phi3 phi4 phi1_b phi2_b phi3_b phi4_b charge_share
xshare_wires vdd vss outp outn vcm range_q hold phi1 phi2 phi3 phi4 phi1_b phi2_b phi3_b phi4_b charge_share_wires

xclock vdd vss clk en phi1 phi2 phi3 phi4 phi1_b phi2_b phi3_b phi4_b phase_clock
xclock_wires vdd vss clk en phi1 phi2 phi3 phi4 phi1_b phi2_b phi3_b phi4_b phase_clock_wires

.ends filter
