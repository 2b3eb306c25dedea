.include dhow_lane.spice
.include logic.spice
.include bias_array.spice

.subckt dhow_array ibias clk rst_n en[31] en[30] en[29] en[28] en[27] en[26] en[25] en[24] en[23]
+ en[22] en[21] en[20] en[19] en[18] en[17] en[16] en[15] en[14] en[13] en[12] en[11] en[10] en[9]
+ en[8] en[7] en[6] en[5] en[4] en[3] en[2] en[1] en[0] iph[31] iph[30] iph[29] iph[28] iph[27]
+ iph[26] iph[25] iph[24] iph[23] iph[22] iph[21] iph[20] iph[19] iph[18] iph[17] iph[16] iph[15]
+ iph[14] iph[13] iph[12] iph[11] iph[10] iph[9] iph[8] iph[7] iph[6] iph[5] iph[4] iph[3] iph[2]
+ iph[1] iph[0] dout[31] dout[30] dout[29] dout[28] dout[27] dout[26] dout[25] dout[24] dout[23]
+ dout[22] dout[21] dout[20] dout[19] dout[18] dout[17] dout[16] dout[15] dout[14] dout[13] dout[12]
+ dout[11] dout[10] dout[9] dout[8] dout[7] dout[6] dout[5] dout[4] dout[3] dout[2] dout[1] dout[0]
+ doutb[31] doutb[30] doutb[29] doutb[28] doutb[27] doutb[26] doutb[25] doutb[24] doutb[23]
+ doutb[22] doutb[21] doutb[20] doutb[19] doutb[18] doutb[17] doutb[16] doutb[15] doutb[14]
+ doutb[13] doutb[12] doutb[11] doutb[10] doutb[9] doutb[8] doutb[7] doutb[6] doutb[5] doutb[4]
+ doutb[3] doutb[2] doutb[1] doutb[0] done[31] done[30] done[29] done[28] done[27] done[26] done[25]
+ done[24] done[23] done[22] done[21] done[20] done[19] done[18] done[17] done[16] done[15] done[14]
+ done[13] done[12] done[11] done[10] done[9] done[8] done[7] done[6] done[5] done[4] done[3]
+ done[2] done[1] done[0] VDD VSS

* one cascoded pfet copy of the 20 uA reference for each lane, opened by its en
xbias_array ibias en[31] en[30] en[29] en[28] en[27] en[26] en[25] en[24] en[23] en[22] en[21]
+ en[20] en[19] en[18] en[17] en[16] en[15] en[14] en[13] en[12] en[11] en[10] en[9] en[8] en[7]
+ en[6] en[5] en[4] en[3] en[2] en[1] en[0] ibias_lane[31] ibias_lane[30] ibias_lane[29]
+ ibias_lane[28] ibias_lane[27] ibias_lane[26] ibias_lane[25] ibias_lane[24] ibias_lane[23]
+ ibias_lane[22] ibias_lane[21] ibias_lane[20] ibias_lane[19] ibias_lane[18] ibias_lane[17]
+ ibias_lane[16] ibias_lane[15] ibias_lane[14] ibias_lane[13] ibias_lane[12] ibias_lane[11]
+ ibias_lane[10] ibias_lane[9] ibias_lane[8] ibias_lane[7] ibias_lane[6] ibias_lane[5] ibias_lane[4]
+ ibias_lane[3] ibias_lane[2] ibias_lane[1] ibias_lane[0] VDD VSS bias_array

* clock and reset spines: a root buffer and a branch for every eight lanes
xclock_root clk VSS VSS VDD VDD di_clk_root sky130_fd_sc_hd__clkbuf_4
xreset_root rst_n VSS VSS VDD VDD di_rst_n_root sky130_fd_sc_hd__buf_4
xclock_branch0 di_clk_root VSS VSS VDD VDD di_clk0 sky130_fd_sc_hd__clkbuf_4
xclock_branch1 di_clk_root VSS VSS VDD VDD di_clk1 sky130_fd_sc_hd__clkbuf_4
xclock_branch2 di_clk_root VSS VSS VDD VDD di_clk2 sky130_fd_sc_hd__clkbuf_4
xclock_branch3 di_clk_root VSS VSS VDD VDD di_clk3 sky130_fd_sc_hd__clkbuf_4
xreset_branch0 di_rst_n_root VSS VSS VDD VDD di_rst_n0 sky130_fd_sc_hd__buf_4
xreset_branch1 di_rst_n_root VSS VSS VDD VDD di_rst_n1 sky130_fd_sc_hd__buf_4
xreset_branch2 di_rst_n_root VSS VSS VDD VDD di_rst_n2 sky130_fd_sc_hd__buf_4
xreset_branch3 di_rst_n_root VSS VSS VDD VDD di_rst_n3 sky130_fd_sc_hd__buf_4

* estimated spine wires: 0.6 mm to the branches, 1.2 mm along eight lanes at a 150 um pitch
cw_clk_root di_clk_root VSS 120f
cw_rst_n_root di_rst_n_root VSS 120f
cw_clk0 di_clk0 VSS 240f
cw_clk1 di_clk1 VSS 240f
cw_clk2 di_clk2 VSS 240f
cw_clk3 di_clk3 VSS 240f
cw_rst_n0 di_rst_n0 VSS 240f
cw_rst_n1 di_rst_n1 VSS 240f
cw_rst_n2 di_rst_n2 VSS 240f
cw_rst_n3 di_rst_n3 VSS 240f

* lanes and the kit cells of their logic. Until the array is drawn, each lane has estimated
* straps from the array's rails, 0.5 ohm a side, and its ibias route from bias_array, lane k at
* (k + 1) pitches of 150 um on metal3 0.4 um wide: 17.6 ohm and 18 fF a pitch
rw_ibias0 ibias_lane[0] ibias_route0 17.6
cw_ibias0 ibias_route0 VSS 18f
rstrap_vdd0 VDD vdd_lane0 0.5
rstrap_vss0 vss_lane0 VSS 0.5
xlane0 iph[0] ibias_route0 comp_clk_0 en[0] code5_0 code4_0 code3_0 code2_0 code1_0 code0_0 done[0] cmp_0 dout[0] doutb[0] vdd_lane0 vss_lane0 dhow_lane
xlogic0 di_clk0 di_rst_n0 en[0] cmp_0 code5_0 code4_0 code3_0 code2_0 code1_0 code0_0 done[0] comp_clk_0
+ ev_clk_0 ev_rst_n_0 ev_en_0 ev_cmp_0 ev_code5_0 ev_code4_0 ev_code3_0 ev_code2_0 ev_code1_0 ev_code0_0 ev_done_0 ev_comp_clk_0 vdd_lane0 vss_lane0 logic_pins
rw_ibias1 ibias_lane[1] ibias_route1 35.2
cw_ibias1 ibias_route1 VSS 36f
rstrap_vdd1 VDD vdd_lane1 0.5
rstrap_vss1 vss_lane1 VSS 0.5
xlane1 iph[1] ibias_route1 comp_clk_1 en[1] code5_1 code4_1 code3_1 code2_1 code1_1 code0_1 done[1] cmp_1 dout[1] doutb[1] vdd_lane1 vss_lane1 dhow_lane
xlogic1 di_clk0 di_rst_n0 en[1] cmp_1 code5_1 code4_1 code3_1 code2_1 code1_1 code0_1 done[1] comp_clk_1
+ ev_clk_1 ev_rst_n_1 ev_en_1 ev_cmp_1 ev_code5_1 ev_code4_1 ev_code3_1 ev_code2_1 ev_code1_1 ev_code0_1 ev_done_1 ev_comp_clk_1 vdd_lane1 vss_lane1 logic_pins
rw_ibias2 ibias_lane[2] ibias_route2 52.8
cw_ibias2 ibias_route2 VSS 54f
rstrap_vdd2 VDD vdd_lane2 0.5
rstrap_vss2 vss_lane2 VSS 0.5
xlane2 iph[2] ibias_route2 comp_clk_2 en[2] code5_2 code4_2 code3_2 code2_2 code1_2 code0_2 done[2] cmp_2 dout[2] doutb[2] vdd_lane2 vss_lane2 dhow_lane
xlogic2 di_clk0 di_rst_n0 en[2] cmp_2 code5_2 code4_2 code3_2 code2_2 code1_2 code0_2 done[2] comp_clk_2
+ ev_clk_2 ev_rst_n_2 ev_en_2 ev_cmp_2 ev_code5_2 ev_code4_2 ev_code3_2 ev_code2_2 ev_code1_2 ev_code0_2 ev_done_2 ev_comp_clk_2 vdd_lane2 vss_lane2 logic_pins
rw_ibias3 ibias_lane[3] ibias_route3 70.4
cw_ibias3 ibias_route3 VSS 72f
rstrap_vdd3 VDD vdd_lane3 0.5
rstrap_vss3 vss_lane3 VSS 0.5
xlane3 iph[3] ibias_route3 comp_clk_3 en[3] code5_3 code4_3 code3_3 code2_3 code1_3 code0_3 done[3] cmp_3 dout[3] doutb[3] vdd_lane3 vss_lane3 dhow_lane
xlogic3 di_clk0 di_rst_n0 en[3] cmp_3 code5_3 code4_3 code3_3 code2_3 code1_3 code0_3 done[3] comp_clk_3
+ ev_clk_3 ev_rst_n_3 ev_en_3 ev_cmp_3 ev_code5_3 ev_code4_3 ev_code3_3 ev_code2_3 ev_code1_3 ev_code0_3 ev_done_3 ev_comp_clk_3 vdd_lane3 vss_lane3 logic_pins
rw_ibias4 ibias_lane[4] ibias_route4 88.0
cw_ibias4 ibias_route4 VSS 90f
rstrap_vdd4 VDD vdd_lane4 0.5
rstrap_vss4 vss_lane4 VSS 0.5
xlane4 iph[4] ibias_route4 comp_clk_4 en[4] code5_4 code4_4 code3_4 code2_4 code1_4 code0_4 done[4] cmp_4 dout[4] doutb[4] vdd_lane4 vss_lane4 dhow_lane
xlogic4 di_clk0 di_rst_n0 en[4] cmp_4 code5_4 code4_4 code3_4 code2_4 code1_4 code0_4 done[4] comp_clk_4
+ ev_clk_4 ev_rst_n_4 ev_en_4 ev_cmp_4 ev_code5_4 ev_code4_4 ev_code3_4 ev_code2_4 ev_code1_4 ev_code0_4 ev_done_4 ev_comp_clk_4 vdd_lane4 vss_lane4 logic_pins
rw_ibias5 ibias_lane[5] ibias_route5 105.6
cw_ibias5 ibias_route5 VSS 108f
rstrap_vdd5 VDD vdd_lane5 0.5
rstrap_vss5 vss_lane5 VSS 0.5
xlane5 iph[5] ibias_route5 comp_clk_5 en[5] code5_5 code4_5 code3_5 code2_5 code1_5 code0_5 done[5] cmp_5 dout[5] doutb[5] vdd_lane5 vss_lane5 dhow_lane
xlogic5 di_clk0 di_rst_n0 en[5] cmp_5 code5_5 code4_5 code3_5 code2_5 code1_5 code0_5 done[5] comp_clk_5
+ ev_clk_5 ev_rst_n_5 ev_en_5 ev_cmp_5 ev_code5_5 ev_code4_5 ev_code3_5 ev_code2_5 ev_code1_5 ev_code0_5 ev_done_5 ev_comp_clk_5 vdd_lane5 vss_lane5 logic_pins
rw_ibias6 ibias_lane[6] ibias_route6 123.2
cw_ibias6 ibias_route6 VSS 126f
rstrap_vdd6 VDD vdd_lane6 0.5
rstrap_vss6 vss_lane6 VSS 0.5
xlane6 iph[6] ibias_route6 comp_clk_6 en[6] code5_6 code4_6 code3_6 code2_6 code1_6 code0_6 done[6] cmp_6 dout[6] doutb[6] vdd_lane6 vss_lane6 dhow_lane
xlogic6 di_clk0 di_rst_n0 en[6] cmp_6 code5_6 code4_6 code3_6 code2_6 code1_6 code0_6 done[6] comp_clk_6
+ ev_clk_6 ev_rst_n_6 ev_en_6 ev_cmp_6 ev_code5_6 ev_code4_6 ev_code3_6 ev_code2_6 ev_code1_6 ev_code0_6 ev_done_6 ev_comp_clk_6 vdd_lane6 vss_lane6 logic_pins
rw_ibias7 ibias_lane[7] ibias_route7 140.8
cw_ibias7 ibias_route7 VSS 144f
rstrap_vdd7 VDD vdd_lane7 0.5
rstrap_vss7 vss_lane7 VSS 0.5
xlane7 iph[7] ibias_route7 comp_clk_7 en[7] code5_7 code4_7 code3_7 code2_7 code1_7 code0_7 done[7] cmp_7 dout[7] doutb[7] vdd_lane7 vss_lane7 dhow_lane
xlogic7 di_clk0 di_rst_n0 en[7] cmp_7 code5_7 code4_7 code3_7 code2_7 code1_7 code0_7 done[7] comp_clk_7
+ ev_clk_7 ev_rst_n_7 ev_en_7 ev_cmp_7 ev_code5_7 ev_code4_7 ev_code3_7 ev_code2_7 ev_code1_7 ev_code0_7 ev_done_7 ev_comp_clk_7 vdd_lane7 vss_lane7 logic_pins
rw_ibias8 ibias_lane[8] ibias_route8 158.4
cw_ibias8 ibias_route8 VSS 162f
rstrap_vdd8 VDD vdd_lane8 0.5
rstrap_vss8 vss_lane8 VSS 0.5
xlane8 iph[8] ibias_route8 comp_clk_8 en[8] code5_8 code4_8 code3_8 code2_8 code1_8 code0_8 done[8] cmp_8 dout[8] doutb[8] vdd_lane8 vss_lane8 dhow_lane
xlogic8 di_clk1 di_rst_n1 en[8] cmp_8 code5_8 code4_8 code3_8 code2_8 code1_8 code0_8 done[8] comp_clk_8
+ ev_clk_8 ev_rst_n_8 ev_en_8 ev_cmp_8 ev_code5_8 ev_code4_8 ev_code3_8 ev_code2_8 ev_code1_8 ev_code0_8 ev_done_8 ev_comp_clk_8 vdd_lane8 vss_lane8 logic_pins
rw_ibias9 ibias_lane[9] ibias_route9 176.0
cw_ibias9 ibias_route9 VSS 180f
rstrap_vdd9 VDD vdd_lane9 0.5
rstrap_vss9 vss_lane9 VSS 0.5
xlane9 iph[9] ibias_route9 comp_clk_9 en[9] code5_9 code4_9 code3_9 code2_9 code1_9 code0_9 done[9] cmp_9 dout[9] doutb[9] vdd_lane9 vss_lane9 dhow_lane
xlogic9 di_clk1 di_rst_n1 en[9] cmp_9 code5_9 code4_9 code3_9 code2_9 code1_9 code0_9 done[9] comp_clk_9
+ ev_clk_9 ev_rst_n_9 ev_en_9 ev_cmp_9 ev_code5_9 ev_code4_9 ev_code3_9 ev_code2_9 ev_code1_9 ev_code0_9 ev_done_9 ev_comp_clk_9 vdd_lane9 vss_lane9 logic_pins
rw_ibias10 ibias_lane[10] ibias_route10 193.6
cw_ibias10 ibias_route10 VSS 198f
rstrap_vdd10 VDD vdd_lane10 0.5
rstrap_vss10 vss_lane10 VSS 0.5
xlane10 iph[10] ibias_route10 comp_clk_10 en[10] code5_10 code4_10 code3_10 code2_10 code1_10 code0_10 done[10] cmp_10 dout[10] doutb[10] vdd_lane10 vss_lane10 dhow_lane
xlogic10 di_clk1 di_rst_n1 en[10] cmp_10 code5_10 code4_10 code3_10 code2_10 code1_10 code0_10 done[10] comp_clk_10
+ ev_clk_10 ev_rst_n_10 ev_en_10 ev_cmp_10 ev_code5_10 ev_code4_10 ev_code3_10 ev_code2_10 ev_code1_10 ev_code0_10 ev_done_10 ev_comp_clk_10 vdd_lane10 vss_lane10 logic_pins
rw_ibias11 ibias_lane[11] ibias_route11 211.2
cw_ibias11 ibias_route11 VSS 216f
rstrap_vdd11 VDD vdd_lane11 0.5
rstrap_vss11 vss_lane11 VSS 0.5
xlane11 iph[11] ibias_route11 comp_clk_11 en[11] code5_11 code4_11 code3_11 code2_11 code1_11 code0_11 done[11] cmp_11 dout[11] doutb[11] vdd_lane11 vss_lane11 dhow_lane
xlogic11 di_clk1 di_rst_n1 en[11] cmp_11 code5_11 code4_11 code3_11 code2_11 code1_11 code0_11 done[11] comp_clk_11
+ ev_clk_11 ev_rst_n_11 ev_en_11 ev_cmp_11 ev_code5_11 ev_code4_11 ev_code3_11 ev_code2_11 ev_code1_11 ev_code0_11 ev_done_11 ev_comp_clk_11 vdd_lane11 vss_lane11 logic_pins
rw_ibias12 ibias_lane[12] ibias_route12 228.8
cw_ibias12 ibias_route12 VSS 234f
rstrap_vdd12 VDD vdd_lane12 0.5
rstrap_vss12 vss_lane12 VSS 0.5
xlane12 iph[12] ibias_route12 comp_clk_12 en[12] code5_12 code4_12 code3_12 code2_12 code1_12 code0_12 done[12] cmp_12 dout[12] doutb[12] vdd_lane12 vss_lane12 dhow_lane
xlogic12 di_clk1 di_rst_n1 en[12] cmp_12 code5_12 code4_12 code3_12 code2_12 code1_12 code0_12 done[12] comp_clk_12
+ ev_clk_12 ev_rst_n_12 ev_en_12 ev_cmp_12 ev_code5_12 ev_code4_12 ev_code3_12 ev_code2_12 ev_code1_12 ev_code0_12 ev_done_12 ev_comp_clk_12 vdd_lane12 vss_lane12 logic_pins
rw_ibias13 ibias_lane[13] ibias_route13 246.4
cw_ibias13 ibias_route13 VSS 252f
rstrap_vdd13 VDD vdd_lane13 0.5
rstrap_vss13 vss_lane13 VSS 0.5
xlane13 iph[13] ibias_route13 comp_clk_13 en[13] code5_13 code4_13 code3_13 code2_13 code1_13 code0_13 done[13] cmp_13 dout[13] doutb[13] vdd_lane13 vss_lane13 dhow_lane
xlogic13 di_clk1 di_rst_n1 en[13] cmp_13 code5_13 code4_13 code3_13 code2_13 code1_13 code0_13 done[13] comp_clk_13
+ ev_clk_13 ev_rst_n_13 ev_en_13 ev_cmp_13 ev_code5_13 ev_code4_13 ev_code3_13 ev_code2_13 ev_code1_13 ev_code0_13 ev_done_13 ev_comp_clk_13 vdd_lane13 vss_lane13 logic_pins
rw_ibias14 ibias_lane[14] ibias_route14 264.0
cw_ibias14 ibias_route14 VSS 270f
rstrap_vdd14 VDD vdd_lane14 0.5
rstrap_vss14 vss_lane14 VSS 0.5
xlane14 iph[14] ibias_route14 comp_clk_14 en[14] code5_14 code4_14 code3_14 code2_14 code1_14 code0_14 done[14] cmp_14 dout[14] doutb[14] vdd_lane14 vss_lane14 dhow_lane
xlogic14 di_clk1 di_rst_n1 en[14] cmp_14 code5_14 code4_14 code3_14 code2_14 code1_14 code0_14 done[14] comp_clk_14
+ ev_clk_14 ev_rst_n_14 ev_en_14 ev_cmp_14 ev_code5_14 ev_code4_14 ev_code3_14 ev_code2_14 ev_code1_14 ev_code0_14 ev_done_14 ev_comp_clk_14 vdd_lane14 vss_lane14 logic_pins
rw_ibias15 ibias_lane[15] ibias_route15 281.6
cw_ibias15 ibias_route15 VSS 288f
rstrap_vdd15 VDD vdd_lane15 0.5
rstrap_vss15 vss_lane15 VSS 0.5
xlane15 iph[15] ibias_route15 comp_clk_15 en[15] code5_15 code4_15 code3_15 code2_15 code1_15 code0_15 done[15] cmp_15 dout[15] doutb[15] vdd_lane15 vss_lane15 dhow_lane
xlogic15 di_clk1 di_rst_n1 en[15] cmp_15 code5_15 code4_15 code3_15 code2_15 code1_15 code0_15 done[15] comp_clk_15
+ ev_clk_15 ev_rst_n_15 ev_en_15 ev_cmp_15 ev_code5_15 ev_code4_15 ev_code3_15 ev_code2_15 ev_code1_15 ev_code0_15 ev_done_15 ev_comp_clk_15 vdd_lane15 vss_lane15 logic_pins
rw_ibias16 ibias_lane[16] ibias_route16 299.2
cw_ibias16 ibias_route16 VSS 306f
rstrap_vdd16 VDD vdd_lane16 0.5
rstrap_vss16 vss_lane16 VSS 0.5
xlane16 iph[16] ibias_route16 comp_clk_16 en[16] code5_16 code4_16 code3_16 code2_16 code1_16 code0_16 done[16] cmp_16 dout[16] doutb[16] vdd_lane16 vss_lane16 dhow_lane
xlogic16 di_clk2 di_rst_n2 en[16] cmp_16 code5_16 code4_16 code3_16 code2_16 code1_16 code0_16 done[16] comp_clk_16
+ ev_clk_16 ev_rst_n_16 ev_en_16 ev_cmp_16 ev_code5_16 ev_code4_16 ev_code3_16 ev_code2_16 ev_code1_16 ev_code0_16 ev_done_16 ev_comp_clk_16 vdd_lane16 vss_lane16 logic_pins
rw_ibias17 ibias_lane[17] ibias_route17 316.8
cw_ibias17 ibias_route17 VSS 324f
rstrap_vdd17 VDD vdd_lane17 0.5
rstrap_vss17 vss_lane17 VSS 0.5
xlane17 iph[17] ibias_route17 comp_clk_17 en[17] code5_17 code4_17 code3_17 code2_17 code1_17 code0_17 done[17] cmp_17 dout[17] doutb[17] vdd_lane17 vss_lane17 dhow_lane
xlogic17 di_clk2 di_rst_n2 en[17] cmp_17 code5_17 code4_17 code3_17 code2_17 code1_17 code0_17 done[17] comp_clk_17
+ ev_clk_17 ev_rst_n_17 ev_en_17 ev_cmp_17 ev_code5_17 ev_code4_17 ev_code3_17 ev_code2_17 ev_code1_17 ev_code0_17 ev_done_17 ev_comp_clk_17 vdd_lane17 vss_lane17 logic_pins
rw_ibias18 ibias_lane[18] ibias_route18 334.4
cw_ibias18 ibias_route18 VSS 342f
rstrap_vdd18 VDD vdd_lane18 0.5
rstrap_vss18 vss_lane18 VSS 0.5
xlane18 iph[18] ibias_route18 comp_clk_18 en[18] code5_18 code4_18 code3_18 code2_18 code1_18 code0_18 done[18] cmp_18 dout[18] doutb[18] vdd_lane18 vss_lane18 dhow_lane
xlogic18 di_clk2 di_rst_n2 en[18] cmp_18 code5_18 code4_18 code3_18 code2_18 code1_18 code0_18 done[18] comp_clk_18
+ ev_clk_18 ev_rst_n_18 ev_en_18 ev_cmp_18 ev_code5_18 ev_code4_18 ev_code3_18 ev_code2_18 ev_code1_18 ev_code0_18 ev_done_18 ev_comp_clk_18 vdd_lane18 vss_lane18 logic_pins
rw_ibias19 ibias_lane[19] ibias_route19 352.0
cw_ibias19 ibias_route19 VSS 360f
rstrap_vdd19 VDD vdd_lane19 0.5
rstrap_vss19 vss_lane19 VSS 0.5
xlane19 iph[19] ibias_route19 comp_clk_19 en[19] code5_19 code4_19 code3_19 code2_19 code1_19 code0_19 done[19] cmp_19 dout[19] doutb[19] vdd_lane19 vss_lane19 dhow_lane
xlogic19 di_clk2 di_rst_n2 en[19] cmp_19 code5_19 code4_19 code3_19 code2_19 code1_19 code0_19 done[19] comp_clk_19
+ ev_clk_19 ev_rst_n_19 ev_en_19 ev_cmp_19 ev_code5_19 ev_code4_19 ev_code3_19 ev_code2_19 ev_code1_19 ev_code0_19 ev_done_19 ev_comp_clk_19 vdd_lane19 vss_lane19 logic_pins
rw_ibias20 ibias_lane[20] ibias_route20 369.6
cw_ibias20 ibias_route20 VSS 378f
rstrap_vdd20 VDD vdd_lane20 0.5
rstrap_vss20 vss_lane20 VSS 0.5
xlane20 iph[20] ibias_route20 comp_clk_20 en[20] code5_20 code4_20 code3_20 code2_20 code1_20 code0_20 done[20] cmp_20 dout[20] doutb[20] vdd_lane20 vss_lane20 dhow_lane
xlogic20 di_clk2 di_rst_n2 en[20] cmp_20 code5_20 code4_20 code3_20 code2_20 code1_20 code0_20 done[20] comp_clk_20
+ ev_clk_20 ev_rst_n_20 ev_en_20 ev_cmp_20 ev_code5_20 ev_code4_20 ev_code3_20 ev_code2_20 ev_code1_20 ev_code0_20 ev_done_20 ev_comp_clk_20 vdd_lane20 vss_lane20 logic_pins
rw_ibias21 ibias_lane[21] ibias_route21 387.2
cw_ibias21 ibias_route21 VSS 396f
rstrap_vdd21 VDD vdd_lane21 0.5
rstrap_vss21 vss_lane21 VSS 0.5
xlane21 iph[21] ibias_route21 comp_clk_21 en[21] code5_21 code4_21 code3_21 code2_21 code1_21 code0_21 done[21] cmp_21 dout[21] doutb[21] vdd_lane21 vss_lane21 dhow_lane
xlogic21 di_clk2 di_rst_n2 en[21] cmp_21 code5_21 code4_21 code3_21 code2_21 code1_21 code0_21 done[21] comp_clk_21
+ ev_clk_21 ev_rst_n_21 ev_en_21 ev_cmp_21 ev_code5_21 ev_code4_21 ev_code3_21 ev_code2_21 ev_code1_21 ev_code0_21 ev_done_21 ev_comp_clk_21 vdd_lane21 vss_lane21 logic_pins
rw_ibias22 ibias_lane[22] ibias_route22 404.8
cw_ibias22 ibias_route22 VSS 414f
rstrap_vdd22 VDD vdd_lane22 0.5
rstrap_vss22 vss_lane22 VSS 0.5
xlane22 iph[22] ibias_route22 comp_clk_22 en[22] code5_22 code4_22 code3_22 code2_22 code1_22 code0_22 done[22] cmp_22 dout[22] doutb[22] vdd_lane22 vss_lane22 dhow_lane
xlogic22 di_clk2 di_rst_n2 en[22] cmp_22 code5_22 code4_22 code3_22 code2_22 code1_22 code0_22 done[22] comp_clk_22
+ ev_clk_22 ev_rst_n_22 ev_en_22 ev_cmp_22 ev_code5_22 ev_code4_22 ev_code3_22 ev_code2_22 ev_code1_22 ev_code0_22 ev_done_22 ev_comp_clk_22 vdd_lane22 vss_lane22 logic_pins
rw_ibias23 ibias_lane[23] ibias_route23 422.4
cw_ibias23 ibias_route23 VSS 432f
rstrap_vdd23 VDD vdd_lane23 0.5
rstrap_vss23 vss_lane23 VSS 0.5
xlane23 iph[23] ibias_route23 comp_clk_23 en[23] code5_23 code4_23 code3_23 code2_23 code1_23 code0_23 done[23] cmp_23 dout[23] doutb[23] vdd_lane23 vss_lane23 dhow_lane
xlogic23 di_clk2 di_rst_n2 en[23] cmp_23 code5_23 code4_23 code3_23 code2_23 code1_23 code0_23 done[23] comp_clk_23
+ ev_clk_23 ev_rst_n_23 ev_en_23 ev_cmp_23 ev_code5_23 ev_code4_23 ev_code3_23 ev_code2_23 ev_code1_23 ev_code0_23 ev_done_23 ev_comp_clk_23 vdd_lane23 vss_lane23 logic_pins
rw_ibias24 ibias_lane[24] ibias_route24 440.0
cw_ibias24 ibias_route24 VSS 450f
rstrap_vdd24 VDD vdd_lane24 0.5
rstrap_vss24 vss_lane24 VSS 0.5
xlane24 iph[24] ibias_route24 comp_clk_24 en[24] code5_24 code4_24 code3_24 code2_24 code1_24 code0_24 done[24] cmp_24 dout[24] doutb[24] vdd_lane24 vss_lane24 dhow_lane
xlogic24 di_clk3 di_rst_n3 en[24] cmp_24 code5_24 code4_24 code3_24 code2_24 code1_24 code0_24 done[24] comp_clk_24
+ ev_clk_24 ev_rst_n_24 ev_en_24 ev_cmp_24 ev_code5_24 ev_code4_24 ev_code3_24 ev_code2_24 ev_code1_24 ev_code0_24 ev_done_24 ev_comp_clk_24 vdd_lane24 vss_lane24 logic_pins
rw_ibias25 ibias_lane[25] ibias_route25 457.6
cw_ibias25 ibias_route25 VSS 468f
rstrap_vdd25 VDD vdd_lane25 0.5
rstrap_vss25 vss_lane25 VSS 0.5
xlane25 iph[25] ibias_route25 comp_clk_25 en[25] code5_25 code4_25 code3_25 code2_25 code1_25 code0_25 done[25] cmp_25 dout[25] doutb[25] vdd_lane25 vss_lane25 dhow_lane
xlogic25 di_clk3 di_rst_n3 en[25] cmp_25 code5_25 code4_25 code3_25 code2_25 code1_25 code0_25 done[25] comp_clk_25
+ ev_clk_25 ev_rst_n_25 ev_en_25 ev_cmp_25 ev_code5_25 ev_code4_25 ev_code3_25 ev_code2_25 ev_code1_25 ev_code0_25 ev_done_25 ev_comp_clk_25 vdd_lane25 vss_lane25 logic_pins
rw_ibias26 ibias_lane[26] ibias_route26 475.2
cw_ibias26 ibias_route26 VSS 486f
rstrap_vdd26 VDD vdd_lane26 0.5
rstrap_vss26 vss_lane26 VSS 0.5
xlane26 iph[26] ibias_route26 comp_clk_26 en[26] code5_26 code4_26 code3_26 code2_26 code1_26 code0_26 done[26] cmp_26 dout[26] doutb[26] vdd_lane26 vss_lane26 dhow_lane
xlogic26 di_clk3 di_rst_n3 en[26] cmp_26 code5_26 code4_26 code3_26 code2_26 code1_26 code0_26 done[26] comp_clk_26
+ ev_clk_26 ev_rst_n_26 ev_en_26 ev_cmp_26 ev_code5_26 ev_code4_26 ev_code3_26 ev_code2_26 ev_code1_26 ev_code0_26 ev_done_26 ev_comp_clk_26 vdd_lane26 vss_lane26 logic_pins
rw_ibias27 ibias_lane[27] ibias_route27 492.8
cw_ibias27 ibias_route27 VSS 504f
rstrap_vdd27 VDD vdd_lane27 0.5
rstrap_vss27 vss_lane27 VSS 0.5
xlane27 iph[27] ibias_route27 comp_clk_27 en[27] code5_27 code4_27 code3_27 code2_27 code1_27 code0_27 done[27] cmp_27 dout[27] doutb[27] vdd_lane27 vss_lane27 dhow_lane
xlogic27 di_clk3 di_rst_n3 en[27] cmp_27 code5_27 code4_27 code3_27 code2_27 code1_27 code0_27 done[27] comp_clk_27
+ ev_clk_27 ev_rst_n_27 ev_en_27 ev_cmp_27 ev_code5_27 ev_code4_27 ev_code3_27 ev_code2_27 ev_code1_27 ev_code0_27 ev_done_27 ev_comp_clk_27 vdd_lane27 vss_lane27 logic_pins
rw_ibias28 ibias_lane[28] ibias_route28 510.4
cw_ibias28 ibias_route28 VSS 522f
rstrap_vdd28 VDD vdd_lane28 0.5
rstrap_vss28 vss_lane28 VSS 0.5
xlane28 iph[28] ibias_route28 comp_clk_28 en[28] code5_28 code4_28 code3_28 code2_28 code1_28 code0_28 done[28] cmp_28 dout[28] doutb[28] vdd_lane28 vss_lane28 dhow_lane
xlogic28 di_clk3 di_rst_n3 en[28] cmp_28 code5_28 code4_28 code3_28 code2_28 code1_28 code0_28 done[28] comp_clk_28
+ ev_clk_28 ev_rst_n_28 ev_en_28 ev_cmp_28 ev_code5_28 ev_code4_28 ev_code3_28 ev_code2_28 ev_code1_28 ev_code0_28 ev_done_28 ev_comp_clk_28 vdd_lane28 vss_lane28 logic_pins
rw_ibias29 ibias_lane[29] ibias_route29 528.0
cw_ibias29 ibias_route29 VSS 540f
rstrap_vdd29 VDD vdd_lane29 0.5
rstrap_vss29 vss_lane29 VSS 0.5
xlane29 iph[29] ibias_route29 comp_clk_29 en[29] code5_29 code4_29 code3_29 code2_29 code1_29 code0_29 done[29] cmp_29 dout[29] doutb[29] vdd_lane29 vss_lane29 dhow_lane
xlogic29 di_clk3 di_rst_n3 en[29] cmp_29 code5_29 code4_29 code3_29 code2_29 code1_29 code0_29 done[29] comp_clk_29
+ ev_clk_29 ev_rst_n_29 ev_en_29 ev_cmp_29 ev_code5_29 ev_code4_29 ev_code3_29 ev_code2_29 ev_code1_29 ev_code0_29 ev_done_29 ev_comp_clk_29 vdd_lane29 vss_lane29 logic_pins
rw_ibias30 ibias_lane[30] ibias_route30 545.6
cw_ibias30 ibias_route30 VSS 558f
rstrap_vdd30 VDD vdd_lane30 0.5
rstrap_vss30 vss_lane30 VSS 0.5
xlane30 iph[30] ibias_route30 comp_clk_30 en[30] code5_30 code4_30 code3_30 code2_30 code1_30 code0_30 done[30] cmp_30 dout[30] doutb[30] vdd_lane30 vss_lane30 dhow_lane
xlogic30 di_clk3 di_rst_n3 en[30] cmp_30 code5_30 code4_30 code3_30 code2_30 code1_30 code0_30 done[30] comp_clk_30
+ ev_clk_30 ev_rst_n_30 ev_en_30 ev_cmp_30 ev_code5_30 ev_code4_30 ev_code3_30 ev_code2_30 ev_code1_30 ev_code0_30 ev_done_30 ev_comp_clk_30 vdd_lane30 vss_lane30 logic_pins
rw_ibias31 ibias_lane[31] ibias_route31 563.2
cw_ibias31 ibias_route31 VSS 576f
rstrap_vdd31 VDD vdd_lane31 0.5
rstrap_vss31 vss_lane31 VSS 0.5
xlane31 iph[31] ibias_route31 comp_clk_31 en[31] code5_31 code4_31 code3_31 code2_31 code1_31 code0_31 done[31] cmp_31 dout[31] doutb[31] vdd_lane31 vss_lane31 dhow_lane
xlogic31 di_clk3 di_rst_n3 en[31] cmp_31 code5_31 code4_31 code3_31 code2_31 code1_31 code0_31 done[31] comp_clk_31
+ ev_clk_31 ev_rst_n_31 ev_en_31 ev_cmp_31 ev_code5_31 ev_code4_31 ev_code3_31 ev_code2_31 ev_code1_31 ev_code0_31 ev_done_31 ev_comp_clk_31 vdd_lane31 vss_lane31 logic_pins

* the 32 searches in one co-simulation, vectors MSB first: lane 31 first, and each lane's code
* from bit 5 down
acosim_searches [ ev_clk_31 ev_clk_30 ev_clk_29 ev_clk_28 ev_clk_27 ev_clk_26 ev_clk_25 ev_clk_24
+ ev_clk_23 ev_clk_22 ev_clk_21 ev_clk_20 ev_clk_19 ev_clk_18 ev_clk_17 ev_clk_16 ev_clk_15
+ ev_clk_14 ev_clk_13 ev_clk_12 ev_clk_11 ev_clk_10 ev_clk_9 ev_clk_8 ev_clk_7 ev_clk_6 ev_clk_5
+ ev_clk_4 ev_clk_3 ev_clk_2 ev_clk_1 ev_clk_0 ev_rst_n_31 ev_rst_n_30 ev_rst_n_29 ev_rst_n_28
+ ev_rst_n_27 ev_rst_n_26 ev_rst_n_25 ev_rst_n_24 ev_rst_n_23 ev_rst_n_22 ev_rst_n_21 ev_rst_n_20
+ ev_rst_n_19 ev_rst_n_18 ev_rst_n_17 ev_rst_n_16 ev_rst_n_15 ev_rst_n_14 ev_rst_n_13 ev_rst_n_12
+ ev_rst_n_11 ev_rst_n_10 ev_rst_n_9 ev_rst_n_8 ev_rst_n_7 ev_rst_n_6 ev_rst_n_5 ev_rst_n_4
+ ev_rst_n_3 ev_rst_n_2 ev_rst_n_1 ev_rst_n_0 ev_en_31 ev_en_30 ev_en_29 ev_en_28 ev_en_27 ev_en_26
+ ev_en_25 ev_en_24 ev_en_23 ev_en_22 ev_en_21 ev_en_20 ev_en_19 ev_en_18 ev_en_17 ev_en_16 ev_en_15
+ ev_en_14 ev_en_13 ev_en_12 ev_en_11 ev_en_10 ev_en_9 ev_en_8 ev_en_7 ev_en_6 ev_en_5 ev_en_4
+ ev_en_3 ev_en_2 ev_en_1 ev_en_0 ev_cmp_31 ev_cmp_30 ev_cmp_29 ev_cmp_28 ev_cmp_27 ev_cmp_26
+ ev_cmp_25 ev_cmp_24 ev_cmp_23 ev_cmp_22 ev_cmp_21 ev_cmp_20 ev_cmp_19 ev_cmp_18 ev_cmp_17
+ ev_cmp_16 ev_cmp_15 ev_cmp_14 ev_cmp_13 ev_cmp_12 ev_cmp_11 ev_cmp_10 ev_cmp_9 ev_cmp_8 ev_cmp_7
+ ev_cmp_6 ev_cmp_5 ev_cmp_4 ev_cmp_3 ev_cmp_2 ev_cmp_1 ev_cmp_0 ]
+ [ ev_code5_31 ev_code4_31 ev_code3_31 ev_code2_31 ev_code1_31 ev_code0_31 ev_code5_30 ev_code4_30
+ ev_code3_30 ev_code2_30 ev_code1_30 ev_code0_30 ev_code5_29 ev_code4_29 ev_code3_29 ev_code2_29
+ ev_code1_29 ev_code0_29 ev_code5_28 ev_code4_28 ev_code3_28 ev_code2_28 ev_code1_28 ev_code0_28
+ ev_code5_27 ev_code4_27 ev_code3_27 ev_code2_27 ev_code1_27 ev_code0_27 ev_code5_26 ev_code4_26
+ ev_code3_26 ev_code2_26 ev_code1_26 ev_code0_26 ev_code5_25 ev_code4_25 ev_code3_25 ev_code2_25
+ ev_code1_25 ev_code0_25 ev_code5_24 ev_code4_24 ev_code3_24 ev_code2_24 ev_code1_24 ev_code0_24
+ ev_code5_23 ev_code4_23 ev_code3_23 ev_code2_23 ev_code1_23 ev_code0_23 ev_code5_22 ev_code4_22
+ ev_code3_22 ev_code2_22 ev_code1_22 ev_code0_22 ev_code5_21 ev_code4_21 ev_code3_21 ev_code2_21
+ ev_code1_21 ev_code0_21 ev_code5_20 ev_code4_20 ev_code3_20 ev_code2_20 ev_code1_20 ev_code0_20
+ ev_code5_19 ev_code4_19 ev_code3_19 ev_code2_19 ev_code1_19 ev_code0_19 ev_code5_18 ev_code4_18
+ ev_code3_18 ev_code2_18 ev_code1_18 ev_code0_18 ev_code5_17 ev_code4_17 ev_code3_17 ev_code2_17
+ ev_code1_17 ev_code0_17 ev_code5_16 ev_code4_16 ev_code3_16 ev_code2_16 ev_code1_16 ev_code0_16
+ ev_code5_15 ev_code4_15 ev_code3_15 ev_code2_15 ev_code1_15 ev_code0_15 ev_code5_14 ev_code4_14
+ ev_code3_14 ev_code2_14 ev_code1_14 ev_code0_14 ev_code5_13 ev_code4_13 ev_code3_13 ev_code2_13
+ ev_code1_13 ev_code0_13 ev_code5_12 ev_code4_12 ev_code3_12 ev_code2_12 ev_code1_12 ev_code0_12
+ ev_code5_11 ev_code4_11 ev_code3_11 ev_code2_11 ev_code1_11 ev_code0_11 ev_code5_10 ev_code4_10
+ ev_code3_10 ev_code2_10 ev_code1_10 ev_code0_10 ev_code5_9 ev_code4_9 ev_code3_9 ev_code2_9
+ ev_code1_9 ev_code0_9 ev_code5_8 ev_code4_8 ev_code3_8 ev_code2_8 ev_code1_8 ev_code0_8 ev_code5_7
+ ev_code4_7 ev_code3_7 ev_code2_7 ev_code1_7 ev_code0_7 ev_code5_6 ev_code4_6 ev_code3_6 ev_code2_6
+ ev_code1_6 ev_code0_6 ev_code5_5 ev_code4_5 ev_code3_5 ev_code2_5 ev_code1_5 ev_code0_5 ev_code5_4
+ ev_code4_4 ev_code3_4 ev_code2_4 ev_code1_4 ev_code0_4 ev_code5_3 ev_code4_3 ev_code3_3 ev_code2_3
+ ev_code1_3 ev_code0_3 ev_code5_2 ev_code4_2 ev_code3_2 ev_code2_2 ev_code1_2 ev_code0_2 ev_code5_1
+ ev_code4_1 ev_code3_1 ev_code2_1 ev_code1_1 ev_code0_1 ev_code5_0 ev_code4_0 ev_code3_0 ev_code2_0
+ ev_code1_0 ev_code0_0 ev_done_31 ev_done_30 ev_done_29 ev_done_28 ev_done_27 ev_done_26 ev_done_25
+ ev_done_24 ev_done_23 ev_done_22 ev_done_21 ev_done_20 ev_done_19 ev_done_18 ev_done_17 ev_done_16
+ ev_done_15 ev_done_14 ev_done_13 ev_done_12 ev_done_11 ev_done_10 ev_done_9 ev_done_8 ev_done_7
+ ev_done_6 ev_done_5 ev_done_4 ev_done_3 ev_done_2 ev_done_1 ev_done_0 ev_comp_clk_31
+ ev_comp_clk_30 ev_comp_clk_29 ev_comp_clk_28 ev_comp_clk_27 ev_comp_clk_26 ev_comp_clk_25
+ ev_comp_clk_24 ev_comp_clk_23 ev_comp_clk_22 ev_comp_clk_21 ev_comp_clk_20 ev_comp_clk_19
+ ev_comp_clk_18 ev_comp_clk_17 ev_comp_clk_16 ev_comp_clk_15 ev_comp_clk_14 ev_comp_clk_13
+ ev_comp_clk_12 ev_comp_clk_11 ev_comp_clk_10 ev_comp_clk_9 ev_comp_clk_8 ev_comp_clk_7
+ ev_comp_clk_6 ev_comp_clk_5 ev_comp_clk_4 ev_comp_clk_3 ev_comp_clk_2 ev_comp_clk_1 ev_comp_clk_0 ] search_array_vvp

* the same 300 ps as one lane's search (spice/logic.spice)
.model search_array_vvp d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/search_array.vvp"] delay=300p
.ends
