vdd VDD 0 {vdd}
ibias VDD ibias 20u
rbias VDD ibias 10meg

.include benches/code24.spice
xclock 0 0 0 VDD VDD clk sky130_fd_sc_hd__buf_2

xlane iph ibias clk VDD code5 code4 code3 code2 code1 code0 half cmp dout doutb VDD 0 dhow_lane

* next-stage loads
xload_cmp cmp 0 0 VDD VDD load_cmp sky130_fd_sc_hd__buf_1
xload_p dout 0 0 VDD VDD load_p sky130_fd_sc_hd__inv_1
xload_n doutb 0 0 VDD VDD load_n sky130_fd_sc_hd__inv_1
