* Each rail segment is one 150 um lane pitch of a 40 um met5 strap on the kit's res_generic_m5
* (27.5 mOhm/sq typical in parameters_res_nom.spice, 29 in Magic's sky130A.tech), fed from both
* ends of the array with bias_array at the near end. Each ibias_lane runs in 1 um of met3 to its
* lane with 0.08 fF/um, and the rest of the lane draws its 2.04 mA of tt in proportion to its ibias.
* en and en_n reach the lane's bias cell, which empties its nodes while en is low
.subckt lane_tap iroute en en_n vdd_in vss_in vdd_out vss_out position=0
rvdd vdd_in vdd_out sky130_fd_pr__res_generic_m5 w=40 l=150
rvss vss_in vss_out sky130_fd_pr__res_generic_m5 w=40 l=150
rroute iroute ipin sky130_fd_pr__res_generic_m3 w=1 l={150*(position + 1)}
croute ipin vss_out {0.08f*150*(position + 1)}
vsense ipin ibias 0
vsupply vdd_out vdd_bias 0
xbias ibias vbn vbp vbd en en_n vdd_bias vss_out bias
blane vdd_out vss_out i=2.04m*i(vsense)/20u
.ends
