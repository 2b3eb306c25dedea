* offset-search logic, rtl/offset_search.sv run by Icarus inside ngspice
* supply 1.62 to 1.98 V, clock 20 MHz
* every crossing between the logic and an analog node passes a kit cell
* the standard cells are not included here, the deck that uses this file includes them

.subckt logic clk rst_n en cmp code5 code4 code3 code2 code1 code0 done comp_clk VDD VSS
xpins clk rst_n en cmp code5 code4 code3 code2 code1 code0 done comp_clk
+ ev_clk ev_rst_n ev_en ev_cmp ev_code5 ev_code4 ev_code3 ev_code2 ev_code1 ev_code0 ev_done ev_comp_clk
+ VDD VSS logic_pins

* ports in the module's order, the code MSB first
acosim_search [ev_clk ev_rst_n ev_en ev_cmp]
+ [ev_code5 ev_code4 ev_code3 ev_code2 ev_code1 ev_code0 ev_done ev_comp_clk] offset_search_vvp

* The RTL has no delays of its own. 300 ps is the clock-to-Q of a
* sky130_fd_sc_hd__dfrtp_1 into one buf_1 pin (tt Liberty, 25 C, 1.8 V).
* comp_clk gets the same 300 ps, where the routed block takes about 0.95 ns
* from clk to comp_clk through its clock gate and tree (tt Liberty), little
* against the half period from the comparator's decision to the sampling edge.
.model offset_search_vvp d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/offset_search.vvp"] delay=300p
.ends

* the kit cells and bridges of one lane's logic, its event nodes as ports, so that a bench of
* several lanes can run their logic in one co-simulation
.subckt logic_pins clk rst_n en cmp code5 code4 code3 code2 code1 code0 done comp_clk
+ ev_clk ev_rst_n ev_en ev_cmp ev_code5 ev_code4 ev_code3 ev_code2 ev_code1 ev_code0 ev_done ev_comp_clk
+ VDD VSS

* input buffers
* The clock enters through an and2 with en, so that a powered-down lane's clock tree and flops
* stand still while the array's clock runs.
xand_clk   clk   en  VSS VSS VDD VDD di_clk   sky130_fd_sc_hd__and2_1
xbuf_rst_n rst_n VSS VSS VDD VDD di_rst_n sky130_fd_sc_hd__buf_1
xbuf_en    en    VSS VSS VDD VDD di_en    sky130_fd_sc_hd__buf_1
xbuf_cmp   cmp   VSS VSS VDD VDD di_cmp   sky130_fd_sc_hd__buf_1

* estimated pin and wire load of the logic inputs
cwire_clk   di_clk   VSS 5f
cwire_rst_n di_rst_n VSS 5f
cwire_en    di_en    VSS 5f
cwire_cmp   di_cmp   VSS 5f

aadc_in [di_clk di_rst_n di_en di_cmp] [ev_clk ev_rst_n ev_en ev_cmp] bridge_in

adac_out [ev_code5 ev_code4 ev_code3 ev_code2 ev_code1 ev_code0 ev_done ev_comp_clk]
+ [do_code5 do_code4 do_code3 do_code2 do_code1 do_code0 do_done do_comp_clk] bridge_out

* output buffers
xbuf_code5    do_code5    VSS VSS VDD VDD code5    sky130_fd_sc_hd__buf_1
xbuf_code4    do_code4    VSS VSS VDD VDD code4    sky130_fd_sc_hd__buf_1
xbuf_code3    do_code3    VSS VSS VDD VDD code3    sky130_fd_sc_hd__buf_1
xbuf_code2    do_code2    VSS VSS VDD VDD code2    sky130_fd_sc_hd__buf_1
xbuf_code1    do_code1    VSS VSS VDD VDD code1    sky130_fd_sc_hd__buf_1
xbuf_code0    do_code0    VSS VSS VDD VDD code0    sky130_fd_sc_hd__buf_1
xbuf_done     do_done     VSS VSS VDD VDD done     sky130_fd_sc_hd__buf_1
xbuf_comp_clk do_comp_clk VSS VSS VDD VDD comp_clk sky130_fd_sc_hd__buf_1

* One threshold at mid-supply, so that an edge never passes through an unknown
* state, which Icarus would count as a second clock edge. The 20 ps stand for
* the wire beyond the estimated load, the buffer itself is simulated.
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=20p fall_delay=20p

* 40 ps is the output transition of that flop at the same load
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=40p t_fall=40p

.ends
