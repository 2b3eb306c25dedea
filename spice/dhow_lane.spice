.include core.spice
.include la.spice
.include dac.spice
.include comp.spice
.include bias.spice

.subckt dhow_lane iph ibias clk code5 code4 code3 code2 code1 code0 half cmp dout doutb VDD VSS

xbias ibias vbn vbp vbd VDD VSS bias

* feedback returns tied here, the loop bench breaks them
xcore iph iph iref iref voutp voutn vcm vcm vbn vbp VDD VSS core

xdac iph code5 code4 code3 code2 code1 code0 half vbd VDD VSS dac

xla voutp voutn vo1p vo1n vlap vlan VDD VSS la

xclock_buffer clk VSS VSS VDD VDD di_clk sky130_fd_sc_hd__buf_2
xcomp vo1p vo1n di_clk cmp VDD VSS comp

* output drivers restore full swing, dout follows voutp
xdriver_p vlan VSS VSS VDD VDD dout sky130_fd_sc_hd__inv_2
xdriver_n vlap VSS VSS VDD VDD doutb sky130_fd_sc_hd__inv_2
.ends
