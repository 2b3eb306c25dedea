lane powered down: current from its supply with en low while the array's clock runs
.include spice/dhow_lane_top.spice

* lane supply apart from the bench cells; the lane's copy in bias_array is open, so nothing
* drives ibias, and the photodiode is dark
vdd VDD 0 {vdd}
vbench VBENCH 0 {vdd}
cpd iph 0 100f

* en high for the first clocks, so that the comparator decides once and is held in a known
* state, then low from 0.3 us
vclock clock_source 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
xclock clock_source 0 0 VBENCH VBENCH clk sky130_fd_sc_hd__buf_2
xreset VBENCH 0 0 VBENCH VBENCH rst_n sky130_fd_sc_hd__buf_1
venable enable_source 0 pwl(0 {vdd} 0.3u {vdd} 0.3001u 0)
xenable enable_source 0 0 VBENCH VBENCH en sky130_fd_sc_hd__buf_1

xtop iph ibias clk rst_n en dout doutb done VDD 0 dhow_lane_top

* next-stage loads
xload_p dout 0 0 VBENCH VBENCH load_p sky130_fd_sc_hd__inv_1
xload_n doutb 0 0 VBENCH VBENCH load_n sky130_fd_sc_hd__inv_1
xload_done done 0 0 VBENCH VBENCH load_done sky130_fd_sc_hd__buf_1

.control
save i(vdd) v(dout) v(doutb) v(done)
set xtrtol=7
tran 0.1n 2u 0 1n

* averaged over 16 clock periods once the bias has emptied
meas tran supply_current avg i(vdd) from=1.2u to=2u
meas tran dout_level max v(dout) from=1.2u to=2u
meas tran doutb_level min v(doutb) from=1.2u to=2u
let off_ua = abs(1e6*supply_current)
print off_ua dout_level doutb_level
.endc
.end
