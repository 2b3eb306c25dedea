.include core.spice
.include la.spice
.include dac.spice
.include comp.spice
.include bias.spice

.subckt dhow_lane iph ibias clk en code5 code4 code3 code2 code1 code0 half cmp dout doutb VDD VSS

* en low opens the TIAs' drain loads, the limiter and its replica, and empties the bias
xpower_down en VSS VSS VDD VDD en_n sky130_fd_sc_hd__inv_2

xbias ibias vbn vbp vbd en en_n VDD VSS bias

* feedback returns tied here, the loop bench breaks them
xcore iph iph iref iref voutp voutn vcm vcm vbn vbp en_n VDD VSS core

xdac iph code5 code4 code3 code2 code1 code0 half vbd VDD VSS dac

xla voutp voutn vo1p vo1n vlap vlan en_n VDD VSS la

xclock_buffer clk VSS VSS VDD VDD di_clk sky130_fd_sc_hd__buf_2
xcomp vo1p vo1n di_clk cmp en_n VDD VSS comp

* output drivers restore full swing, dout follows voutp; powered down, dout is low and doutb high
xdriver_p vlan en_n VSS VSS VDD VDD dout sky130_fd_sc_hd__nor2_2
xdriver_n vlap en VSS VSS VDD VDD doutb sky130_fd_sc_hd__nand2_2
.ends
