v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa, lvt pair with resistor loads, tail trimmed by a common-mode loop to a replica limiter inverter
1.62 to 1.98 V, 0.35 mA at tt with its replica and common-mode amplifier
common-mode loop phase margin 45 deg at least} -700 -440 0 0 0.3 0.3 {}
T {nrd and nrs are the models' own 0.14 / W on every fet. The symbols' 0.29 / W
would about double the source and drain resistance and change the circuit.} -700 -250 0 0 0.2 0.2 {}
C {ipin.sym} -540 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -540 40 0 0 {name=p2 lab=inn}
C {opin.sym} -560 80 0 0 {name=p3 lab=outp}
C {opin.sym} -560 120 0 0 {name=p4 lab=outn}
C {opin.sym} -560 160 0 0 {name=p5 lab=cms}
C {ipin.sym} -540 200 0 0 {name=p6 lab=cmr}
C {ipin.sym} -540 240 0 0 {name=p7 lab=vbn}
C {iopin.sym} -560 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -560 320 0 0 {name=p9 lab=VSS}
C {ipin.sym} -540 360 0 0 {name=p10 lab=en_n}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=m_inp W=30 L=0.35 nf=6 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8_lvt}
N 20 -30 20 -50 {}
C {lab_pin.sym} 20 -50 0 1 {name=l1 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
N 20 0 110 0 {}
C {lab_pin.sym} 110 0 0 1 {name=l3 lab=VSS}
N 20 30 20 50 {}
C {lab_pin.sym} 20 50 0 1 {name=l4 lab=vtail}
T {input pair, matched, lvt at 5 uA/um so that the tail keeps 0.2 V below the TIA's 0.85 V output} 200 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=m_inn W=30 L=0.35 nf=6 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8_lvt}
N 20 170 20 150 {}
C {lab_pin.sym} 20 150 0 1 {name=l5 lab=outp}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=inn}
N 20 200 110 200 {}
C {lab_pin.sym} 110 200 0 1 {name=l7 lab=VSS}
N 20 230 20 250 {}
C {lab_pin.sym} 20 250 0 1 {name=l8 lab=vtail}
T {matched to m_inp} 200 180 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 400 2 0 {name=r_lp W=0.69 L=12.2 model=res_high_po}
N 0 370 0 350 {}
C {lab_pin.sym} 0 350 0 1 {name=l9 lab=VDD}
N 0 430 0 450 {}
C {lab_pin.sym} 0 450 0 1 {name=l10 lab=outp}
N 20 400 110 400 {}
C {lab_pin.sym} 110 400 0 1 {name=l11 lab=VSS}
T {loads, about 6.3 kOhm, drop 0.95 V at 0.15 mA a side to sit at the limiter's switching point, matched} 200 380 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 600 2 0 {name=r_ln W=0.69 L=12.2 model=res_high_po}
N 0 570 0 550 {}
C {lab_pin.sym} 0 550 0 1 {name=l12 lab=VDD}
N 0 630 0 650 {}
C {lab_pin.sym} 0 650 0 1 {name=l13 lab=outn}
N 20 600 110 600 {}
C {lab_pin.sym} 110 600 0 1 {name=l14 lab=VSS}
T {matched to r_lp} 200 580 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=m_tail W=80 L=0.25 nf=16 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 20 770 20 750 {}
C {lab_pin.sym} 20 750 0 1 {name=l15 lab=vtail}
C {lab_pin.sym} -20 800 0 0 {name=l16 lab=vbn}
N 20 800 110 800 {}
C {lab_pin.sym} 110 800 0 1 {name=l17 lab=VSS}
N 20 830 20 850 {}
C {lab_pin.sym} 20 850 0 1 {name=l18 lab=VSS}
T {tail, about 0.15 mA fixed from vbn, ten times bias's mn_ref. Wide and short for a Vdsat near 0.09 V,
so that it keeps about 0.1 V of margin at ff, 85 C with an 11 uA light, where the tail sits at 0.18 V} 200 780 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=m_trim W=80 L=0.25 nf=16 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 20 970 20 950 {}
C {lab_pin.sym} 20 950 0 1 {name=l19 lab=vtail}
C {lab_pin.sym} -20 1000 0 0 {name=l20 lab=vcmfb}
N 20 1000 110 1000 {}
C {lab_pin.sym} 110 1000 0 1 {name=l21 lab=VSS}
N 20 1030 20 1050 {}
C {lab_pin.sym} 20 1050 0 1 {name=l22 lab=VSS}
T {0.1 to 0.3 mA more from the common-mode loop, same device as m_tail for the same margin} 200 980 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 1200 2 0 {name=r_sp W=0.35 L=40 model=res_high_po}
N 0 1170 0 1150 {}
C {lab_pin.sym} 0 1150 0 1 {name=l23 lab=outp}
N 0 1230 0 1250 {}
C {lab_pin.sym} 0 1250 0 1 {name=l24 lab=cms}
N 20 1200 110 1200 {}
C {lab_pin.sym} 110 1200 0 1 {name=l25 lab=VSS}
T {output common mode, sensed by two large resistors, matched} 200 1180 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 1400 2 0 {name=r_sn W=0.35 L=40 model=res_high_po}
N 0 1370 0 1350 {}
C {lab_pin.sym} 0 1350 0 1 {name=l26 lab=outn}
N 0 1430 0 1450 {}
C {lab_pin.sym} 0 1450 0 1 {name=l27 lab=cms}
N 20 1400 110 1400 {}
C {lab_pin.sym} 110 1400 0 1 {name=l28 lab=VSS}
T {matched to r_sp} 200 1380 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=m_repn W=0.7 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8_lvt}
N 1120 -30 1120 -50 {}
C {lab_pin.sym} 1120 -50 0 1 {name=l29 lab=vsw}
C {lab_pin.sym} 1080 0 0 0 {name=l30 lab=vsw}
N 1120 0 1210 0 {}
C {lab_pin.sym} 1210 0 0 1 {name=l31 lab=VSS}
N 1120 30 1120 50 {}
C {lab_pin.sym} 1120 50 0 1 {name=l32 lab=VSS}
T {replica of the limiter's main inverter, input tied to output, gives its switching point
same size, device and orientation as m_mnp in la_stage, lvt as it is} 1300 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=m_repp W=1.4 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 1120 170 1120 150 {}
C {lab_pin.sym} 1120 150 0 1 {name=l33 lab=vdd_rep}
C {lab_pin.sym} 1080 200 0 0 {name=l34 lab=vsw}
N 1120 200 1210 200 {}
C {lab_pin.sym} 1210 200 0 1 {name=l35 lab=VDD}
N 1120 230 1120 250 {}
C {lab_pin.sym} 1120 250 0 1 {name=l36 lab=vsw}
T {replica pfet, same size and orientation as m_mpp in la_stage} 1300 180 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 400 0 0 {name=m_cmp W=3 L=0.5 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8_lvt}
N 1120 370 1120 350 {}
C {lab_pin.sym} 1120 350 0 1 {name=l37 lab=vmir}
C {lab_pin.sym} 1080 400 0 0 {name=l38 lab=cmr}
N 1120 400 1210 400 {}
C {lab_pin.sym} 1210 400 0 1 {name=l39 lab=VSS}
N 1120 430 1120 450 {}
C {lab_pin.sym} 1120 450 0 1 {name=l40 lab=vcmtail}
T {common-mode amplifier, cmr high raises vcmfb and so the tail current, matched pair.
lvt, because its inputs sit at the replica's 0.72 V at ss, -40 C, 1.62 V. 3 um: at 2 um its tail
keeps only 50 mV there, and at 4 um the gates load the sense resistors and the loop falls from
58 to 53 deg at ff_cold on the schematic} 1300 380 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 600 0 0 {name=m_cmn W=3 L=0.5 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8_lvt}
N 1120 570 1120 550 {}
C {lab_pin.sym} 1120 550 0 1 {name=l41 lab=vcmfb}
C {lab_pin.sym} 1080 600 0 0 {name=l42 lab=vsw}
N 1120 600 1210 600 {}
C {lab_pin.sym} 1210 600 0 1 {name=l43 lab=VSS}
N 1120 630 1120 650 {}
C {lab_pin.sym} 1120 650 0 1 {name=l44 lab=vcmtail}
T {matched to m_cmp} 1300 580 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1100 800 0 0 {name=m_cmld W=2 L=0.5 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 1120 770 1120 750 {}
C {lab_pin.sym} 1120 750 0 1 {name=l45 lab=vdd_rep}
C {lab_pin.sym} 1080 800 0 0 {name=l46 lab=vmir}
N 1120 800 1210 800 {}
C {lab_pin.sym} 1210 800 0 1 {name=l47 lab=VDD}
N 1120 830 1120 850 {}
C {lab_pin.sym} 1120 850 0 1 {name=l48 lab=vmir}
T {mirror load, matched pair} 1300 780 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1100 1000 0 0 {name=m_cmlo W=2 L=0.5 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 1120 970 1120 950 {}
C {lab_pin.sym} 1120 950 0 1 {name=l49 lab=vdd_rep}
C {lab_pin.sym} 1080 1000 0 0 {name=l50 lab=vmir}
N 1120 1000 1210 1000 {}
C {lab_pin.sym} 1210 1000 0 1 {name=l51 lab=VDD}
N 1120 1030 1120 1050 {}
C {lab_pin.sym} 1120 1050 0 1 {name=l52 lab=vcmfb}
T {matched to m_cmld} 1300 980 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1100 1200 0 0 {name=m_cmtail W=2 L=0.25 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 1120 1170 1120 1150 {}
C {lab_pin.sym} 1120 1150 0 1 {name=l53 lab=vcmtail}
C {lab_pin.sym} 1080 1200 0 0 {name=l54 lab=vbn}
N 1120 1200 1210 1200 {}
C {lab_pin.sym} 1210 1200 0 1 {name=l55 lab=VSS}
N 1120 1230 1120 1250 {}
C {lab_pin.sym} 1120 1250 0 1 {name=l56 lab=VSS}
T {common-mode amplifier tail from vbn, 3 to 4 uA, low so that the pair's Vgs leaves it 67 mV at ss_cold} 1300 1180 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1400 0 0 {name=c_cm W=15.5 L=15.5 MF=1 model=cap_mim_m3_1}
N 1100 1370 1100 1350 {}
C {lab_pin.sym} 1100 1350 0 1 {name=l57 lab=vcmfb}
N 1100 1430 1100 1450 {}
C {lab_pin.sym} 1100 1450 0 1 {name=l58 lab=VSS}
T {dominant pole of the common-mode loop, 0.49 pF: 60 deg at ff, -40 C, 1.98 V with high R and C, where 0.25 pF gave 42} 1300 1380 0 0 0.2 0.2 {}

T {no estimated wire loads: the core is drawn (layout/core.tcl), and the benches simulate its extraction} 0 1650 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 0 0 0 {name=m_repoff W=13 L=0.15 nf=2 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8_hvt}
N 2220 -30 2220 -50 {}
C {lab_pin.sym} 2220 -50 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 2180 0 0 0 {name=l60 lab=en_n}
N 2220 0 2310 0 {}
C {lab_pin.sym} 2310 0 0 1 {name=l61 lab=VDD}
N 2220 30 2220 50 {}
C {lab_pin.sym} 2220 50 0 1 {name=l62 lab=vdd_rep}
T {power-down switch of the replica, open while en_n is high. Sized to the limiter stage's header
for the replica's and the common-mode loads' 30 uA, so that both drop the same and the switching point still matches.
The common-mode loads hang from it too: from VDD their path ran through m_cmn into the held vcmfb,
0.6 uA at ff_hot} 2400 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=m_cmoff W=0.42 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 2220 270 2220 250 {}
C {lab_pin.sym} 2220 250 0 1 {name=l63 lab=vcmfb}
C {lab_pin.sym} 2180 300 0 0 {name=l64 lab=en_n}
N 2220 300 2310 300 {}
C {lab_pin.sym} 2310 300 0 1 {name=l65 lab=VSS}
N 2220 330 2220 350 {}
C {lab_pin.sym} 2220 350 0 1 {name=l66 lab=VSS}
T {holds vcmfb low while powered down: with the amplifier's tail off the node would float,
and the trim device could then draw current through the loads} 2400 280 0 0 0.2 0.2 {}
