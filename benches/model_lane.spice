* the lane as in spice/dhow_lane.spice, with an ammeter between the dac and the tia input; the
* deck that includes it feeds ibias
vdd VDD 0 {vdd}
vbench VBENCH 0 {vdd}
cpd iph 0 100f
iph 0 iph dc 6u ac 1
idummy 0 iref dc 0 ac 0

xbias ibias vbn vbp vbd VDD 0 VDD 0 bias
xcore iph iph iref iref voutp voutn vcm vcm vbn vbp 0 VDD 0 core
vdac_sense iph idac 0
xdac idac code5 code4 code3 code2 code1 code0 half vbd VDD 0 dac
xla voutp voutn vo1p vo1n vlap vlan 0 VDD 0 la
xclock_buffer clk 0 0 VDD VDD di_clk sky130_fd_sc_hd__buf_2
xcomp vo1p vo1n di_clk cmp 0 VDD 0 comp
xdriver_p vlan 0 0 0 VDD VDD dout sky130_fd_sc_hd__nor2_2
xdriver_n vlap VDD 0 0 VDD VDD doutb sky130_fd_sc_hd__nand2_2

* dac code from the bench, and the clock
.include benches/code_sources.spice
* clock: high, then its falling edge at 2 ns in the comparator's short transients
vclock clock_source 0 pulse({vdd} 0 2n 100p 100p 24.9n 50n)
xclock clock_source 0 0 VBENCH VBENCH clk sky130_fd_sc_hd__buf_2

* next-stage loads
xload_cmp cmp 0 0 VBENCH VBENCH load_cmp sky130_fd_sc_hd__buf_1
xload_p dout 0 0 VBENCH VBENCH load_p sky130_fd_sc_hd__inv_1
xload_n doutb 0 0 VBENCH VBENCH load_n sky130_fd_sc_hd__inv_1
