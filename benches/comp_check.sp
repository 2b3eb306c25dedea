comparator offset, from the trip points of a slow differential ramp
.include spice/comp.spice

.param vcm=0.8

vdd VDD 0 {vdd}
vss VSS 0 0

* 20 MHz clock through the lane's driver cell
vclk clk_src 0 pulse({vdd} 0 25n 0.1n 0.1n 24.9n 50n)
xclk_buf clk_src VSS VSS VDD VDD clk sky130_fd_sc_hd__buf_2

* differential ramp, up then down, 4 mV/us (0.2 mV a clock), over five sigma of the offset
vramp ramp 0 pwl(0 -10m 150n -10m 5.15u 10m 10.15u -10m)
bsrc_p src_p 0 v = {vcm} + 0.5*v(ramp)
bsrc_n src_n 0 v = {vcm} - 0.5*v(ramp)

.include benches/comp_load.spice

.control
save VDD cmp src_p src_n

* trip points of the up and down ramps, sampled just before the deciding edge
* their mean cancels the filter lag
tran 1n 10.2u
let vmid = 0.5*v(VDD)[0]
let v_in = v(src_p) - v(src_n)
meas tran t_up when v(cmp)=$&vmid rise=1 td=150n
meas tran t_down when v(cmp)=$&vmid fall=1 td=5.15u
let t_up_sample = 25n + floor((t_up - 25n)/50n)*50n - 1n
let t_down_sample = 25n + floor((t_down - 25n)/50n)*50n - 1n
meas tran v_up find v_in at=$&t_up_sample
meas tran v_down find v_in at=$&t_down_sample
let offset_v = 0.5*(v_up + v_down)
let offset_signed_mv = 1e3*offset_v
let offset_mv = abs(offset_signed_mv)
print offset_mv offset_signed_mv
.endc

.end
