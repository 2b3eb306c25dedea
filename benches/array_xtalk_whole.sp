crosstalk case: a victim lane calibrating and receiving while one neighbour wakes and calibrates
.include spice/dhow_lane.spice
.include spice/logic.spice
.include spice/bias_array.spice
.include tests/cases/xtalk_whole_light.spice

.include benches/array_slice.spice

* The victim and its east neighbour start together, calibrate on 1010 and receive PRBS-7 from
* 3.7 us, the east one in antiphase. The west neighbour is held powered down until 4 us, during
* the victim's PRBS, then wakes and calibrates on its own 1010 light. All three run their logic,
* in one co-simulation; the supply ramps in 0.1 us and reset is released once it is valid.
vclock clock_source 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
xclock clock_source 0 0 VBENCH VBENCH clk sky130_fd_sc_hd__buf_2
vreset reset_source 0 pwl(0 0 0.1u 0 0.1001u {vdd})
xreset reset_source 0 0 VBENCH VBENCH rst_n sky130_fd_sc_hd__buf_1
vwake wake_source 0 pwl(0 0 4u 0 4.0001u {vdd})
xwake wake_source 0 0 VBENCH VBENCH en_west sky130_fd_sc_hd__buf_1

cpd_west iph_west vss_rail_4 100f
rw_ibias_west ibias_lane[3] ibias_west 70.4
cw_ibias_west ibias_west vss_rail_4 72f
xlane_west iph_west ibias_west comp_clk_west en_west code5_west code4_west code3_west code2_west code1_west code0_west done_west cmp_west dout_west doutb_west vdd_rail_4 vss_rail_4 dhow_lane
xlogic_west clk rst_n en_west cmp_west code5_west code4_west code3_west code2_west code1_west code0_west done_west comp_clk_west
+ ev_clk_west ev_rst_n_west ev_en_west ev_cmp_west ev_code5_west ev_code4_west ev_code3_west ev_code2_west ev_code1_west ev_code0_west ev_done_west ev_comp_clk_west vdd_rail_4 vss_rail_4 logic_pins
xload_p_west dout_west 0 0 VBENCH VBENCH load_p_west sky130_fd_sc_hd__inv_1
xload_n_west doutb_west 0 0 VBENCH VBENCH load_n_west sky130_fd_sc_hd__inv_1
xload_done_west done_west 0 0 VBENCH VBENCH load_done_west sky130_fd_sc_hd__buf_1

cpd_victim iph_victim vss_rail_5 100f
rw_ibias_victim ibias_lane[4] ibias_victim 88.0
cw_ibias_victim ibias_victim vss_rail_5 90f
xlane_victim iph_victim ibias_victim comp_clk_victim en code5_victim code4_victim code3_victim code2_victim code1_victim code0_victim done_victim cmp_victim dout doutb vdd_rail_5 vss_rail_5 dhow_lane
xlogic_victim clk rst_n en cmp_victim code5_victim code4_victim code3_victim code2_victim code1_victim code0_victim done_victim comp_clk_victim
+ ev_clk_victim ev_rst_n_victim ev_en_victim ev_cmp_victim ev_code5_victim ev_code4_victim ev_code3_victim ev_code2_victim ev_code1_victim ev_code0_victim ev_done_victim ev_comp_clk_victim vdd_rail_5 vss_rail_5 logic_pins
xload_p_victim dout 0 0 VBENCH VBENCH load_p_victim sky130_fd_sc_hd__inv_1
xload_n_victim doutb 0 0 VBENCH VBENCH load_n_victim sky130_fd_sc_hd__inv_1
xload_done_victim done_victim 0 0 VBENCH VBENCH load_done_victim sky130_fd_sc_hd__buf_1

cpd_east iph_east vss_rail_6 100f
rw_ibias_east ibias_lane[5] ibias_east 105.6
cw_ibias_east ibias_east vss_rail_6 108f
xlane_east iph_east ibias_east comp_clk_east en code5_east code4_east code3_east code2_east code1_east code0_east done_east cmp_east dout_east doutb_east vdd_rail_6 vss_rail_6 dhow_lane
xlogic_east clk rst_n en cmp_east code5_east code4_east code3_east code2_east code1_east code0_east done_east comp_clk_east
+ ev_clk_east ev_rst_n_east ev_en_east ev_cmp_east ev_code5_east ev_code4_east ev_code3_east ev_code2_east ev_code1_east ev_code0_east ev_done_east ev_comp_clk_east vdd_rail_6 vss_rail_6 logic_pins
xload_p_east dout_east 0 0 VBENCH VBENCH load_p_east sky130_fd_sc_hd__inv_1
xload_n_east doutb_east 0 0 VBENCH VBENCH load_n_east sky130_fd_sc_hd__inv_1
xload_done_east done_east 0 0 VBENCH VBENCH load_done_east sky130_fd_sc_hd__buf_1

* the three searches in one co-simulation, vectors MSB first: west is lane 2 of the design
acosim_searches [ev_clk_west ev_clk_victim ev_clk_east ev_rst_n_west ev_rst_n_victim ev_rst_n_east ev_en_west ev_en_victim ev_en_east ev_cmp_west ev_cmp_victim ev_cmp_east]
+ [ev_code5_west ev_code4_west ev_code3_west ev_code2_west ev_code1_west ev_code0_west ev_code5_victim ev_code4_victim ev_code3_victim ev_code2_victim ev_code1_victim ev_code0_victim ev_code5_east ev_code4_east ev_code3_east ev_code2_east ev_code1_east ev_code0_east ev_done_west ev_done_victim ev_done_east ev_comp_clk_west ev_comp_clk_victim ev_comp_clk_east]
+ search_array_vvp
.model search_array_vvp d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/search_array_3.vvp"] delay=300p

.control
save v(vbench) v(dout) v(doutb) v(done_victim) v(done_west) v(done_east) v(dout_west) v(dout_east)
save v(en_west) v(code5_victim) v(code4_victim) v(code3_victim) v(code2_victim) v(code1_victim)
save v(code0_victim) v(cmp_victim)
set xtrtol=7
option bypass=1 klu
tran 10p 8.4u 0 100p

* levels against the supply, as parameters are not known in this section
let victim_level = v(done_victim)/v(vbench)
let east_level = v(done_east)/v(vbench)
let west_level = v(done_west)/v(vbench)
meas tran victim_done find victim_level at=3.7u
meas tran east_done find east_level at=3.7u
meas tran west_done_at when west_level=0.5 rise=1
let west_wake_us = (west_done_at - 4u)*1e6
print victim_done east_done west_wake_us

set wr_singlescale
set wr_vecnames
wrdata xtalk_whole_out.txt v(dout) v(doutb)
wrdata xtalk_whole_lanes.txt v(done_victim) v(done_west) v(done_east) v(dout_west) v(dout_east)
wrdata xtalk_whole_code.txt v(cmp_victim) v(code5_victim) v(code4_victim) v(code3_victim) v(code2_victim) v(code1_victim) v(code0_victim)
.endc
.end
