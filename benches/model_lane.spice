* the lane as in spice/dhow_lane.spice, with an ammeter between the dac and the tia input
vdd VDD 0 {vdd}
vbench VBENCH 0 {vdd}
ibias VDD ibias 20u
rbias VDD ibias 10meg
cpd iph 0 100f
iph 0 iph dc 6u ac 1
idummy 0 iref dc 0 ac 0

xbias ibias vbn vbp vbd VDD 0 bias
xcore iph iph iref iref voutp voutn vcm vcm vbn vbp VDD 0 core
vdac_sense iph idac 0
xdac idac code5 code4 code3 code2 code1 code0 half vbd VDD 0 dac
xla voutp voutn vo1p vo1n vlap vlan VDD 0 la
xclock_buffer clk 0 0 VDD VDD di_clk sky130_fd_sc_hd__buf_2
xcomp vo1p vo1n di_clk cmp VDD 0 comp
xdriver_p vlan 0 0 VDD VDD dout sky130_fd_sc_hd__inv_2
xdriver_n vlap 0 0 VDD VDD doutb sky130_fd_sc_hd__inv_2

* dac code and clock from the bench, through kit buffers
vcode5 set5 0 0
vcode4 set4 0 0
vcode3 set3 0 0
vcode2 set2 0 0
vcode1 set1 0 0
vcode0 set0 0 0
vhalf seth 0 0
xset5 set5 0 0 VBENCH VBENCH code5 sky130_fd_sc_hd__buf_1
xset4 set4 0 0 VBENCH VBENCH code4 sky130_fd_sc_hd__buf_1
xset3 set3 0 0 VBENCH VBENCH code3 sky130_fd_sc_hd__buf_1
xset2 set2 0 0 VBENCH VBENCH code2 sky130_fd_sc_hd__buf_1
xset1 set1 0 0 VBENCH VBENCH code1 sky130_fd_sc_hd__buf_1
xset0 set0 0 0 VBENCH VBENCH code0 sky130_fd_sc_hd__buf_1
xseth seth 0 0 VBENCH VBENCH half sky130_fd_sc_hd__buf_1
* clock: high, then its falling edge at 2 ns in the comparator's short transients
vclock clock_source 0 pulse({vdd} 0 2n 100p 100p 24.9n 50n)
xclock clock_source 0 0 VBENCH VBENCH clk sky130_fd_sc_hd__buf_2

* next-stage loads
xload_cmp cmp 0 0 VBENCH VBENCH load_cmp sky130_fd_sc_hd__buf_1
xload_p dout 0 0 VBENCH VBENCH load_p sky130_fd_sc_hd__inv_1
xload_n doutb 0 0 VBENCH VBENCH load_n sky130_fd_sc_hd__inv_1
