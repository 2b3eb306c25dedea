vdd VDD 0 {vdd}
ibias VDD ibias 20u
rbias VDD ibias 10meg

* dac at code 24 for the 6 uA, through kit buffers
vhigh vhigh 0 {vdd}
xset5 0 0 0 VDD VDD code5 sky130_fd_sc_hd__buf_1
xset4 vhigh 0 0 VDD VDD code4 sky130_fd_sc_hd__buf_1
xset3 vhigh 0 0 VDD VDD code3 sky130_fd_sc_hd__buf_1
xset2 0 0 0 VDD VDD code2 sky130_fd_sc_hd__buf_1
xset1 0 0 0 VDD VDD code1 sky130_fd_sc_hd__buf_1
xset0 0 0 0 VDD VDD code0 sky130_fd_sc_hd__buf_1
xseth 0 0 0 VDD VDD half sky130_fd_sc_hd__buf_1
xclock 0 0 0 VDD VDD clk sky130_fd_sc_hd__buf_2

xlane iph ibias clk code5 code4 code3 code2 code1 code0 half cmp dout doutb VDD 0 dhow_lane

* next-stage loads
xload_cmp cmp 0 0 VDD VDD load_cmp sky130_fd_sc_hd__buf_1
xload_p dout 0 0 VDD VDD load_p sky130_fd_sc_hd__inv_1
xload_n doutb 0 0 VDD VDD load_n sky130_fd_sc_hd__inv_1
