start-up of the lane's self-biased loops after a supply ramp
.include spice/dhow_lane.spice

* supply and reference ramp together in 0.1 us, as in the lane bench
vdd VDD 0 pwl(0 0 0.1u {vdd})
ibias VDD ibias pwl(0 0 0.1u 20u)
rbias VDD ibias 10meg
cpd iph 0 100f
iph 0 iph pwl(0 0 0.1u 6u)

.include benches/code24.spice
xclock 0 0 0 VDD VDD clk sky130_fd_sc_hd__buf_2

xlane iph ibias clk VDD code5 code4 code3 code2 code1 code0 half cmp dout doutb VDD 0 dhow_lane
xload_cmp cmp 0 0 VDD VDD load_cmp sky130_fd_sc_hd__buf_1
xload_p dout 0 0 VDD VDD load_p sky130_fd_sc_hd__inv_1
xload_n doutb 0 0 VDD VDD load_n sky130_fd_sc_hd__inv_1

.control
save xlane.xcore.vtia_main xlane.xcore.vref xlane.voutp xlane.voutn xlane.vbn xlane.vbp xlane.vbd
tran 1n 4u uic
let last = length(time) - 1

* each node within 5 mV of where it ends
let err_tia = abs(v(xlane.xcore.vtia_main) - v(xlane.xcore.vtia_main)[last])
let err_ref = abs(v(xlane.xcore.vref) - v(xlane.xcore.vref)[last])
let err_outp = abs(v(xlane.voutp) - v(xlane.voutp)[last])
let err_outn = abs(v(xlane.voutn) - v(xlane.voutn)[last])
let err_vbn = abs(v(xlane.vbn) - v(xlane.vbn)[last])
let err_vbp = abs(v(xlane.vbp) - v(xlane.vbp)[last])
let err_vbd = abs(v(xlane.vbd) - v(xlane.vbd)[last])
meas tran t_tia when err_tia=5m cross=last
meas tran t_ref when err_ref=5m cross=last
meas tran t_outp when err_outp=5m cross=last
meas tran t_outn when err_outn=5m cross=last
meas tran t_vbn when err_vbn=5m cross=last
meas tran t_vbp when err_vbp=5m cross=last
meas tran t_vbd when err_vbd=5m cross=last
let t_settle = max(max(max(t_tia, t_ref), max(t_outp, t_outn)), max(max(t_vbn, t_vbp), t_vbd))
let settle_us = (t_settle - 0.1u)*1e6
print settle_us
.endc
.end
