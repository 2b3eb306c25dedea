crosstalk bench: a victim lane at its calibrated code between two neighbours in antiphase
.include spice/dhow_lane.spice
.include spice/bias_array.spice
.include tests/cases/xtalk_light.spice

.include benches/array_slice.spice

* the victim's code and the half cell, through kit cells, from the search at dc below; each lane's
* ibias comes over its estimated route from bias_array, as in spice/dhow_array.spice
.include benches/code_sources.spice
xclock_off 0 0 0 VBENCH VBENCH clk_off sky130_fd_sc_hd__buf_1
xenable_west VBENCH 0 0 VBENCH VBENCH en_west sky130_fd_sc_hd__buf_1

cpd_west iph_west vss_rail_4 100f
rw_ibias_west ibias_lane[3] ibias_west 70.4
cw_ibias_west ibias_west vss_rail_4 72f
xlane_west iph_west ibias_west clk_off en_west code5 code4 code3 code2 code1 code0 half cmp_west dout_west doutb_west vdd_rail_4 vss_rail_4 dhow_lane
xload_p_west dout_west 0 0 VBENCH VBENCH load_p_west sky130_fd_sc_hd__inv_1
xload_n_west doutb_west 0 0 VBENCH VBENCH load_n_west sky130_fd_sc_hd__inv_1
xload_cmp_west cmp_west 0 0 VBENCH VBENCH load_cmp_west sky130_fd_sc_hd__buf_1
cpd_victim iph_victim vss_rail_5 100f
isearch iph_victim 0 dc 0
rw_ibias_victim ibias_lane[4] ibias_victim 88.0
cw_ibias_victim ibias_victim vss_rail_5 90f
xlane_victim iph_victim ibias_victim clk_off en code5 code4 code3 code2 code1 code0 half cmp_victim dout doutb vdd_rail_5 vss_rail_5 dhow_lane
xload_p_victim dout 0 0 VBENCH VBENCH load_p_victim sky130_fd_sc_hd__inv_1
xload_n_victim doutb 0 0 VBENCH VBENCH load_n_victim sky130_fd_sc_hd__inv_1
xload_cmp_victim cmp_victim 0 0 VBENCH VBENCH load_cmp_victim sky130_fd_sc_hd__buf_1
cpd_east iph_east vss_rail_6 100f
rw_ibias_east ibias_lane[5] ibias_east 105.6
cw_ibias_east ibias_east vss_rail_6 108f
xlane_east iph_east ibias_east clk_off en code5 code4 code3 code2 code1 code0 half cmp_east dout_east doutb_east vdd_rail_6 vss_rail_6 dhow_lane
xload_p_east dout_east 0 0 VBENCH VBENCH load_p_east sky130_fd_sc_hd__inv_1
xload_n_east doutb_east 0 0 VBENCH VBENCH load_n_east sky130_fd_sc_hd__inv_1
xload_cmp_east cmp_east 0 0 VBENCH VBENCH load_cmp_east sky130_fd_sc_hd__buf_1

.control
save v(vbench) v(dout) v(doutb) v(xlane_victim.vo1p) v(xlane_victim.vo1n)
op
let supply = v(vbench)
set level = "$&supply"

* search at the light's 6 uA average (the light starts at 11 uA), bit by bit as the logic runs it,
* deciding on the victim's first stage, then the half cell on as after done; all three lanes take
* the code, which at a nominal corner is the same for each
alter isearch dc = 5u
set code = 0
foreach bit 5 4 3 2 1 0
  alter vcode$bit dc = $level
  op
  if v(xlane_victim.vo1p) lt v(xlane_victim.vo1n)
    alter vcode$bit dc = 0
  else
    let code = $code + 2^$bit
    set code = "$&code"
  end
end
alter vhalf dc = $level
alter isearch dc = 0
let code = $code
print code

option bypass=1 klu
tran 10p 0.75u 0 100p

set wr_singlescale
set wr_vecnames
wrdata xtalk_out.txt v(dout) v(doutb)
.endc
.end
