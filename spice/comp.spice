* comp
* offset comparator of the start-up search: two-section rc average of each first-stage output,
* strongarm latch (reset while clk is high, decides on the falling edge) and nand sr latch
* 1.62 to 1.98 V, no static current, cmp high when the filtered inp is above the filtered inn

.subckt comp inp inn clk cmp VDD VSS

* rc averaging, inp side
xr1_p inp vfilt1_p VSS sky130_fd_pr__res_high_po w=1 l=183.6 ; 60k, light load on the stage output
xc1_p vfilt1_p VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 0.4p, 24 ns with r1
xr2_p vfilt1_p vfilt2_p VSS sky130_fd_pr__res_high_po w=0.69 l=423.5 ; 200k, keeps c1 unloaded
xc2_p vfilt2_p VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 0.1p, 20 ns with r2, absorbs kickback

* rc averaging, inn side (matched to the inp side)
xr1_n inn vfilt1_n VSS sky130_fd_pr__res_high_po w=1 l=183.6 ; matched
xc1_n vfilt1_n VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; matched
xr2_n vfilt1_n vfilt2_n VSS sky130_fd_pr__res_high_po w=0.69 l=423.5 ; matched
xc2_n vfilt2_n VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; matched

* clock inverter
xclk_n clk_n clk VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives tail and reset gates, about 20f
xclk_p clk_n clk VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; twice the nfet for equal edges

* strongarm input pair and tail
* lvt nfets: at a 0.75 V common mode and 1.62 V a regular nfet (vth near 0.6 V with body effect)
* and the pfet (|vth| near 1 V) leave almost no overdrive, the lvt device leaves about 0.25 V
xin_p vdrain_p vfilt2_p vtail VSS sky130_fd_pr__nfet_01v8_lvt l=0.75 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; 15 um2 for 2 mV sigma, short l for a fast first phase, matched
xin_n vdrain_n vfilt2_n vtail VSS sky130_fd_pr__nfet_01v8_lvt l=0.75 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; matched
xtail vtail clk_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; low on-resistance, keeps vtail near VSS

* cross-coupled latch
xlat_np set_n reset_n vdrain_p VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; regeneration gm, matched
xlat_nn reset_n set_n vdrain_n VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched
xlat_pp set_n reset_n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pulls the losing side back to VDD, matched
xlat_pn reset_n set_n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched

* reset switches
xrst_op set_n clk_n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; precharge in a few ns of the 25 ns reset
xrst_on reset_n clk_n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched
xrst_dp vdrain_p clk_n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clears the pair drains, minimum to limit clock feedthrough
xrst_dn vdrain_n clk_n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matched

* buffers, so that the strongarm outputs see the same load in either latch state
xbuf_set_n set set_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small load on set_n, matched
xbuf_set_p set set_n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched
xbuf_reset_n reset reset_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matched
xbuf_reset_p reset reset_n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched

* nor sr latch, holds through the reset phase while set and reset are both low
xnor_q_a q reset VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum, pulls q low on reset
xnor_q_b q q_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum
xnor_q_c vnor_q reset VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stacked pair, wide for a fast rising edge
xnor_q_d q q_n vnor_q VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stacked pair
xnor_qn_a q_n set VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as the q gate
xnor_qn_b q_n q VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as the q gate
xnor_qn_c vnor_qn set VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as the q gate
xnor_qn_d q_n q vnor_qn VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as the q gate

* output inverter
xout_n cmp q_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one standard-cell input and wire
xout_p cmp q_n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet for equal edges

* wire estimates
cw_filt1_p vfilt1_p VSS 2f
cw_filt1_n vfilt1_n VSS 2f
cw_filt2_p vfilt2_p VSS 2f
cw_filt2_n vfilt2_n VSS 2f
cw_clk_n clk_n VSS 3f
cw_tail vtail VSS 2f
cw_drain_p vdrain_p VSS 1f
cw_drain_n vdrain_n VSS 1f
cw_set_n set_n VSS 2f
cw_reset_n reset_n VSS 2f
cw_set set VSS 1f
cw_reset reset VSS 1f
cw_nor_q vnor_q VSS 0.5f
cw_nor_qn vnor_qn VSS 0.5f
cw_q q VSS 1f
cw_q_n q_n VSS 1f
cw_cmp cmp VSS 3f

.ends comp
