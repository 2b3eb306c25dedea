.include dhow_lane.spice
.include logic.spice

* the comparator takes the search's gated clock, which stops once done rises and while en is low
.subckt dhow_lane_top iph ibias clk rst_n en dout doutb done VDD VSS
xlane iph ibias comp_clk en code5 code4 code3 code2 code1 code0 done cmp dout doutb VDD VSS dhow_lane
xlogic clk rst_n en cmp code5 code4 code3 code2 code1 code0 done comp_clk VDD VSS logic
.ends
