current bench: each block's supply current on a 1010 light at code 24
.include spice/core.spice
.include spice/la.spice
.include spice/dac.spice
.include spice/comp.spice
.include spice/bias.spice

* one source a block, the rest of the lane on VDD
vdd_tia_main vdd_tia_main 0 {vdd}
vdd_tia_dummy vdd_tia_dummy 0 {vdd}
vdd_pa vdd_pa 0 {vdd}
vdd_la vdd_la 0 {vdd}
vdd VDD 0 {vdd}
ibias VDD ibias 20u
rbias VDD ibias 10meg

* 1010 light as in the lane bench, 1 and 11 uA, 150 ps edges
cpd iph 0 100f
ilight 0 iph pulse(11u 1u 1925p 150p 150p 1850p 4n)

.include benches/code24.spice
vclock clock_source 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
xclock_source clock_source 0 0 VDD VDD clk sky130_fd_sc_hd__buf_2

* core opened up
* core feeds both tias and the pa from one supply pin, so they are placed apart here from their
* schematic cells, with the core's own dummy input and reference filter; these copies must follow
* spice/core.spice. The core is drawn, but its extraction has that one supply pin, so this bench
* stays on the schematic, with the wire loads below estimated here.
xtia_main iph iph vtia_main vbp vdd_tia_main 0 0 tia
xtia_dummy iref iref vtia_dummy vbp vdd_tia_dummy 0 0 tia
xc_pd_dummy iref 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_dac_replica iref 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xc_pa_replica vtia_dummy 0 sky130_fd_pr__cap_mim_m3_1 w=5.66 l=5.66
xr_ref vtia_dummy vref 0 sky130_fd_pr__res_high_po w=0.35 l=26
xc_ref vref 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
cw_main vtia_main 0 5f
cw_dummy vtia_dummy 0 5f
cw_ref vref 0 3f
xpa vref vtia_main voutp voutn vcm vcm vbn vdd_pa 0 0 pa

xla voutp voutn vo1p vo1n vlap vlan 0 vdd_la 0 la

* rest of the lane, as in spice/dhow_lane.spice
xbias ibias vbn vbp vbd VDD 0 VDD 0 bias
xdac iph code5 code4 code3 code2 code1 code0 half vbd VDD 0 dac
xclock_buffer clk 0 0 VDD VDD di_clk sky130_fd_sc_hd__buf_2
xcomp vo1p vo1n di_clk cmp 0 VDD 0 comp
xdriver_p vlan 0 0 VDD VDD dout sky130_fd_sc_hd__inv_2
xdriver_n vlap 0 0 VDD VDD doutb sky130_fd_sc_hd__inv_2

* next-stage loads
xload_cmp cmp 0 0 VDD VDD load_cmp sky130_fd_sc_hd__buf_1
xload_p dout 0 0 VDD VDD load_p sky130_fd_sc_hd__inv_1
xload_n doutb 0 0 VDD VDD load_n sky130_fd_sc_hd__inv_1

.control
save i(vdd_tia_main) i(vdd_tia_dummy) i(vdd_pa) i(vdd_la) i(vdd)

* reltol 1e-3 with a 100 ps step cap reads within 0.3 % of reltol 1e-4 with a 10 ps cap,
* at a seventh of the CPU time
option reltol=1e-3
tran 100p 250n

* 200 ns, 50 bit pairs and 4 clock periods, after 50 ns to settle from the operating point
meas tran i_tia_main avg i(vdd_tia_main) from=50n to=250n
meas tran i_tia_dummy avg i(vdd_tia_dummy) from=50n to=250n
meas tran i_pa avg i(vdd_pa) from=50n to=250n
meas tran i_la avg i(vdd_la) from=50n to=250n
meas tran i_rest avg i(vdd) from=50n to=250n
let i_tia_main_ma = -1000*i_tia_main
let i_tia_dummy_ma = -1000*i_tia_dummy
let i_pa_ma = -1000*i_pa
let i_la_ma = -1000*i_la
let i_rest_ma = -1000*i_rest
print i_tia_main_ma i_tia_dummy_ma i_pa_ma i_la_ma i_rest_ma
.endc
.end
