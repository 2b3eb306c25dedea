* dac at code 24 for a 6 uA average, through kit buffers
xset5 0 0 0 VDD VDD code5 sky130_fd_sc_hd__buf_1
xset4 VDD 0 0 VDD VDD code4 sky130_fd_sc_hd__buf_1
xset3 VDD 0 0 VDD VDD code3 sky130_fd_sc_hd__buf_1
xset2 0 0 0 VDD VDD code2 sky130_fd_sc_hd__buf_1
xset1 0 0 0 VDD VDD code1 sky130_fd_sc_hd__buf_1
xset0 0 0 0 VDD VDD code0 sky130_fd_sc_hd__buf_1
xseth 0 0 0 VDD VDD half sky130_fd_sc_hd__buf_1
