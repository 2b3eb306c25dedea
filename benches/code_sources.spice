* dac code and half cell from the bench, through kit buffers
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
