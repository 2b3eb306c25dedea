* Lanes 0 to 7 share one bond wire to each rail, the victim is lane 4 and its neighbours lanes 3
* and 5. The rails run one lane pitch between taps, a 40 um met5 strap 150 um long on the kit's
* res_generic_m5 as in benches/lane_tap.spice, with bias_array at the end, before lane 0. The other
* five lanes of the group draw their supply current as dc sources, and the 24 lanes on the other
* bond wires load bias_array with one diode each, the bank that a copy sees.
.param ilane = 2.04m
vpackage VPKG 0 {vdd}
lbond_vdd VPKG vdd_pad 1n
rbond_vdd vdd_pad vdd_rail_0 0.1
lbond_vss vss_pad 0 1n
rbond_vss vss_rail_0 vss_pad 0.1
vbench VBENCH 0 {vdd}

rvdd_rail_0 vdd_rail_0 vdd_rail_1 sky130_fd_pr__res_generic_m5 w=40 l=150
rvss_rail_0 vss_rail_0 vss_rail_1 sky130_fd_pr__res_generic_m5 w=40 l=150
rvdd_rail_1 vdd_rail_1 vdd_rail_2 sky130_fd_pr__res_generic_m5 w=40 l=150
rvss_rail_1 vss_rail_1 vss_rail_2 sky130_fd_pr__res_generic_m5 w=40 l=150
rvdd_rail_2 vdd_rail_2 vdd_rail_3 sky130_fd_pr__res_generic_m5 w=40 l=150
rvss_rail_2 vss_rail_2 vss_rail_3 sky130_fd_pr__res_generic_m5 w=40 l=150
rvdd_rail_3 vdd_rail_3 vdd_rail_4 sky130_fd_pr__res_generic_m5 w=40 l=150
rvss_rail_3 vss_rail_3 vss_rail_4 sky130_fd_pr__res_generic_m5 w=40 l=150
rvdd_rail_4 vdd_rail_4 vdd_rail_5 sky130_fd_pr__res_generic_m5 w=40 l=150
rvss_rail_4 vss_rail_4 vss_rail_5 sky130_fd_pr__res_generic_m5 w=40 l=150
rvdd_rail_5 vdd_rail_5 vdd_rail_6 sky130_fd_pr__res_generic_m5 w=40 l=150
rvss_rail_5 vss_rail_5 vss_rail_6 sky130_fd_pr__res_generic_m5 w=40 l=150
rvdd_rail_6 vdd_rail_6 vdd_rail_7 sky130_fd_pr__res_generic_m5 w=40 l=150
rvss_rail_6 vss_rail_6 vss_rail_7 sky130_fd_pr__res_generic_m5 w=40 l=150
rvdd_rail_7 vdd_rail_7 vdd_rail_8 sky130_fd_pr__res_generic_m5 w=40 l=150
rvss_rail_7 vss_rail_7 vss_rail_8 sky130_fd_pr__res_generic_m5 w=40 l=150

* rail taps: bias_array at tap 0, lane k at tap k + 1
ilane_0 vdd_rail_1 vss_rail_1 {ilane}
ilane_1 vdd_rail_2 vss_rail_2 {ilane}
ilane_2 vdd_rail_3 vss_rail_3 {ilane}
ilane_6 vdd_rail_7 vss_rail_7 {ilane}
ilane_7 vdd_rail_8 vss_rail_8 {ilane}

* 20 uA drawn out of the reference by a sink that falls off below 0.1 V as a transistor sink does
breference ibias 0 i=20u*tanh(v(ibias)/50m)
creference ibias 0 1p
* en of every lane, the west neighbour's from the bench that includes this slice
xenable VBENCH 0 0 VBENCH VBENCH en sky130_fd_sc_hd__buf_1
xbias_array ibias en en en en en en en en en en en en en en en en en en en en en en en en en en en en en_west en en en ibias_lane[31] ibias_lane[30] ibias_lane[29] ibias_lane[28] ibias_lane[27] ibias_lane[26] ibias_lane[25] ibias_lane[24] ibias_lane[23] ibias_lane[22] ibias_lane[21] ibias_lane[20] ibias_lane[19] ibias_lane[18] ibias_lane[17] ibias_lane[16] ibias_lane[15] ibias_lane[14] ibias_lane[13] ibias_lane[12] ibias_lane[11] ibias_lane[10] ibias_lane[9] ibias_lane[8] ibias_lane[7] ibias_lane[6] ibias_lane[5] ibias_lane[4] ibias_lane[3] ibias_lane[2] ibias_lane[1] ibias_lane[0] vdd_rail_0 vss_rail_0 bias_array

* the 29 other copies, each into one diode as wide as a lane's bank of 80 units (ten of 3.36 um
* in 8 fingers: under hsa a wider device of L = 16 has no model bin)
xbank_0 ibias_lane[0] ibias_lane[0] vss_rail_1 vss_rail_1 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank_1 ibias_lane[1] ibias_lane[1] vss_rail_2 vss_rail_2 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank_2 ibias_lane[2] ibias_lane[2] vss_rail_3 vss_rail_3 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank_6 ibias_lane[6] ibias_lane[6] vss_rail_7 vss_rail_7 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank_7 ibias_lane[7] ibias_lane[7] vss_rail_8 vss_rail_8 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank_8 ibias_lane[8] ibias_lane[8] 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank_9 ibias_lane[9] ibias_lane[9] 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank_10 ibias_lane[10] ibias_lane[10] 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank_11 ibias_lane[11] ibias_lane[11] 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank_12 ibias_lane[12] ibias_lane[12] 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank_13 ibias_lane[13] ibias_lane[13] 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank_14 ibias_lane[14] ibias_lane[14] 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank_15 ibias_lane[15] ibias_lane[15] 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank_16 ibias_lane[16] ibias_lane[16] 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank_17 ibias_lane[17] ibias_lane[17] 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank_18 ibias_lane[18] ibias_lane[18] 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank_19 ibias_lane[19] ibias_lane[19] 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank_20 ibias_lane[20] ibias_lane[20] 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank_21 ibias_lane[21] ibias_lane[21] 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank_22 ibias_lane[22] ibias_lane[22] 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank_23 ibias_lane[23] ibias_lane[23] 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank_24 ibias_lane[24] ibias_lane[24] 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank_25 ibias_lane[25] ibias_lane[25] 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank_26 ibias_lane[26] ibias_lane[26] 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank_27 ibias_lane[27] ibias_lane[27] 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank_28 ibias_lane[28] ibias_lane[28] 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank_29 ibias_lane[29] ibias_lane[29] 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank_30 ibias_lane[30] ibias_lane[30] 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank_31 ibias_lane[31] ibias_lane[31] 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
