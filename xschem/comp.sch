v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comp, StrongARM offset comparator for the start-up search, deciding on the falling clk edge
1.62 to 1.98 V, no static current
two RC sections a side average the first limiter stage's outputs, an SR latch holds the decision
offset sigma 1.3 mV over 30 samples at tt, bisected in the lane, 2 mV at most
the filter settles by 324 ns at every corner, within the search's 375 ns, with at most 12.8 mV of ripple
matched: the two filter sides, the input pair, the latch, the reset switches and the buffers
sensitive nodes: vfilt2_p, vfilt2_n, vdrain_p and vdrain_n, keep both sides alike} -800 -640 0 0 0.3 0.3 {}
T {nrd and nrs are the models' own 0.14 / W on every fet. The symbols' 0.29 / W
would about double the source and drain resistance and change the circuit.} -800 -400 0 0 0.2 0.2 {}
C {ipin.sym} -640 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -640 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -640 80 0 0 {name=p3 lab=clk}
C {opin.sym} -660 120 0 0 {name=p4 lab=cmp}
C {iopin.sym} -660 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -660 200 0 0 {name=p6 lab=VSS}
C {ipin.sym} -640 240 0 0 {name=p7 lab=en_n}

T {averaging filter, inp side} -60 -150 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 2 0 {name=r1_p W=1 L=146.9 model=res_high_po}
N 0 -30 0 -50 {}
C {lab_pin.sym} 0 -50 0 1 {name=l1 lab=inp}
N 0 30 0 50 {}
C {lab_pin.sym} 0 50 0 1 {name=l2 lab=vfilt1_p}
N 20 0 110 0 {}
C {lab_pin.sym} 110 0 0 1 {name=l3 lab=VSS}
T {48 kOhm, light load on the first limiting stage; with r2_p the filter settles within the search's wait at ss} 200 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=c1_p W=14 L=14 MF=1 model=cap_mim_m3_1}
N 0 170 0 150 {}
C {lab_pin.sym} 0 150 0 1 {name=l4 lab=vfilt1_p}
N 0 230 0 250 {}
C {lab_pin.sym} 0 250 0 1 {name=l5 lab=VSS}
T {0.4 pF, 19 ns with r1_p} 200 180 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 400 2 0 {name=r2_p W=0.69 L=160 model=res_high_po}
N 0 370 0 350 {}
C {lab_pin.sym} 0 350 0 1 {name=l6 lab=vfilt1_p}
N 0 430 0 450 {}
C {lab_pin.sym} 0 450 0 1 {name=l7 lab=vfilt2_p}
N 20 400 110 400 {}
C {lab_pin.sym} 110 400 0 1 {name=l8 lab=VSS}
T {76 kOhm, 16 ns with comp_p and the gate, light load on c1_p} 200 380 0 0 0.2 0.2 {}

T {averaging filter, inn side} -60 490 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 2 0 {name=r1_n W=1 L=146.9 model=res_high_po}
N 0 570 0 550 {}
C {lab_pin.sym} 0 550 0 1 {name=l9 lab=inn}
N 0 630 0 650 {}
C {lab_pin.sym} 0 650 0 1 {name=l10 lab=vfilt1_n}
N 20 600 110 600 {}
C {lab_pin.sym} 110 600 0 1 {name=l11 lab=VSS}
T {matched to r1_p} 200 580 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=c1_n W=14 L=14 MF=1 model=cap_mim_m3_1}
N 0 770 0 750 {}
C {lab_pin.sym} 0 750 0 1 {name=l12 lab=vfilt1_n}
N 0 830 0 850 {}
C {lab_pin.sym} 0 850 0 1 {name=l13 lab=VSS}
T {matched to c1_p} 200 780 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 1000 2 0 {name=r2_n W=0.69 L=160 model=res_high_po}
N 0 970 0 950 {}
C {lab_pin.sym} 0 950 0 1 {name=l14 lab=vfilt1_n}
N 0 1030 0 1050 {}
C {lab_pin.sym} 0 1050 0 1 {name=l15 lab=vfilt2_n}
N 20 1000 110 1000 {}
C {lab_pin.sym} 110 1000 0 1 {name=l16 lab=VSS}
T {matched to r2_p} 200 980 0 0 0.2 0.2 {}

T {clock inverter} -60 1560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=clk_n W=0.5 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 20 1870 20 1850 {}
C {lab_pin.sym} 20 1850 0 1 {name=l17 lab=clk_n}
C {lab_pin.sym} -20 1900 0 0 {name=l18 lab=clk}
N 20 1900 110 1900 {}
C {lab_pin.sym} 110 1900 0 1 {name=l19 lab=VSS}
N 20 1930 20 1950 {}
C {lab_pin.sym} 20 1950 0 1 {name=l20 lab=VSS}
T {two gate inputs} 200 1880 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 1700 0 0 {name=clk_p W=1 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 20 1670 20 1650 {}
C {lab_pin.sym} 20 1650 0 1 {name=l21 lab=vdd_comp}
C {lab_pin.sym} -20 1700 0 0 {name=l22 lab=clk}
N 20 1700 110 1700 {}
C {lab_pin.sym} 110 1700 0 1 {name=l23 lab=vdd_comp}
N 20 1730 20 1750 {}
C {lab_pin.sym} 20 1750 0 1 {name=l24 lab=clk_n}
T {twice the nfet} 200 1680 0 0 0.2 0.2 {}

T {input pair and tail
lvt: at a 0.75 V common mode and 1.62 V the regular nfet (vth near 0.6 V with body effect) has almost
no overdrive, and a pfet pair of matching length (|vth| near 1 V) would not turn on} 1040 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=in_p W=80 L=0.75 nf=16 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8_lvt}
N 1120 -30 1120 -50 {}
C {lab_pin.sym} 1120 -50 0 1 {name=l25 lab=vdrain_p}
C {lab_pin.sym} 1080 0 0 0 {name=l26 lab=vfilt2_p}
N 1120 0 1210 0 {}
C {lab_pin.sym} 1210 0 0 1 {name=l27 lab=VSS}
N 1120 30 1120 50 {}
C {lab_pin.sym} 1120 50 0 1 {name=l28 lab=vtail}
T {60 um2: the pair dominates the offset, 40 um gave 2.2 mV sigma alone, matched} 1300 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 200 0 0 {name=in_n W=80 L=0.75 nf=16 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8_lvt}
N 1120 170 1120 150 {}
C {lab_pin.sym} 1120 150 0 1 {name=l29 lab=vdrain_n}
C {lab_pin.sym} 1080 200 0 0 {name=l30 lab=vfilt2_n}
N 1120 200 1210 200 {}
C {lab_pin.sym} 1210 200 0 1 {name=l31 lab=VSS}
N 1120 230 1120 250 {}
C {lab_pin.sym} 1120 250 0 1 {name=l32 lab=vtail}
T {matched to in_p} 1300 180 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=tail W=16 L=0.15 nf=8 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 1120 370 1120 350 {}
C {lab_pin.sym} 1120 350 0 1 {name=l33 lab=vtail}
C {lab_pin.sym} 1080 400 0 0 {name=l34 lab=eval}
N 1120 400 1210 400 {}
C {lab_pin.sym} 1210 400 0 1 {name=l35 lab=VSS}
N 1120 430 1120 450 {}
C {lab_pin.sym} 1120 450 0 1 {name=l36 lab=VSS}
T {pulls vtail to VSS within 0.1 ns} 1300 380 0 0 0.2 0.2 {}

T {second filter capacitor, returned to eval. When the tail turns on, the pair's gate charge would pull
vfilt2 down by about 0.25 V and slow the decision. The rising eval puts the charge back through these caps.} -60 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=comp_p W=5 L=5 MF=1 model=cap_mim_m3_1}
N 0 1170 0 1150 {}
C {lab_pin.sym} 0 1150 0 1 {name=l37 lab=vfilt2_p}
N 0 1230 0 1250 {}
C {lab_pin.sym} 0 1250 0 1 {name=l38 lab=eval}
T {50 fF, flattest vfilt2 through evaluation at tt} 200 1180 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=comp_n W=5 L=5 MF=1 model=cap_mim_m3_1}
N 0 1370 0 1350 {}
C {lab_pin.sym} 0 1350 0 1 {name=l39 lab=vfilt2_n}
N 0 1430 0 1450 {}
C {lab_pin.sym} 0 1450 0 1 {name=l40 lab=eval}
T {matched to comp_p} 200 1380 0 0 0.2 0.2 {}

T {cross-coupled latch} 1040 490 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=lat_np W=8 L=0.3 nf=4 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 1120 570 1120 550 {}
C {lab_pin.sym} 1120 550 0 1 {name=l41 lab=set_n}
C {lab_pin.sym} 1080 600 0 0 {name=l42 lab=reset_n}
N 1120 600 1210 600 {}
C {lab_pin.sym} 1210 600 0 1 {name=l43 lab=VSS}
N 1120 630 1120 650 {}
C {lab_pin.sym} 1120 650 0 1 {name=l44 lab=vdrain_p}
T {L = 0.3, minimum length mismatches four times worse; 8 um takes 0.1 mV off the sigma} 1300 580 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=lat_nn W=8 L=0.3 nf=4 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 1120 770 1120 750 {}
C {lab_pin.sym} 1120 750 0 1 {name=l45 lab=reset_n}
C {lab_pin.sym} 1080 800 0 0 {name=l46 lab=set_n}
N 1120 800 1210 800 {}
C {lab_pin.sym} 1210 800 0 1 {name=l47 lab=VSS}
N 1120 830 1120 850 {}
C {lab_pin.sym} 1120 850 0 1 {name=l48 lab=vdrain_n}
T {matched to lat_np} 1300 780 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1100 1000 0 0 {name=lat_pp W=2 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 1120 970 1120 950 {}
C {lab_pin.sym} 1120 950 0 1 {name=l49 lab=vdd_comp}
C {lab_pin.sym} 1080 1000 0 0 {name=l50 lab=reset_n}
N 1120 1000 1210 1000 {}
C {lab_pin.sym} 1210 1000 0 1 {name=l51 lab=vdd_comp}
N 1120 1030 1120 1050 {}
C {lab_pin.sym} 1120 1050 0 1 {name=l52 lab=set_n}
T {acts after the decision, offset hardly matters} 1300 980 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1100 1200 0 0 {name=lat_pn W=2 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 1120 1170 1120 1150 {}
C {lab_pin.sym} 1120 1150 0 1 {name=l53 lab=vdd_comp}
C {lab_pin.sym} 1080 1200 0 0 {name=l54 lab=set_n}
N 1120 1200 1210 1200 {}
C {lab_pin.sym} 1210 1200 0 1 {name=l55 lab=vdd_comp}
N 1120 1230 1120 1250 {}
C {lab_pin.sym} 1120 1250 0 1 {name=l56 lab=reset_n}
T {matched to lat_pp} 1300 1180 0 0 0.2 0.2 {}

T {reset switches} 1040 1290 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1400 0 0 {name=rst_op W=1 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 1120 1370 1120 1350 {}
C {lab_pin.sym} 1120 1350 0 1 {name=l57 lab=vdd_comp}
C {lab_pin.sym} 1080 1400 0 0 {name=l58 lab=eval}
N 1120 1400 1210 1400 {}
C {lab_pin.sym} 1210 1400 0 1 {name=l59 lab=vdd_comp}
N 1120 1430 1120 1450 {}
C {lab_pin.sym} 1120 1450 0 1 {name=l60 lab=set_n}
T {precharges in under 1 ns} 1300 1380 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1100 1600 0 0 {name=rst_on W=1 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 1120 1570 1120 1550 {}
C {lab_pin.sym} 1120 1550 0 1 {name=l61 lab=vdd_comp}
C {lab_pin.sym} 1080 1600 0 0 {name=l62 lab=eval}
N 1120 1600 1210 1600 {}
C {lab_pin.sym} 1210 1600 0 1 {name=l63 lab=vdd_comp}
N 1120 1630 1120 1650 {}
C {lab_pin.sym} 1120 1650 0 1 {name=l64 lab=reset_n}
T {matched to rst_op} 1300 1580 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1100 1800 0 0 {name=rst_dp W=1 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 1120 1770 1120 1750 {}
C {lab_pin.sym} 1120 1750 0 1 {name=l65 lab=vdd_comp}
C {lab_pin.sym} 1080 1800 0 0 {name=l66 lab=eval}
N 1120 1800 1210 1800 {}
C {lab_pin.sym} 1210 1800 0 1 {name=l67 lab=vdd_comp}
N 1120 1830 1120 1850 {}
C {lab_pin.sym} 1120 1850 0 1 {name=l68 lab=vdrain_p}
T {returns the pair's channel charge as fast as comp_p steps} 1300 1780 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1100 2000 0 0 {name=rst_dn W=1 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 1120 1970 1120 1950 {}
C {lab_pin.sym} 1120 1950 0 1 {name=l69 lab=vdd_comp}
C {lab_pin.sym} 1080 2000 0 0 {name=l70 lab=eval}
N 1120 2000 1210 2000 {}
C {lab_pin.sym} 1210 2000 0 1 {name=l71 lab=vdd_comp}
N 1120 2030 1120 2050 {}
C {lab_pin.sym} 1120 2050 0 1 {name=l72 lab=vdrain_n}
T {matched to rst_dp} 1300 1980 0 0 0.2 0.2 {}

T {buffers
the StrongARM outputs must see the same load whatever the latch state,
else the latch state shows up as about 4 mV of hysteresis} 2140 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=buf_set_n W=0.5 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 2220 170 2220 150 {}
C {lab_pin.sym} 2220 150 0 1 {name=l73 lab=set}
C {lab_pin.sym} 2180 200 0 0 {name=l74 lab=set_n}
N 2220 200 2310 200 {}
C {lab_pin.sym} 2310 200 0 1 {name=l75 lab=VSS}
N 2220 230 2220 250 {}
C {lab_pin.sym} 2220 250 0 1 {name=l76 lab=VSS}
T {small load on set_n} 2400 180 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=buf_set_p W=1 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 2220 -30 2220 -50 {}
C {lab_pin.sym} 2220 -50 0 1 {name=l77 lab=vdd_comp}
C {lab_pin.sym} 2180 0 0 0 {name=l78 lab=set_n}
N 2220 0 2310 0 {}
C {lab_pin.sym} 2310 0 0 1 {name=l79 lab=vdd_comp}
N 2220 30 2220 50 {}
C {lab_pin.sym} 2220 50 0 1 {name=l80 lab=set}
T {twice the nfet} 2400 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2200 600 0 0 {name=buf_reset_n W=0.5 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 2220 570 2220 550 {}
C {lab_pin.sym} 2220 550 0 1 {name=l81 lab=reset}
C {lab_pin.sym} 2180 600 0 0 {name=l82 lab=reset_n}
N 2220 600 2310 600 {}
C {lab_pin.sym} 2310 600 0 1 {name=l83 lab=VSS}
N 2220 630 2220 650 {}
C {lab_pin.sym} 2220 650 0 1 {name=l84 lab=VSS}
T {matched to buf_set_n} 2400 580 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2200 400 0 0 {name=buf_reset_p W=1 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 2220 370 2220 350 {}
C {lab_pin.sym} 2220 350 0 1 {name=l85 lab=vdd_comp}
C {lab_pin.sym} 2180 400 0 0 {name=l86 lab=reset_n}
N 2220 400 2310 400 {}
C {lab_pin.sym} 2310 400 0 1 {name=l87 lab=vdd_comp}
N 2220 430 2220 450 {}
C {lab_pin.sym} 2220 450 0 1 {name=l88 lab=reset}
T {matched to buf_set_p} 2400 380 0 0 0.2 0.2 {}

T {self-timed reset
the StrongARM is reset as soon as it has decided rather than at the rising clk edge, because the
pair's gate capacitance loads the filter while it evaluates and slows settling by 50 ns} 2140 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 800 0 0 {name=done_a W=0.5 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 2220 770 2220 750 {}
C {lab_pin.sym} 2220 750 0 1 {name=l89 lab=done_n}
C {lab_pin.sym} 2180 800 0 0 {name=l90 lab=set}
N 2220 800 2310 800 {}
C {lab_pin.sym} 2310 800 0 1 {name=l91 lab=VSS}
N 2220 830 2220 850 {}
C {lab_pin.sym} 2220 850 0 1 {name=l92 lab=VSS}
T {nor of set and reset} 2400 780 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2200 1000 0 0 {name=done_b W=0.5 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 2220 970 2220 950 {}
C {lab_pin.sym} 2220 950 0 1 {name=l93 lab=done_n}
C {lab_pin.sym} 2180 1000 0 0 {name=l94 lab=reset}
N 2220 1000 2310 1000 {}
C {lab_pin.sym} 2310 1000 0 1 {name=l95 lab=VSS}
N 2220 1030 2220 1050 {}
C {lab_pin.sym} 2220 1050 0 1 {name=l96 lab=VSS}
T {nor of set and reset} 2400 980 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2200 1200 0 0 {name=done_c W=1 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 2220 1170 2220 1150 {}
C {lab_pin.sym} 2220 1150 0 1 {name=l97 lab=vdd_comp}
C {lab_pin.sym} 2180 1200 0 0 {name=l98 lab=set}
N 2220 1200 2310 1200 {}
C {lab_pin.sym} 2310 1200 0 1 {name=l99 lab=vdd_comp}
N 2220 1230 2220 1250 {}
C {lab_pin.sym} 2220 1250 0 1 {name=l100 lab=vdone}
T {stacked} 2400 1180 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2200 1400 0 0 {name=done_d W=1 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 2220 1370 2220 1350 {}
C {lab_pin.sym} 2220 1350 0 1 {name=l101 lab=vdone}
C {lab_pin.sym} 2180 1400 0 0 {name=l102 lab=reset}
N 2220 1400 2310 1400 {}
C {lab_pin.sym} 2310 1400 0 1 {name=l103 lab=vdd_comp}
N 2220 1430 2220 1450 {}
C {lab_pin.sym} 2220 1450 0 1 {name=l104 lab=done_n}
T {stacked} 2400 1380 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2200 1600 0 0 {name=hold_a W=1 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 2220 1570 2220 1550 {}
C {lab_pin.sym} 2220 1550 0 1 {name=l105 lab=vdd_comp}
C {lab_pin.sym} 2180 1600 0 0 {name=l106 lab=done_n}
N 2220 1600 2310 1600 {}
C {lab_pin.sym} 2310 1600 0 1 {name=l107 lab=vdd_comp}
N 2220 1630 2220 1650 {}
C {lab_pin.sym} 2220 1650 0 1 {name=l108 lab=hold}
T {nand latch, set by done_n} 2400 1580 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2200 1800 0 0 {name=hold_b W=1 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 2220 1770 2220 1750 {}
C {lab_pin.sym} 2220 1750 0 1 {name=l109 lab=vdd_comp}
C {lab_pin.sym} 2180 1800 0 0 {name=l110 lab=hold_n}
N 2220 1800 2310 1800 {}
C {lab_pin.sym} 2310 1800 0 1 {name=l111 lab=vdd_comp}
N 2220 1830 2220 1850 {}
C {lab_pin.sym} 2220 1850 0 1 {name=l112 lab=hold}
T {minimum} 2400 1780 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2200 2000 0 0 {name=hold_c W=1 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 2220 1970 2220 1950 {}
C {lab_pin.sym} 2220 1950 0 1 {name=l113 lab=hold}
C {lab_pin.sym} 2180 2000 0 0 {name=l114 lab=done_n}
N 2220 2000 2310 2000 {}
C {lab_pin.sym} 2310 2000 0 1 {name=l115 lab=VSS}
N 2220 2030 2220 2050 {}
C {lab_pin.sym} 2220 2050 0 1 {name=l116 lab=vhold}
T {stacked} 2400 1980 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2200 2200 0 0 {name=hold_d W=1 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 2220 2170 2220 2150 {}
C {lab_pin.sym} 2220 2150 0 1 {name=l117 lab=vhold}
C {lab_pin.sym} 2180 2200 0 0 {name=l118 lab=hold_n}
N 2220 2200 2310 2200 {}
C {lab_pin.sym} 2310 2200 0 1 {name=l119 lab=VSS}
N 2220 2230 2220 2250 {}
C {lab_pin.sym} 2220 2250 0 1 {name=l120 lab=VSS}
T {stacked} 2400 2180 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=hold_n_a W=1 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 3320 -30 3320 -50 {}
C {lab_pin.sym} 3320 -50 0 1 {name=l121 lab=vdd_comp}
C {lab_pin.sym} 3280 0 0 0 {name=l122 lab=clk_n}
N 3320 0 3410 0 {}
C {lab_pin.sym} 3410 0 0 1 {name=l123 lab=vdd_comp}
N 3320 30 3320 50 {}
C {lab_pin.sym} 3320 50 0 1 {name=l124 lab=hold_n}
T {nand latch, cleared while clk is high} 3500 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 3300 200 0 0 {name=hold_n_b W=1 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 3320 170 3320 150 {}
C {lab_pin.sym} 3320 150 0 1 {name=l125 lab=vdd_comp}
C {lab_pin.sym} 3280 200 0 0 {name=l126 lab=hold}
N 3320 200 3410 200 {}
C {lab_pin.sym} 3410 200 0 1 {name=l127 lab=vdd_comp}
N 3320 230 3320 250 {}
C {lab_pin.sym} 3320 250 0 1 {name=l128 lab=hold_n}
T {minimum} 3500 180 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 3300 400 0 0 {name=hold_n_c W=1 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 3320 370 3320 350 {}
C {lab_pin.sym} 3320 350 0 1 {name=l129 lab=hold_n}
C {lab_pin.sym} 3280 400 0 0 {name=l130 lab=clk_n}
N 3320 400 3410 400 {}
C {lab_pin.sym} 3410 400 0 1 {name=l131 lab=VSS}
N 3320 430 3320 450 {}
C {lab_pin.sym} 3320 450 0 1 {name=l132 lab=vhold_n}
T {stacked} 3500 380 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 3300 600 0 0 {name=hold_n_d W=1 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 3320 570 3320 550 {}
C {lab_pin.sym} 3320 550 0 1 {name=l133 lab=vhold_n}
C {lab_pin.sym} 3280 600 0 0 {name=l134 lab=hold}
N 3320 600 3410 600 {}
C {lab_pin.sym} 3410 600 0 1 {name=l135 lab=VSS}
N 3320 630 3320 650 {}
C {lab_pin.sym} 3320 650 0 1 {name=l136 lab=VSS}
T {stacked} 3500 580 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 3300 800 0 0 {name=eval_n_a W=1 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 3320 770 3320 750 {}
C {lab_pin.sym} 3320 750 0 1 {name=l137 lab=vdd_comp}
C {lab_pin.sym} 3280 800 0 0 {name=l138 lab=clk_n}
N 3320 800 3410 800 {}
C {lab_pin.sym} 3410 800 0 1 {name=l139 lab=vdd_comp}
N 3320 830 3320 850 {}
C {lab_pin.sym} 3320 850 0 1 {name=l140 lab=eval_n}
T {nand of clk_n and hold_n} 3500 780 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 3300 1000 0 0 {name=eval_n_b W=1 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 3320 970 3320 950 {}
C {lab_pin.sym} 3320 950 0 1 {name=l141 lab=vdd_comp}
C {lab_pin.sym} 3280 1000 0 0 {name=l142 lab=hold_n}
N 3320 1000 3410 1000 {}
C {lab_pin.sym} 3410 1000 0 1 {name=l143 lab=vdd_comp}
N 3320 1030 3320 1050 {}
C {lab_pin.sym} 3320 1050 0 1 {name=l144 lab=eval_n}
T {drives one inverter} 3500 980 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 3300 1200 0 0 {name=eval_n_c W=2 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 3320 1170 3320 1150 {}
C {lab_pin.sym} 3320 1150 0 1 {name=l145 lab=eval_n}
C {lab_pin.sym} 3280 1200 0 0 {name=l146 lab=clk_n}
N 3320 1200 3410 1200 {}
C {lab_pin.sym} 3410 1200 0 1 {name=l147 lab=VSS}
N 3320 1230 3320 1250 {}
C {lab_pin.sym} 3320 1250 0 1 {name=l148 lab=veval_n}
T {stacked, twice the width} 3500 1180 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 3300 1400 0 0 {name=eval_n_d W=2 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 3320 1370 3320 1350 {}
C {lab_pin.sym} 3320 1350 0 1 {name=l149 lab=veval_n}
C {lab_pin.sym} 3280 1400 0 0 {name=l150 lab=hold_n}
N 3320 1400 3410 1400 {}
C {lab_pin.sym} 3410 1400 0 1 {name=l151 lab=VSS}
N 3320 1430 3320 1450 {}
C {lab_pin.sym} 3320 1450 0 1 {name=l152 lab=VSS}
T {stacked} 3500 1380 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 3300 1600 0 0 {name=eval_a W=6 L=0.15 nf=3 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 3320 1570 3320 1550 {}
C {lab_pin.sym} 3320 1550 0 1 {name=l153 lab=eval}
C {lab_pin.sym} 3280 1600 0 0 {name=l154 lab=eval_n}
N 3320 1600 3410 1600 {}
C {lab_pin.sym} 3410 1600 0 1 {name=l155 lab=VSS}
N 3320 1630 3320 1650 {}
C {lab_pin.sym} 3320 1650 0 1 {name=l156 lab=VSS}
T {tail, reset gates and comp caps, about 150 fF in 0.1 ns} 3500 1580 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 3300 1800 0 0 {name=eval_b W=12 L=0.15 nf=6 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 3320 1770 3320 1750 {}
C {lab_pin.sym} 3320 1750 0 1 {name=l157 lab=vdd_comp}
C {lab_pin.sym} 3280 1800 0 0 {name=l158 lab=eval_n}
N 3320 1800 3410 1800 {}
C {lab_pin.sym} 3410 1800 0 1 {name=l159 lab=vdd_comp}
N 3320 1830 3320 1850 {}
C {lab_pin.sym} 3320 1850 0 1 {name=l160 lab=eval}
T {twice the nfet} 3500 1780 0 0 0.2 0.2 {}

T {nor SR latch, holds while set and reset are both low} 4340 -150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 0 0 0 {name=nor_q_a W=0.5 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 4420 -30 4420 -50 {}
C {lab_pin.sym} 4420 -50 0 1 {name=l161 lab=q}
C {lab_pin.sym} 4380 0 0 0 {name=l162 lab=reset}
N 4420 0 4510 0 {}
C {lab_pin.sym} 4510 0 0 1 {name=l163 lab=VSS}
N 4420 30 4420 50 {}
C {lab_pin.sym} 4420 50 0 1 {name=l164 lab=VSS}
T {small, drives one gate} 4600 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 4400 200 0 0 {name=nor_q_b W=0.5 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 4420 170 4420 150 {}
C {lab_pin.sym} 4420 150 0 1 {name=l165 lab=q}
C {lab_pin.sym} 4380 200 0 0 {name=l166 lab=q_n}
N 4420 200 4510 200 {}
C {lab_pin.sym} 4510 200 0 1 {name=l167 lab=VSS}
N 4420 230 4420 250 {}
C {lab_pin.sym} 4420 250 0 1 {name=l168 lab=VSS}
T {small} 4600 180 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 4400 400 0 0 {name=nor_q_c W=2 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 4420 370 4420 350 {}
C {lab_pin.sym} 4420 350 0 1 {name=l169 lab=vdd_comp}
C {lab_pin.sym} 4380 400 0 0 {name=l170 lab=reset}
N 4420 400 4510 400 {}
C {lab_pin.sym} 4510 400 0 1 {name=l171 lab=vdd_comp}
N 4420 430 4420 450 {}
C {lab_pin.sym} 4420 450 0 1 {name=l172 lab=vnor_q}
T {stacked, wide for a fast rising edge} 4600 380 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 4400 600 0 0 {name=nor_q_d W=2 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 4420 570 4420 550 {}
C {lab_pin.sym} 4420 550 0 1 {name=l173 lab=vnor_q}
C {lab_pin.sym} 4380 600 0 0 {name=l174 lab=q_n}
N 4420 600 4510 600 {}
C {lab_pin.sym} 4510 600 0 1 {name=l175 lab=vdd_comp}
N 4420 630 4420 650 {}
C {lab_pin.sym} 4420 650 0 1 {name=l176 lab=q}
T {stacked} 4600 580 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 4400 800 0 0 {name=nor_qn_a W=0.5 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 4420 770 4420 750 {}
C {lab_pin.sym} 4420 750 0 1 {name=l177 lab=q_n}
C {lab_pin.sym} 4380 800 0 0 {name=l178 lab=set}
N 4420 800 4510 800 {}
C {lab_pin.sym} 4510 800 0 1 {name=l179 lab=VSS}
N 4420 830 4420 850 {}
C {lab_pin.sym} 4420 850 0 1 {name=l180 lab=VSS}
T {as in the q gate} 4600 780 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 4400 1000 0 0 {name=nor_qn_b W=0.5 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 4420 970 4420 950 {}
C {lab_pin.sym} 4420 950 0 1 {name=l181 lab=q_n}
C {lab_pin.sym} 4380 1000 0 0 {name=l182 lab=q}
N 4420 1000 4510 1000 {}
C {lab_pin.sym} 4510 1000 0 1 {name=l183 lab=VSS}
N 4420 1030 4420 1050 {}
C {lab_pin.sym} 4420 1050 0 1 {name=l184 lab=VSS}
T {as in the q gate} 4600 980 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 4400 1200 0 0 {name=nor_qn_c W=2 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 4420 1170 4420 1150 {}
C {lab_pin.sym} 4420 1150 0 1 {name=l185 lab=vdd_comp}
C {lab_pin.sym} 4380 1200 0 0 {name=l186 lab=set}
N 4420 1200 4510 1200 {}
C {lab_pin.sym} 4510 1200 0 1 {name=l187 lab=vdd_comp}
N 4420 1230 4420 1250 {}
C {lab_pin.sym} 4420 1250 0 1 {name=l188 lab=vnor_qn}
T {as in the q gate} 4600 1180 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 4400 1400 0 0 {name=nor_qn_d W=2 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 4420 1370 4420 1350 {}
C {lab_pin.sym} 4420 1350 0 1 {name=l189 lab=vnor_qn}
C {lab_pin.sym} 4380 1400 0 0 {name=l190 lab=q}
N 4420 1400 4510 1400 {}
C {lab_pin.sym} 4510 1400 0 1 {name=l191 lab=vdd_comp}
N 4420 1430 4420 1450 {}
C {lab_pin.sym} 4420 1450 0 1 {name=l192 lab=q_n}
T {as in the q gate} 4600 1380 0 0 0.2 0.2 {}

T {output inverter} 4340 1560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1900 0 0 {name=out_n W=1 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 4420 1870 4420 1850 {}
C {lab_pin.sym} 4420 1850 0 1 {name=l193 lab=cmp}
C {lab_pin.sym} 4380 1900 0 0 {name=l194 lab=q_n}
N 4420 1900 4510 1900 {}
C {lab_pin.sym} 4510 1900 0 1 {name=l195 lab=VSS}
N 4420 1930 4420 1950 {}
C {lab_pin.sym} 4420 1950 0 1 {name=l196 lab=VSS}
T {one standard-cell input and its wire} 4600 1880 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 4400 1700 0 0 {name=out_p W=2 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 4420 1670 4420 1650 {}
C {lab_pin.sym} 4420 1650 0 1 {name=l197 lab=vdd_comp}
C {lab_pin.sym} 4380 1700 0 0 {name=l198 lab=q_n}
N 4420 1700 4510 1700 {}
C {lab_pin.sym} 4510 1700 0 1 {name=l199 lab=vdd_comp}
N 4420 1730 4420 1750 {}
C {lab_pin.sym} 4420 1750 0 1 {name=l200 lab=cmp}
T {twice the nfet} 4600 1680 0 0 0.2 0.2 {}

T {wire estimates, removed once the extracted netlist replaces them} 0 2490 0 0 0.25 0.25 {}
C {capa.sym} 0 2600 0 0 {name=cw_filt1_p value=2f}
N 0 2570 0 2550 {}
C {lab_pin.sym} 0 2550 0 1 {name=l201 lab=vfilt1_p}
N 0 2630 0 2650 {}
C {lab_pin.sym} 0 2650 0 1 {name=l202 lab=VSS}
C {capa.sym} 250 2600 0 0 {name=cw_filt1_n value=2f}
N 250 2570 250 2550 {}
C {lab_pin.sym} 250 2550 0 1 {name=l203 lab=vfilt1_n}
N 250 2630 250 2650 {}
C {lab_pin.sym} 250 2650 0 1 {name=l204 lab=VSS}
C {capa.sym} 500 2600 0 0 {name=cw_filt2_p value=2f}
N 500 2570 500 2550 {}
C {lab_pin.sym} 500 2550 0 1 {name=l205 lab=vfilt2_p}
N 500 2630 500 2650 {}
C {lab_pin.sym} 500 2650 0 1 {name=l206 lab=VSS}
C {capa.sym} 750 2600 0 0 {name=cw_filt2_n value=2f}
N 750 2570 750 2550 {}
C {lab_pin.sym} 750 2550 0 1 {name=l207 lab=vfilt2_n}
N 750 2630 750 2650 {}
C {lab_pin.sym} 750 2650 0 1 {name=l208 lab=VSS}
C {capa.sym} 1000 2600 0 0 {name=cw_clk_n value=1f}
N 1000 2570 1000 2550 {}
C {lab_pin.sym} 1000 2550 0 1 {name=l209 lab=clk_n}
N 1000 2630 1000 2650 {}
C {lab_pin.sym} 1000 2650 0 1 {name=l210 lab=VSS}
C {capa.sym} 1250 2600 0 0 {name=cw_eval_n value=1f}
N 1250 2570 1250 2550 {}
C {lab_pin.sym} 1250 2550 0 1 {name=l211 lab=eval_n}
N 1250 2630 1250 2650 {}
C {lab_pin.sym} 1250 2650 0 1 {name=l212 lab=VSS}
C {capa.sym} 1500 2600 0 0 {name=cw_eval value=4f}
N 1500 2570 1500 2550 {}
C {lab_pin.sym} 1500 2550 0 1 {name=l213 lab=eval}
N 1500 2630 1500 2650 {}
C {lab_pin.sym} 1500 2650 0 1 {name=l214 lab=VSS}
C {capa.sym} 1750 2600 0 0 {name=cw_done_n value=1f}
N 1750 2570 1750 2550 {}
C {lab_pin.sym} 1750 2550 0 1 {name=l215 lab=done_n}
N 1750 2630 1750 2650 {}
C {lab_pin.sym} 1750 2650 0 1 {name=l216 lab=VSS}
C {capa.sym} 2000 2600 0 0 {name=cw_hold value=1f}
N 2000 2570 2000 2550 {}
C {lab_pin.sym} 2000 2550 0 1 {name=l217 lab=hold}
N 2000 2630 2000 2650 {}
C {lab_pin.sym} 2000 2650 0 1 {name=l218 lab=VSS}
C {capa.sym} 2250 2600 0 0 {name=cw_hold_n value=1f}
N 2250 2570 2250 2550 {}
C {lab_pin.sym} 2250 2550 0 1 {name=l219 lab=hold_n}
N 2250 2630 2250 2650 {}
C {lab_pin.sym} 2250 2650 0 1 {name=l220 lab=VSS}
C {capa.sym} 2500 2600 0 0 {name=cw_vdone value=0.5f}
N 2500 2570 2500 2550 {}
C {lab_pin.sym} 2500 2550 0 1 {name=l221 lab=vdone}
N 2500 2630 2500 2650 {}
C {lab_pin.sym} 2500 2650 0 1 {name=l222 lab=VSS}
C {capa.sym} 2750 2600 0 0 {name=cw_vhold value=0.5f}
N 2750 2570 2750 2550 {}
C {lab_pin.sym} 2750 2550 0 1 {name=l223 lab=vhold}
N 2750 2630 2750 2650 {}
C {lab_pin.sym} 2750 2650 0 1 {name=l224 lab=VSS}
C {capa.sym} 3000 2600 0 0 {name=cw_vhold_n value=0.5f}
N 3000 2570 3000 2550 {}
C {lab_pin.sym} 3000 2550 0 1 {name=l225 lab=vhold_n}
N 3000 2630 3000 2650 {}
C {lab_pin.sym} 3000 2650 0 1 {name=l226 lab=VSS}
C {capa.sym} 0 2850 0 0 {name=cw_veval_n value=0.5f}
N 0 2820 0 2800 {}
C {lab_pin.sym} 0 2800 0 1 {name=l227 lab=veval_n}
N 0 2880 0 2900 {}
C {lab_pin.sym} 0 2900 0 1 {name=l228 lab=VSS}
C {capa.sym} 250 2850 0 0 {name=cw_tail value=3f}
N 250 2820 250 2800 {}
C {lab_pin.sym} 250 2800 0 1 {name=l229 lab=vtail}
N 250 2880 250 2900 {}
C {lab_pin.sym} 250 2900 0 1 {name=l230 lab=VSS}
C {capa.sym} 500 2850 0 0 {name=cw_drain_p value=2f}
N 500 2820 500 2800 {}
C {lab_pin.sym} 500 2800 0 1 {name=l231 lab=vdrain_p}
N 500 2880 500 2900 {}
C {lab_pin.sym} 500 2900 0 1 {name=l232 lab=VSS}
C {capa.sym} 750 2850 0 0 {name=cw_drain_n value=2f}
N 750 2820 750 2800 {}
C {lab_pin.sym} 750 2800 0 1 {name=l233 lab=vdrain_n}
N 750 2880 750 2900 {}
C {lab_pin.sym} 750 2900 0 1 {name=l234 lab=VSS}
C {capa.sym} 1000 2850 0 0 {name=cw_set_n value=2f}
N 1000 2820 1000 2800 {}
C {lab_pin.sym} 1000 2800 0 1 {name=l235 lab=set_n}
N 1000 2880 1000 2900 {}
C {lab_pin.sym} 1000 2900 0 1 {name=l236 lab=VSS}
C {capa.sym} 1250 2850 0 0 {name=cw_reset_n value=2f}
N 1250 2820 1250 2800 {}
C {lab_pin.sym} 1250 2800 0 1 {name=l237 lab=reset_n}
N 1250 2880 1250 2900 {}
C {lab_pin.sym} 1250 2900 0 1 {name=l238 lab=VSS}
C {capa.sym} 1500 2850 0 0 {name=cw_set value=1f}
N 1500 2820 1500 2800 {}
C {lab_pin.sym} 1500 2800 0 1 {name=l239 lab=set}
N 1500 2880 1500 2900 {}
C {lab_pin.sym} 1500 2900 0 1 {name=l240 lab=VSS}
C {capa.sym} 1750 2850 0 0 {name=cw_reset value=1f}
N 1750 2820 1750 2800 {}
C {lab_pin.sym} 1750 2800 0 1 {name=l241 lab=reset}
N 1750 2880 1750 2900 {}
C {lab_pin.sym} 1750 2900 0 1 {name=l242 lab=VSS}
C {capa.sym} 2000 2850 0 0 {name=cw_nor_q value=0.5f}
N 2000 2820 2000 2800 {}
C {lab_pin.sym} 2000 2800 0 1 {name=l243 lab=vnor_q}
N 2000 2880 2000 2900 {}
C {lab_pin.sym} 2000 2900 0 1 {name=l244 lab=VSS}
C {capa.sym} 2250 2850 0 0 {name=cw_nor_qn value=0.5f}
N 2250 2820 2250 2800 {}
C {lab_pin.sym} 2250 2800 0 1 {name=l245 lab=vnor_qn}
N 2250 2880 2250 2900 {}
C {lab_pin.sym} 2250 2900 0 1 {name=l246 lab=VSS}
C {capa.sym} 2500 2850 0 0 {name=cw_q value=1f}
N 2500 2820 2500 2800 {}
C {lab_pin.sym} 2500 2800 0 1 {name=l247 lab=q}
N 2500 2880 2500 2900 {}
C {lab_pin.sym} 2500 2900 0 1 {name=l248 lab=VSS}
C {capa.sym} 2750 2850 0 0 {name=cw_q_n value=1f}
N 2750 2820 2750 2800 {}
C {lab_pin.sym} 2750 2800 0 1 {name=l249 lab=q_n}
N 2750 2880 2750 2900 {}
C {lab_pin.sym} 2750 2900 0 1 {name=l250 lab=VSS}
C {capa.sym} 3000 2850 0 0 {name=cw_cmp value=3f}
N 3000 2820 3000 2800 {}
C {lab_pin.sym} 3000 2800 0 1 {name=l251 lab=cmp}
N 3000 2880 3000 2900 {}
C {lab_pin.sym} 3000 2900 0 1 {name=l252 lab=VSS}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 5000 -1000 0 0 {name=m_off W=20 L=0.15 nf=4 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8_hvt}
N 5020 -1030 5020 -1050 {}
C {lab_pin.sym} 5020 -1050 0 1 {name=l253 lab=VDD}
C {lab_pin.sym} 4980 -1000 0 0 {name=l254 lab=en_n}
N 5020 -1000 5110 -1000 {}
C {lab_pin.sym} 5110 -1000 0 1 {name=l255 lab=VDD}
N 5020 -970 5020 -950 {}
C {lab_pin.sym} 5020 -950 0 1 {name=l256 lab=vdd_comp}
T {power-down header, open while en_n is high. Without it the comparator's static gates leak
0.87 uA at ff_hot, most of the lane's budget of 1 uA. The clock is gated after the search, so
the header carries the precharge and regeneration currents only while the search runs} 5200 -1020 0 0 0.2 0.2 {}
