co-simulation bench of the offset-search logic
.include spice/logic.spice

.param target_lsb=24.5

vdd VDD 0 {vdd}
vss VSS 0 0

* clock, rising edges half a period after the reset release
vclk vclk_src 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
xbuf_clk vclk_src VSS VSS VDD VDD clk sky130_fd_sc_hd__buf_2
vrst_n rst_n 0 pwl(0 0 100n 0 100.1n {vdd})
ven en 0 {vdd}

xlogic clk rst_n en cmp code5 code4 code3 code2 code1 code0 done comp_clk VDD VSS logic

* code pins against the target, smooth so that the solver sees no step
bcode vcode 0 v=32*v(code5)/{vdd}+16*v(code4)/{vdd}+8*v(code3)/{vdd}
+ +4*v(code2)/{vdd}+2*v(code1)/{vdd}+v(code0)/{vdd}
bdecision vdecision 0 v={vdd}*(0.5+0.5*tanh(10*({target_lsb}-v(vcode))))

* stand-in comparator, retimed on falling edges of the gated clock as the lane's comparator is
xcmp comp_clk vdecision rst_n VSS VSS VDD VDD cmp sky130_fd_sc_hd__dfrtn_1

* estimated loads on the outputs
cload_code5 code5 VSS 5f
cload_code4 code4 VSS 5f
cload_code3 code3 VSS 5f
cload_code2 code2 VSS 5f
cload_code1 code1 VSS 5f
cload_code0 code0 VSS 5f
cload_done  done  VSS 5f
cload_comp_clk comp_clk VSS 5f

.tran 0.5n 4u

.meas tran t_release when v(rst_n)={vdd/2} rise=1
.meas tran t_done when v(done)={vdd/2} rise=1
.meas tran done_us param='(t_done-t_release)*1e6'
.meas tran code_level find v(vcode) at=3.95u
.meas tran code_final param='floor(code_level+0.5)'
.meas tran done_level find v(done) at=3.95u
.meas tran done_high param='done_level>vdd/2 ? 1 : 0'

.save v(rst_n) v(done) v(vcode)

.end
