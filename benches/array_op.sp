whole array from the supply ramp through its first microsecond
.include spice/dhow_array.spice

* supply and reference ramp together in 0.1 us, 20 uA drawn out of ibias through 10 Mohm
vdd VDD 0 pwl(0 0 0.1u {vdd})
vbench VBENCH 0 {vdd}
ireference ibias 0 pwl(0 0 0.1u 20u)
rreference VDD ibias 10meg

* 20 MHz clock, reset released once the supply is valid, through kit cells
vclock clock_source 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
xclock clock_source 0 0 VBENCH VBENCH clk sky130_fd_sc_hd__buf_2
vreset reset_source 0 pwl(0 0 0.1u 0 0.1001u {vdd})
xreset reset_source 0 0 VBENCH VBENCH rst_n sky130_fd_sc_hd__buf_1

* Every lane sees a steady 1 uA, the low light level, so that only the searches and the supply
* ramp move: the whole array on transistors needs about 12 GB, and a light that toggles 31 lanes
* would take hours. Lane 31 is held powered down, the others run.
ilight0 0 iph[0] pwl(0 0 0.1u 1u)
cpd0 iph[0] 0 100f
xenable0 VBENCH 0 0 VBENCH VBENCH en[0] sky130_fd_sc_hd__buf_1
ilight1 0 iph[1] pwl(0 0 0.1u 1u)
cpd1 iph[1] 0 100f
xenable1 VBENCH 0 0 VBENCH VBENCH en[1] sky130_fd_sc_hd__buf_1
ilight2 0 iph[2] pwl(0 0 0.1u 1u)
cpd2 iph[2] 0 100f
xenable2 VBENCH 0 0 VBENCH VBENCH en[2] sky130_fd_sc_hd__buf_1
ilight3 0 iph[3] pwl(0 0 0.1u 1u)
cpd3 iph[3] 0 100f
xenable3 VBENCH 0 0 VBENCH VBENCH en[3] sky130_fd_sc_hd__buf_1
ilight4 0 iph[4] pwl(0 0 0.1u 1u)
cpd4 iph[4] 0 100f
xenable4 VBENCH 0 0 VBENCH VBENCH en[4] sky130_fd_sc_hd__buf_1
ilight5 0 iph[5] pwl(0 0 0.1u 1u)
cpd5 iph[5] 0 100f
xenable5 VBENCH 0 0 VBENCH VBENCH en[5] sky130_fd_sc_hd__buf_1
ilight6 0 iph[6] pwl(0 0 0.1u 1u)
cpd6 iph[6] 0 100f
xenable6 VBENCH 0 0 VBENCH VBENCH en[6] sky130_fd_sc_hd__buf_1
ilight7 0 iph[7] pwl(0 0 0.1u 1u)
cpd7 iph[7] 0 100f
xenable7 VBENCH 0 0 VBENCH VBENCH en[7] sky130_fd_sc_hd__buf_1
ilight8 0 iph[8] pwl(0 0 0.1u 1u)
cpd8 iph[8] 0 100f
xenable8 VBENCH 0 0 VBENCH VBENCH en[8] sky130_fd_sc_hd__buf_1
ilight9 0 iph[9] pwl(0 0 0.1u 1u)
cpd9 iph[9] 0 100f
xenable9 VBENCH 0 0 VBENCH VBENCH en[9] sky130_fd_sc_hd__buf_1
ilight10 0 iph[10] pwl(0 0 0.1u 1u)
cpd10 iph[10] 0 100f
xenable10 VBENCH 0 0 VBENCH VBENCH en[10] sky130_fd_sc_hd__buf_1
ilight11 0 iph[11] pwl(0 0 0.1u 1u)
cpd11 iph[11] 0 100f
xenable11 VBENCH 0 0 VBENCH VBENCH en[11] sky130_fd_sc_hd__buf_1
ilight12 0 iph[12] pwl(0 0 0.1u 1u)
cpd12 iph[12] 0 100f
xenable12 VBENCH 0 0 VBENCH VBENCH en[12] sky130_fd_sc_hd__buf_1
ilight13 0 iph[13] pwl(0 0 0.1u 1u)
cpd13 iph[13] 0 100f
xenable13 VBENCH 0 0 VBENCH VBENCH en[13] sky130_fd_sc_hd__buf_1
ilight14 0 iph[14] pwl(0 0 0.1u 1u)
cpd14 iph[14] 0 100f
xenable14 VBENCH 0 0 VBENCH VBENCH en[14] sky130_fd_sc_hd__buf_1
ilight15 0 iph[15] pwl(0 0 0.1u 1u)
cpd15 iph[15] 0 100f
xenable15 VBENCH 0 0 VBENCH VBENCH en[15] sky130_fd_sc_hd__buf_1
ilight16 0 iph[16] pwl(0 0 0.1u 1u)
cpd16 iph[16] 0 100f
xenable16 VBENCH 0 0 VBENCH VBENCH en[16] sky130_fd_sc_hd__buf_1
ilight17 0 iph[17] pwl(0 0 0.1u 1u)
cpd17 iph[17] 0 100f
xenable17 VBENCH 0 0 VBENCH VBENCH en[17] sky130_fd_sc_hd__buf_1
ilight18 0 iph[18] pwl(0 0 0.1u 1u)
cpd18 iph[18] 0 100f
xenable18 VBENCH 0 0 VBENCH VBENCH en[18] sky130_fd_sc_hd__buf_1
ilight19 0 iph[19] pwl(0 0 0.1u 1u)
cpd19 iph[19] 0 100f
xenable19 VBENCH 0 0 VBENCH VBENCH en[19] sky130_fd_sc_hd__buf_1
ilight20 0 iph[20] pwl(0 0 0.1u 1u)
cpd20 iph[20] 0 100f
xenable20 VBENCH 0 0 VBENCH VBENCH en[20] sky130_fd_sc_hd__buf_1
ilight21 0 iph[21] pwl(0 0 0.1u 1u)
cpd21 iph[21] 0 100f
xenable21 VBENCH 0 0 VBENCH VBENCH en[21] sky130_fd_sc_hd__buf_1
ilight22 0 iph[22] pwl(0 0 0.1u 1u)
cpd22 iph[22] 0 100f
xenable22 VBENCH 0 0 VBENCH VBENCH en[22] sky130_fd_sc_hd__buf_1
ilight23 0 iph[23] pwl(0 0 0.1u 1u)
cpd23 iph[23] 0 100f
xenable23 VBENCH 0 0 VBENCH VBENCH en[23] sky130_fd_sc_hd__buf_1
ilight24 0 iph[24] pwl(0 0 0.1u 1u)
cpd24 iph[24] 0 100f
xenable24 VBENCH 0 0 VBENCH VBENCH en[24] sky130_fd_sc_hd__buf_1
ilight25 0 iph[25] pwl(0 0 0.1u 1u)
cpd25 iph[25] 0 100f
xenable25 VBENCH 0 0 VBENCH VBENCH en[25] sky130_fd_sc_hd__buf_1
ilight26 0 iph[26] pwl(0 0 0.1u 1u)
cpd26 iph[26] 0 100f
xenable26 VBENCH 0 0 VBENCH VBENCH en[26] sky130_fd_sc_hd__buf_1
ilight27 0 iph[27] pwl(0 0 0.1u 1u)
cpd27 iph[27] 0 100f
xenable27 VBENCH 0 0 VBENCH VBENCH en[27] sky130_fd_sc_hd__buf_1
ilight28 0 iph[28] pwl(0 0 0.1u 1u)
cpd28 iph[28] 0 100f
xenable28 VBENCH 0 0 VBENCH VBENCH en[28] sky130_fd_sc_hd__buf_1
ilight29 0 iph[29] pwl(0 0 0.1u 1u)
cpd29 iph[29] 0 100f
xenable29 VBENCH 0 0 VBENCH VBENCH en[29] sky130_fd_sc_hd__buf_1
ilight30 0 iph[30] pwl(0 0 0.1u 1u)
cpd30 iph[30] 0 100f
xenable30 VBENCH 0 0 VBENCH VBENCH en[30] sky130_fd_sc_hd__buf_1
ilight31 0 iph[31] pwl(0 0 0.1u 1u)
cpd31 iph[31] 0 100f
xenable31 0 0 0 VBENCH VBENCH en[31] sky130_fd_sc_hd__buf_1

xarray ibias clk rst_n en[31] en[30] en[29] en[28] en[27] en[26] en[25] en[24] en[23] en[22] en[21]
+ en[20] en[19] en[18] en[17] en[16] en[15] en[14] en[13] en[12] en[11] en[10] en[9] en[8] en[7]
+ en[6] en[5] en[4] en[3] en[2] en[1] en[0] iph[31] iph[30] iph[29] iph[28] iph[27] iph[26] iph[25]
+ iph[24] iph[23] iph[22] iph[21] iph[20] iph[19] iph[18] iph[17] iph[16] iph[15] iph[14] iph[13]
+ iph[12] iph[11] iph[10] iph[9] iph[8] iph[7] iph[6] iph[5] iph[4] iph[3] iph[2] iph[1] iph[0]
+ dout[31] dout[30] dout[29] dout[28] dout[27] dout[26] dout[25] dout[24] dout[23] dout[22] dout[21]
+ dout[20] dout[19] dout[18] dout[17] dout[16] dout[15] dout[14] dout[13] dout[12] dout[11] dout[10]
+ dout[9] dout[8] dout[7] dout[6] dout[5] dout[4] dout[3] dout[2] dout[1] dout[0] doutb[31]
+ doutb[30] doutb[29] doutb[28] doutb[27] doutb[26] doutb[25] doutb[24] doutb[23] doutb[22]
+ doutb[21] doutb[20] doutb[19] doutb[18] doutb[17] doutb[16] doutb[15] doutb[14] doutb[13]
+ doutb[12] doutb[11] doutb[10] doutb[9] doutb[8] doutb[7] doutb[6] doutb[5] doutb[4] doutb[3]
+ doutb[2] doutb[1] doutb[0] done[31] done[30] done[29] done[28] done[27] done[26] done[25] done[24]
+ done[23] done[22] done[21] done[20] done[19] done[18] done[17] done[16] done[15] done[14] done[13]
+ done[12] done[11] done[10] done[9] done[8] done[7] done[6] done[5] done[4] done[3] done[2] done[1]
+ done[0] VDD 0 dhow_array

* next-stage loads
xload_p0 dout[0] 0 0 VBENCH VBENCH load_p0 sky130_fd_sc_hd__inv_1
xload_n0 doutb[0] 0 0 VBENCH VBENCH load_n0 sky130_fd_sc_hd__inv_1
xload_done0 done[0] 0 0 VBENCH VBENCH load_done0 sky130_fd_sc_hd__buf_1
xload_p1 dout[1] 0 0 VBENCH VBENCH load_p1 sky130_fd_sc_hd__inv_1
xload_n1 doutb[1] 0 0 VBENCH VBENCH load_n1 sky130_fd_sc_hd__inv_1
xload_done1 done[1] 0 0 VBENCH VBENCH load_done1 sky130_fd_sc_hd__buf_1
xload_p2 dout[2] 0 0 VBENCH VBENCH load_p2 sky130_fd_sc_hd__inv_1
xload_n2 doutb[2] 0 0 VBENCH VBENCH load_n2 sky130_fd_sc_hd__inv_1
xload_done2 done[2] 0 0 VBENCH VBENCH load_done2 sky130_fd_sc_hd__buf_1
xload_p3 dout[3] 0 0 VBENCH VBENCH load_p3 sky130_fd_sc_hd__inv_1
xload_n3 doutb[3] 0 0 VBENCH VBENCH load_n3 sky130_fd_sc_hd__inv_1
xload_done3 done[3] 0 0 VBENCH VBENCH load_done3 sky130_fd_sc_hd__buf_1
xload_p4 dout[4] 0 0 VBENCH VBENCH load_p4 sky130_fd_sc_hd__inv_1
xload_n4 doutb[4] 0 0 VBENCH VBENCH load_n4 sky130_fd_sc_hd__inv_1
xload_done4 done[4] 0 0 VBENCH VBENCH load_done4 sky130_fd_sc_hd__buf_1
xload_p5 dout[5] 0 0 VBENCH VBENCH load_p5 sky130_fd_sc_hd__inv_1
xload_n5 doutb[5] 0 0 VBENCH VBENCH load_n5 sky130_fd_sc_hd__inv_1
xload_done5 done[5] 0 0 VBENCH VBENCH load_done5 sky130_fd_sc_hd__buf_1
xload_p6 dout[6] 0 0 VBENCH VBENCH load_p6 sky130_fd_sc_hd__inv_1
xload_n6 doutb[6] 0 0 VBENCH VBENCH load_n6 sky130_fd_sc_hd__inv_1
xload_done6 done[6] 0 0 VBENCH VBENCH load_done6 sky130_fd_sc_hd__buf_1
xload_p7 dout[7] 0 0 VBENCH VBENCH load_p7 sky130_fd_sc_hd__inv_1
xload_n7 doutb[7] 0 0 VBENCH VBENCH load_n7 sky130_fd_sc_hd__inv_1
xload_done7 done[7] 0 0 VBENCH VBENCH load_done7 sky130_fd_sc_hd__buf_1
xload_p8 dout[8] 0 0 VBENCH VBENCH load_p8 sky130_fd_sc_hd__inv_1
xload_n8 doutb[8] 0 0 VBENCH VBENCH load_n8 sky130_fd_sc_hd__inv_1
xload_done8 done[8] 0 0 VBENCH VBENCH load_done8 sky130_fd_sc_hd__buf_1
xload_p9 dout[9] 0 0 VBENCH VBENCH load_p9 sky130_fd_sc_hd__inv_1
xload_n9 doutb[9] 0 0 VBENCH VBENCH load_n9 sky130_fd_sc_hd__inv_1
xload_done9 done[9] 0 0 VBENCH VBENCH load_done9 sky130_fd_sc_hd__buf_1
xload_p10 dout[10] 0 0 VBENCH VBENCH load_p10 sky130_fd_sc_hd__inv_1
xload_n10 doutb[10] 0 0 VBENCH VBENCH load_n10 sky130_fd_sc_hd__inv_1
xload_done10 done[10] 0 0 VBENCH VBENCH load_done10 sky130_fd_sc_hd__buf_1
xload_p11 dout[11] 0 0 VBENCH VBENCH load_p11 sky130_fd_sc_hd__inv_1
xload_n11 doutb[11] 0 0 VBENCH VBENCH load_n11 sky130_fd_sc_hd__inv_1
xload_done11 done[11] 0 0 VBENCH VBENCH load_done11 sky130_fd_sc_hd__buf_1
xload_p12 dout[12] 0 0 VBENCH VBENCH load_p12 sky130_fd_sc_hd__inv_1
xload_n12 doutb[12] 0 0 VBENCH VBENCH load_n12 sky130_fd_sc_hd__inv_1
xload_done12 done[12] 0 0 VBENCH VBENCH load_done12 sky130_fd_sc_hd__buf_1
xload_p13 dout[13] 0 0 VBENCH VBENCH load_p13 sky130_fd_sc_hd__inv_1
xload_n13 doutb[13] 0 0 VBENCH VBENCH load_n13 sky130_fd_sc_hd__inv_1
xload_done13 done[13] 0 0 VBENCH VBENCH load_done13 sky130_fd_sc_hd__buf_1
xload_p14 dout[14] 0 0 VBENCH VBENCH load_p14 sky130_fd_sc_hd__inv_1
xload_n14 doutb[14] 0 0 VBENCH VBENCH load_n14 sky130_fd_sc_hd__inv_1
xload_done14 done[14] 0 0 VBENCH VBENCH load_done14 sky130_fd_sc_hd__buf_1
xload_p15 dout[15] 0 0 VBENCH VBENCH load_p15 sky130_fd_sc_hd__inv_1
xload_n15 doutb[15] 0 0 VBENCH VBENCH load_n15 sky130_fd_sc_hd__inv_1
xload_done15 done[15] 0 0 VBENCH VBENCH load_done15 sky130_fd_sc_hd__buf_1
xload_p16 dout[16] 0 0 VBENCH VBENCH load_p16 sky130_fd_sc_hd__inv_1
xload_n16 doutb[16] 0 0 VBENCH VBENCH load_n16 sky130_fd_sc_hd__inv_1
xload_done16 done[16] 0 0 VBENCH VBENCH load_done16 sky130_fd_sc_hd__buf_1
xload_p17 dout[17] 0 0 VBENCH VBENCH load_p17 sky130_fd_sc_hd__inv_1
xload_n17 doutb[17] 0 0 VBENCH VBENCH load_n17 sky130_fd_sc_hd__inv_1
xload_done17 done[17] 0 0 VBENCH VBENCH load_done17 sky130_fd_sc_hd__buf_1
xload_p18 dout[18] 0 0 VBENCH VBENCH load_p18 sky130_fd_sc_hd__inv_1
xload_n18 doutb[18] 0 0 VBENCH VBENCH load_n18 sky130_fd_sc_hd__inv_1
xload_done18 done[18] 0 0 VBENCH VBENCH load_done18 sky130_fd_sc_hd__buf_1
xload_p19 dout[19] 0 0 VBENCH VBENCH load_p19 sky130_fd_sc_hd__inv_1
xload_n19 doutb[19] 0 0 VBENCH VBENCH load_n19 sky130_fd_sc_hd__inv_1
xload_done19 done[19] 0 0 VBENCH VBENCH load_done19 sky130_fd_sc_hd__buf_1
xload_p20 dout[20] 0 0 VBENCH VBENCH load_p20 sky130_fd_sc_hd__inv_1
xload_n20 doutb[20] 0 0 VBENCH VBENCH load_n20 sky130_fd_sc_hd__inv_1
xload_done20 done[20] 0 0 VBENCH VBENCH load_done20 sky130_fd_sc_hd__buf_1
xload_p21 dout[21] 0 0 VBENCH VBENCH load_p21 sky130_fd_sc_hd__inv_1
xload_n21 doutb[21] 0 0 VBENCH VBENCH load_n21 sky130_fd_sc_hd__inv_1
xload_done21 done[21] 0 0 VBENCH VBENCH load_done21 sky130_fd_sc_hd__buf_1
xload_p22 dout[22] 0 0 VBENCH VBENCH load_p22 sky130_fd_sc_hd__inv_1
xload_n22 doutb[22] 0 0 VBENCH VBENCH load_n22 sky130_fd_sc_hd__inv_1
xload_done22 done[22] 0 0 VBENCH VBENCH load_done22 sky130_fd_sc_hd__buf_1
xload_p23 dout[23] 0 0 VBENCH VBENCH load_p23 sky130_fd_sc_hd__inv_1
xload_n23 doutb[23] 0 0 VBENCH VBENCH load_n23 sky130_fd_sc_hd__inv_1
xload_done23 done[23] 0 0 VBENCH VBENCH load_done23 sky130_fd_sc_hd__buf_1
xload_p24 dout[24] 0 0 VBENCH VBENCH load_p24 sky130_fd_sc_hd__inv_1
xload_n24 doutb[24] 0 0 VBENCH VBENCH load_n24 sky130_fd_sc_hd__inv_1
xload_done24 done[24] 0 0 VBENCH VBENCH load_done24 sky130_fd_sc_hd__buf_1
xload_p25 dout[25] 0 0 VBENCH VBENCH load_p25 sky130_fd_sc_hd__inv_1
xload_n25 doutb[25] 0 0 VBENCH VBENCH load_n25 sky130_fd_sc_hd__inv_1
xload_done25 done[25] 0 0 VBENCH VBENCH load_done25 sky130_fd_sc_hd__buf_1
xload_p26 dout[26] 0 0 VBENCH VBENCH load_p26 sky130_fd_sc_hd__inv_1
xload_n26 doutb[26] 0 0 VBENCH VBENCH load_n26 sky130_fd_sc_hd__inv_1
xload_done26 done[26] 0 0 VBENCH VBENCH load_done26 sky130_fd_sc_hd__buf_1
xload_p27 dout[27] 0 0 VBENCH VBENCH load_p27 sky130_fd_sc_hd__inv_1
xload_n27 doutb[27] 0 0 VBENCH VBENCH load_n27 sky130_fd_sc_hd__inv_1
xload_done27 done[27] 0 0 VBENCH VBENCH load_done27 sky130_fd_sc_hd__buf_1
xload_p28 dout[28] 0 0 VBENCH VBENCH load_p28 sky130_fd_sc_hd__inv_1
xload_n28 doutb[28] 0 0 VBENCH VBENCH load_n28 sky130_fd_sc_hd__inv_1
xload_done28 done[28] 0 0 VBENCH VBENCH load_done28 sky130_fd_sc_hd__buf_1
xload_p29 dout[29] 0 0 VBENCH VBENCH load_p29 sky130_fd_sc_hd__inv_1
xload_n29 doutb[29] 0 0 VBENCH VBENCH load_n29 sky130_fd_sc_hd__inv_1
xload_done29 done[29] 0 0 VBENCH VBENCH load_done29 sky130_fd_sc_hd__buf_1
xload_p30 dout[30] 0 0 VBENCH VBENCH load_p30 sky130_fd_sc_hd__inv_1
xload_n30 doutb[30] 0 0 VBENCH VBENCH load_n30 sky130_fd_sc_hd__inv_1
xload_done30 done[30] 0 0 VBENCH VBENCH load_done30 sky130_fd_sc_hd__buf_1
xload_p31 dout[31] 0 0 VBENCH VBENCH load_p31 sky130_fd_sc_hd__inv_1
xload_n31 doutb[31] 0 0 VBENCH VBENCH load_n31 sky130_fd_sc_hd__inv_1
xload_done31 done[31] 0 0 VBENCH VBENCH load_done31 sky130_fd_sc_hd__buf_1

.control
save i(vdd)
save @r.xarray.rstrap_vdd0[i] @r.xarray.rw_ibias0[i]
save @r.xarray.rstrap_vdd1[i] @r.xarray.rw_ibias1[i]
save @r.xarray.rstrap_vdd2[i] @r.xarray.rw_ibias2[i]
save @r.xarray.rstrap_vdd3[i] @r.xarray.rw_ibias3[i]
save @r.xarray.rstrap_vdd4[i] @r.xarray.rw_ibias4[i]
save @r.xarray.rstrap_vdd5[i] @r.xarray.rw_ibias5[i]
save @r.xarray.rstrap_vdd6[i] @r.xarray.rw_ibias6[i]
save @r.xarray.rstrap_vdd7[i] @r.xarray.rw_ibias7[i]
save @r.xarray.rstrap_vdd8[i] @r.xarray.rw_ibias8[i]
save @r.xarray.rstrap_vdd9[i] @r.xarray.rw_ibias9[i]
save @r.xarray.rstrap_vdd10[i] @r.xarray.rw_ibias10[i]
save @r.xarray.rstrap_vdd11[i] @r.xarray.rw_ibias11[i]
save @r.xarray.rstrap_vdd12[i] @r.xarray.rw_ibias12[i]
save @r.xarray.rstrap_vdd13[i] @r.xarray.rw_ibias13[i]
save @r.xarray.rstrap_vdd14[i] @r.xarray.rw_ibias14[i]
save @r.xarray.rstrap_vdd15[i] @r.xarray.rw_ibias15[i]
save @r.xarray.rstrap_vdd16[i] @r.xarray.rw_ibias16[i]
save @r.xarray.rstrap_vdd17[i] @r.xarray.rw_ibias17[i]
save @r.xarray.rstrap_vdd18[i] @r.xarray.rw_ibias18[i]
save @r.xarray.rstrap_vdd19[i] @r.xarray.rw_ibias19[i]
save @r.xarray.rstrap_vdd20[i] @r.xarray.rw_ibias20[i]
save @r.xarray.rstrap_vdd21[i] @r.xarray.rw_ibias21[i]
save @r.xarray.rstrap_vdd22[i] @r.xarray.rw_ibias22[i]
save @r.xarray.rstrap_vdd23[i] @r.xarray.rw_ibias23[i]
save @r.xarray.rstrap_vdd24[i] @r.xarray.rw_ibias24[i]
save @r.xarray.rstrap_vdd25[i] @r.xarray.rw_ibias25[i]
save @r.xarray.rstrap_vdd26[i] @r.xarray.rw_ibias26[i]
save @r.xarray.rstrap_vdd27[i] @r.xarray.rw_ibias27[i]
save @r.xarray.rstrap_vdd28[i] @r.xarray.rw_ibias28[i]
save @r.xarray.rstrap_vdd29[i] @r.xarray.rw_ibias29[i]
save @r.xarray.rstrap_vdd30[i] @r.xarray.rw_ibias30[i]
save @r.xarray.rstrap_vdd31[i] @r.xarray.rw_ibias31[i]
set xtrtol=7
option bypass=1 klu
tran 10p 1u 0 100p

* each lane's supply and ibias over the last 100 ns, the whole array's supply
meas tran array_current avg i(vdd) from=0.9u to=1u
let array_ma = -1000*array_current
print array_ma
let lane = 0
while lane < 32
  set k = "$&lane"
  meas tran supply_$k avg @r.xarray.rstrap_vdd{$k}[i] from=0.9u to=1u
  meas tran ibias_$k avg @r.xarray.rw_ibias{$k}[i] from=0.9u to=1u
  let supply_ma_$k = 1000*abs(supply_$k)
  let ibias_ua_$k = 1e6*abs(ibias_$k)
  print supply_ma_$k ibias_ua_$k
  let lane = lane + 1
end
.endc
.end
