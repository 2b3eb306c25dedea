dc bench of the pa output common mode against the limiter's switching point
.include spice/dhow_lane.spice

vdd VDD 0 {vdd}
ibias VDD ibias 20u
rbias VDD ibias 10meg
cpd iph 0 100f
iph 0 iph dc 6u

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
xload_cmp cmp 0 0 VDD VDD load_cmp sky130_fd_sc_hd__buf_1
xload_p dout 0 0 VDD VDD load_p sky130_fd_sc_hd__inv_1
xload_n doutb 0 0 VDD VDD load_n sky130_fd_sc_hd__inv_1

.control
op
let pa_cm = (v(xlane.voutp) + v(xlane.voutn))/2
let la_cm_mv = 1000*abs(pa_cm - v(xlane.xcore.xpa.vsw))
let tia_out_v = v(xlane.xcore.vtia_main)
let pa_tail_v = v(xlane.xcore.xpa.vtail)
print la_cm_mv tia_out_v pa_tail_v
.endc
.end
