* offset comparator for the start-up search, 1.62 to 1.98 V, no static current

.subckt comp inp inn clk cmp VDD VSS

* averaging filter, inp side
xr1_p inp vfilt1_p VSS sky130_fd_pr__res_high_po w=1 l=146.9 ; 48k, light load on the first limiting stage, settles within the search's wait at ss
xc1_p vfilt1_p VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 0.4p, 19 ns with xr1_p
xr2_p vfilt1_p vfilt2_p VSS sky130_fd_pr__res_high_po w=0.69 l=304.8 ; 144k, 18 ns with xcomp_p and the gate, light load on xc1_p

* averaging filter, inn side
xr1_n inn vfilt1_n VSS sky130_fd_pr__res_high_po w=1 l=146.9 ; matched to xr1_p
xc1_n vfilt1_n VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; matched to xc1_p
xr2_n vfilt1_n vfilt2_n VSS sky130_fd_pr__res_high_po w=0.69 l=304.8 ; matched to xr2_p

* clock inverter
xclk_n clk_n clk VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; two gate inputs
xclk_p clk_n clk VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twice the nfet

* input pair and tail
* lvt: at a 0.75 V common mode and 1.62 V the regular nfet (vth near 0.6 V with body effect)
* has almost no overdrive, and a pfet pair of matching length (|vth| near 1 V) would not turn on
xin_p vdrain_p vfilt2_p vtail VSS sky130_fd_pr__nfet_01v8_lvt l=0.75 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; 30 um2, 1.4 mV sigma for the pair, matched
xin_n vdrain_n vfilt2_n vtail VSS sky130_fd_pr__nfet_01v8_lvt l=0.75 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; matched to xin_p
xtail vtail eval VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 ; pulls vtail to VSS within 0.1 ns

* second filter capacitor, returned to eval
* when the tail turns on, the pair's gate charge would pull vfilt2 down by about 0.25 V and
* slow the decision. The rising eval puts the charge back through these caps.
xcomp_p vfilt2_p eval sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50f, flattest vfilt2 through evaluation at tt
xcomp_n vfilt2_n eval sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; matched to xcomp_p

* cross-coupled latch
xlat_np set_n reset_n vdrain_p VSS sky130_fd_pr__nfet_01v8 l=0.3 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; l=0.3, minimum length mismatches four times worse
xlat_nn reset_n set_n vdrain_n VSS sky130_fd_pr__nfet_01v8 l=0.3 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; matched to xlat_np
xlat_pp set_n reset_n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; acts after the decision, offset hardly matters
xlat_pn reset_n set_n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to xlat_pp

* reset switches
xrst_op set_n eval VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; precharges in under 1 ns
xrst_on reset_n eval VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to xrst_op
xrst_dp vdrain_p eval VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; returns the pair's channel charge as fast as xcomp_p steps
xrst_dn vdrain_n eval VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to xrst_dp

* buffers
* the strongarm outputs must see the same load whatever the latch state, else the
* latch state shows up as about 4 mV of hysteresis
xbuf_set_n set set_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small load on set_n
xbuf_set_p set set_n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twice the nfet
xbuf_reset_n reset reset_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matched to xbuf_set_n
xbuf_reset_p reset reset_n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to xbuf_set_p

* self-timed reset
* the strongarm is reset as soon as it has decided rather than at the rising clk edge, because
* the pair's gate capacitance loads the filter while it evaluates and slows settling by 50 ns
xdone_a done_n set VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; nor of set and reset
xdone_b done_n reset VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; nor of set and reset
xdone_c vdone set VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked
xdone_d done_n reset vdone VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked
xhold_a hold done_n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nand latch, set by done_n
xhold_b hold hold_n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum
xhold_c hold done_n vhold VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked
xhold_d vhold hold_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked
xhold_n_a hold_n clk_n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nand latch, cleared while clk is high
xhold_n_b hold_n hold VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum
xhold_n_c hold_n clk_n vhold_n VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked
xhold_n_d vhold_n hold VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked
xeval_n_a eval_n clk_n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nand of clk_n and hold_n
xeval_n_b eval_n hold_n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives one inverter
xeval_n_c eval_n clk_n veval_n VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stacked, twice the width
xeval_n_d veval_n hold_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stacked
xeval_a eval eval_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; tail, reset gates and xcomp, about 150f in 0.1 ns
xeval_b eval eval_n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 ; twice the nfet

* nor sr latch, holds while set and reset are both low
xnor_q_a q reset VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small, drives one gate
xnor_q_b q q_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small
xnor_q_c vnor_q reset VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stacked, wide for a fast rising edge
xnor_q_d q q_n vnor_q VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stacked
xnor_qn_a q_n set VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as in the q gate
xnor_qn_b q_n q VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as in the q gate
xnor_qn_c vnor_qn set VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as in the q gate
xnor_qn_d q_n q vnor_qn VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as in the q gate

* output inverter
xout_n cmp q_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one standard-cell input and its wire
xout_p cmp q_n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet

* wire estimates
cw_filt1_p vfilt1_p VSS 2f
cw_filt1_n vfilt1_n VSS 2f
cw_filt2_p vfilt2_p VSS 2f
cw_filt2_n vfilt2_n VSS 2f
cw_clk_n clk_n VSS 1f
cw_eval_n eval_n VSS 1f
cw_eval eval VSS 4f
cw_done_n done_n VSS 1f
cw_hold hold VSS 1f
cw_hold_n hold_n VSS 1f
cw_vdone vdone VSS 0.5f
cw_vhold vhold VSS 0.5f
cw_vhold_n vhold_n VSS 0.5f
cw_veval_n veval_n VSS 0.5f
cw_tail vtail VSS 3f
cw_drain_p vdrain_p VSS 2f
cw_drain_n vdrain_n VSS 2f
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
