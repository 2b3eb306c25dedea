comparator decision time, filter ripple and settling
.include spice/comp.spice

.param vcm=0.8

vdd VDD 0 {vdd}
vss VSS 0 0

* mode selects, altered between analyses
* input: 1 fixed overdrive, 2 square waves, 3 step from the rails
* clock: 0 free-running 20 MHz, 1 single edges, 2 held high (reset)
vsel_in sel_in 0 1
vsel_clk sel_clk 0 1

* clock through the lane's driver cell
vclk_run clk_run 0 pulse({vdd} 0 25n 0.1n 0.1n 24.9n 50n)
vclk_single clk_single 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 125n 0 125.1n {vdd}
+ 1.5u {vdd} 1.5001u 0 1.525u 0 1.5251u {vdd} 2.9u {vdd} 2.9001u 0 2.95u 0)
bclk clk_src 0 v = v(sel_clk) < 0.5 ? v(clk_run) : (v(sel_clk) < 1.5 ? v(clk_single) : {vdd})
xclk_buf clk_src VSS VSS VDD VDD clk sky130_fd_sc_hd__buf_2

* overdrive sequence: set cmp low, then +2 mV and -2 mV about a zero offset (no mismatch here)
vstep step 0 pwl(0 -30m 150n -30m 150.1n 2m 1.55u 2m 1.5501u -2m)

* complementary 250 MHz square waves
vsquare square 0 pulse(0 {vdd} 0 50p 50p 1.95n 4n)

* rails to a 15 mV difference
vrail_p rail_p 0 pwl(0 {vdd} 100n {vdd} 100.1n {vcm+7.5m})
vrail_n rail_n 0 pwl(0 0 100n 0 100.1n {vcm-7.5m})

bsrc_p src_p 0 v = v(sel_in) < 1.5 ? {vcm} + 0.5*v(step) :
+ (v(sel_in) < 2.5 ? v(square) : v(rail_p))
bsrc_n src_n 0 v = v(sel_in) < 1.5 ? {vcm} - 0.5*v(step) :
+ (v(sel_in) < 2.5 ? {vdd} - v(square) : v(rail_n))

.include benches/comp_load.spice

.control
save VDD clk cmp xdut.vfilt2_p xdut.vfilt2_n

* decision time at 2 mV overdrive, both directions
tran 0.2n 2.95u
let vmid = 0.5*v(VDD)[0]
meas tran t_edge_up when v(clk)=$&vmid fall=2
meas tran t_cmp_up when v(cmp)=$&vmid rise=1 td=1.4u
meas tran t_edge_down when v(clk)=$&vmid fall=3
meas tran t_cmp_down when v(cmp)=$&vmid fall=1 td=2.8u
let t_rise = t_cmp_up - t_edge_up
let t_fall = t_cmp_down - t_edge_down
let t_resolve_ns = 1e9*(0.5*(t_rise + t_fall) + 0.5*abs(t_rise - t_fall))
print t_resolve_ns

* ripple with the comparator held in reset
alter vsel_in dc=2
alter vsel_clk dc=2
tran 20p 1.5u 1.4u
let v_filt = v(xdut.vfilt2_p) - v(xdut.vfilt2_n)
meas tran ripple_v pp v_filt from=1.48u to=1.5u
let ripple_mv = 1e3*ripple_v
print ripple_mv

* settling from the rails, sampled just before each deciding edge with the clock running
alter vsel_in dc=3
alter vsel_clk dc=0
tran 1n 1.2u
let v_filt = v(xdut.vfilt2_p) - v(xdut.vfilt2_n)
linearize v_filt
let v_final = v_filt[1174]
let k_late = 1
let k = 2
while k < 23
  if abs(v_filt[24 + 50*k] - v_final) > 4e-3
    let k_late = k
  end
  let k = k + 1
end
let settle_ns = 24 + 50*(k_late + 1) - 100
print settle_ns
.endc

.end
