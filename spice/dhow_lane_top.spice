.include dhow_lane.spice
.include logic.spice

.subckt dhow_lane_top iph ibias clk rst_n dout doutb done VDD VSS
xlane iph ibias clk code5 code4 code3 code2 code1 code0 done cmp dout doutb VDD VSS dhow_lane
xlogic clk rst_n cmp code5 code4 code3 code2 code1 code0 done VDD VSS logic
.ends
