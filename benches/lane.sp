lane bench: calibration on 1010, then prbs-7 on the whole lane
.include spice/dhow_lane_top.spice
.include tests/cases/lane_light.spice

* lane supply ramps in 0.1 us, the bench cells have their own
vdd VDD 0 pwl(0 0 0.1u {vdd})
vbench VBENCH 0 {vdd}
ibias VDD ibias pwl(0 0 0.1u 20u)
rbias VDD ibias 10meg
cpd iph 0 100f

* 20 MHz clock, reset released once the supply is valid and en held high, through kit cells; the
* lane's own wake-up wait of 14 clocks covers its bias settling
vclock clock_source 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
xclock clock_source 0 0 VBENCH VBENCH clk sky130_fd_sc_hd__buf_2
vreset reset_source 0 pwl(0 0 0.1u 0 0.1001u {vdd})
xreset reset_source 0 0 VBENCH VBENCH rst_n sky130_fd_sc_hd__buf_1
xenable VBENCH 0 0 VBENCH VBENCH en sky130_fd_sc_hd__buf_1

xtop iph ibias clk rst_n en dout doutb done VDD 0 dhow_lane_top

* next-stage loads
xload_p dout 0 0 VBENCH VBENCH load_p sky130_fd_sc_hd__inv_1
xload_n doutb 0 0 VBENCH VBENCH load_n sky130_fd_sc_hd__inv_1
xload_done done 0 0 VBENCH VBENCH load_done sky130_fd_sc_hd__buf_1

.control
save v(dout) v(doutb) v(done) v(VDD) i(vdd) v(xtop.code5) v(xtop.code4) v(xtop.code3) v(xtop.code2) v(xtop.code1) v(xtop.code0)

* the logic runs in icarus, which allows one analysis a process
* ngspice cuts trtol from 7 to 1 wherever xspice devices are present, which nearly doubles the
* time points; the lane keeps the default, and bypass skips the devices whose terminals have not
* moved, mostly the static dac units and replicas (doc/attempts/lane_deck_cpu.md)
set xtrtol=7
option bypass=1 klu
tran 10p 4.45u 0 100p

meas tran supply find v(VDD) at=3.7u
meas tran done_level find v(done) at=3.7u
let done_at_switch = done_level gt supply/2
let code_final = 0
let weight = 32
foreach bit 5 4 3 2 1 0
  meas tran level_$bit find v(xtop.code$bit) at=3.7u
  let code_final = code_final + weight*(level_$bit gt supply/2)
  let weight = weight/2
end

* power while receiving data
meas tran supply_current avg i(vdd) from=3.7u to=4.4u
let power_mw = -1000*supply_current*supply
print done_at_switch code_final power_mw

set wr_singlescale
set wr_vecnames
wrdata lane_out.txt v(dout) v(doutb)
.endc
.end
