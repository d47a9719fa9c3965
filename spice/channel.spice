.subckt channel vdd vss inp inn outp outn vcm clk en range_2m trim0 trim1 trim2 trim3 ready

xfilter vdd vss inp inn outp outn vcm clk en hold range_q trim_q0 trim_q1 trim_q2 trim_q3 filter

xctrl vdd vss clk en range_2m trim0 trim1 trim2 trim3 hold ready range_q trim_q0 trim_q1 trim_q2 trim_q3
+ channel_ctrl

* control outputs run across the filter
chold hold vss 10f
crange range_q vss 5f
ctrim0 trim_q0 vss 5f
ctrim1 trim_q1 vss 5f
ctrim2 trim_q2 vss 5f
ctrim3 trim_q3 vss 5f

.ends channel
