.subckt pa inp inn outp outn cms cmr vbn VDD VSS

* input pair, matched, lvt at 5 uA/um so that the tail keeps 0.15 V below the tia's 0.78 V output
xm_inp outn inp vtail VSS sky130_fd_pr__nfet_01v8_lvt l=0.35 w=30 nf=6 ad=4.35 as=5.8 pd=15.87 ps=21.16
xm_inn outp inn vtail VSS sky130_fd_pr__nfet_01v8_lvt l=0.35 w=30 nf=6 ad=4.35 as=5.8 pd=15.87 ps=21.16

* loads, about 6.3 kOhm, drop 0.95 V at 0.15 mA a side to sit at the limiter's switching point
xr_lp VDD outp VSS sky130_fd_pr__res_high_po w=0.69 l=12.2
xr_ln VDD outn VSS sky130_fd_pr__res_high_po w=0.69 l=12.2

* tail, 0.2 mA fixed from vbn and about 0.1 mA more from the common-mode loop
xm_tail vtail vbn VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=20 nf=4 ad=2.9 as=4.35 pd=10.58 ps=15.87
xm_trim vtail vcmfb VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=20 nf=4 ad=2.9 as=4.35 pd=10.58 ps=15.87

* output common mode, sensed by two large resistors
xr_sp outp cms VSS sky130_fd_pr__res_high_po w=0.35 l=40
xr_sn outn cms VSS sky130_fd_pr__res_high_po w=0.35 l=40

* replica of the limiter's main inverter, input tied to output, gives its switching point
xm_repn vsw vsw VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98  ; equal to the limiter's xm_mnp
xm_repp vsw vsw VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38  ; equal to the limiter's xm_mpp

* common-mode amplifier, cmr high raises vcmfb and so the tail current
xm_cmp vmir cmr vcmtail VSS sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_cmn vcmfb vsw vcmtail VSS sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_cmld vmir vmir VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_cmlo vcmfb vmir VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_cmtail vcmtail vbn VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dominant pole of the common-mode loop
xc_cm vcmfb VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5  ; 0.49 pF, about 60 deg at ff, -40 C, 1.98 V, high r and c, where 0.25 pF missed 45

* wire estimates
cw_outp outp VSS 3f
cw_outn outn VSS 3f
cw_tail vtail VSS 2f
cw_cm cms VSS 2f
cw_fb vcmfb VSS 2f
.ends
