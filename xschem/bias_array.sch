v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_array, one 20 uA reference mirrored to the 32 lanes of the array
1.62 to 1.98 V, 0.66 mA at tt: the 20 uA drawn out of ibias and a copy of it for each lane
low-voltage cascode pfet mirror with no fold, so that a lane's current does not move with the supply
each ibias_lane sits one nfet Vgs above its lane's VSS, 0.84 V at tt and up to 0.92 V at ss, 85 C with the rails' IR drop
en[k] low opens copy k, and the off lane then draws leakage only
matched: mp_ref with the mp_copy, mp_cascode_ref with the mp_cascode, msw_ref with the msw} -700 -560 0 0 0.3 0.3 {}
T {nrd and nrs are the models' own 0.14 / W on every fet. The symbols' 0.29 / W
would about double the source and drain resistance and change the circuit.} -700 -330 0 0 0.2 0.2 {}
C {iopin.sym} -560 -200 0 0 {name=p1 lab=ibias}
C {ipin.sym} -540 -160 0 0 {name=p2 lab=en[31:0]}
C {opin.sym} -560 -120 0 0 {name=p3 lab=ibias_lane[31:0]}
C {iopin.sym} -560 -80 0 0 {name=p4 lab=VDD}
C {iopin.sym} -560 -40 0 0 {name=p5 lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=mp_ref W=42 L=5 nf=2 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8_lvt}
N 20 -30 20 -50 {}
C {lab_pin.sym} 20 -50 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vmirror}
N 20 0 110 0 {}
C {lab_pin.sym} 110 0 0 1 {name=l3 lab=VDD}
N 20 30 20 50 {}
C {lab_pin.sym} 20 50 0 1 {name=l4 lab=vdrain_ref}
T {the 20 uA diode of the mirror, identical to every copy} 200 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=msw_ref W=8 L=0.5 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8_lvt}
N 20 170 20 150 {}
C {lab_pin.sym} 20 150 0 1 {name=l5 lab=vdrain_ref}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=VSS}
N 20 200 110 200 {}
C {lab_pin.sym} 110 200 0 1 {name=l7 lab=VDD}
N 20 230 20 250 {}
C {lab_pin.sym} 20 250 0 1 {name=l8 lab=vcascode_ref}
T {always on, so that the reference drops what a closed copy switch drops} 200 180 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=mp_cascode_ref W=32 L=0.5 nf=4 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8_lvt}
N 20 370 20 350 {}
C {lab_pin.sym} 20 350 0 1 {name=l9 lab=vcascode_ref}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=ibias}
N 20 400 110 400 {}
C {lab_pin.sym} 110 400 0 1 {name=l11 lab=VDD}
N 20 430 20 450 {}
C {lab_pin.sym} 20 450 0 1 {name=l12 lab=vmirror}
T {same as the copies' cascodes} 200 380 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 600 2 0 {name=r_cascode W=0.35 L=10 model=res_high_po}
N 0 570 0 550 {}
C {lab_pin.sym} 0 550 0 1 {name=l13 lab=vmirror}
N 0 630 0 650 {}
C {lab_pin.sym} 0 650 0 1 {name=l14 lab=ibias}
N 20 600 110 600 {}
C {lab_pin.sym} 110 600 0 1 {name=l15 lab=VSS}
T {10 kOhm: the reference's own 20 uA sets the cascode gate 0.22 V below vmirror at tt.
The copies' drains then sit 0.13 to 0.15 V above Vdsat, and the reference cascode
keeps 60 mV above its own at ff, 85 C, where the mirror's Vsg is lowest} 200 580 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=mp_copy[31:0] W=42 L=5 nf=2 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8_lvt}
N 20 770 20 750 {}
C {lab_pin.sym} 20 750 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l17 lab=vmirror}
N 20 800 110 800 {}
C {lab_pin.sym} 110 800 0 1 {name=l18 lab=VDD}
N 20 830 20 850 {}
C {lab_pin.sym} 20 850 0 1 {name=l19 lab=vdrain[31:0]}
T {210 um2 at 0.3 V of overdrive: 0.9 to 1.3 % at 3 sigma over the 32 lanes in five samples at tt,
where 34 um2 gives about 3 %, as the kit's Vt mismatch of pfet_01v8_lvt is 10.9 mV um.
Vdsat 0.21 to 0.32 V over the corners. One instance each, so that every copy draws its own mismatch} 200 780 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=msw[31:0] W=8 L=0.5 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8_lvt}
N 20 970 20 950 {}
C {lab_pin.sym} 20 950 0 1 {name=l20 lab=vdrain[31:0]}
C {lab_pin.sym} -20 1000 0 0 {name=l21 lab=vswitch_gate[31:0]}
N 20 1000 110 1000 {}
C {lab_pin.sym} 110 1000 0 1 {name=l22 lab=VDD}
N 20 1030 20 1050 {}
C {lab_pin.sym} 20 1050 0 1 {name=l23 lab=vcascode[31:0]}
T {between copy and cascode, where it sees 1.2 V of gate drive or more: 11 to 32 mV at 20 uA.
L = 0.5 keeps the off copy's leakage at 61 nA at ff, 85 C, where L = 0.35 leaks 0.6 uA} 200 980 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=mp_cascode[31:0] W=32 L=0.5 nf=4 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8_lvt}
N 20 1170 20 1150 {}
C {lab_pin.sym} 20 1150 0 1 {name=l24 lab=vcascode[31:0]}
C {lab_pin.sym} -20 1200 0 0 {name=l25 lab=ibias}
N 20 1200 110 1200 {}
C {lab_pin.sym} 110 1200 0 1 {name=l26 lab=VDD}
N 20 1230 20 1250 {}
C {lab_pin.sym} 20 1250 0 1 {name=l27 lab=ibias_lane[31:0]}
T {wide for a low Vdsat, 0.08 to 0.15 V: at ss, 85 C, 1.62 V the cascode of the lane
whose ibias sits highest keeps 117 mV above it} 200 1180 0 0 0.2 0.2 {}

C {sky130_stdcells/inv_1.sym} 0 1400 0 0 {name=xinv_en[31:0] VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 1400 0 0 {name=l28 lab=en[31:0]}
C {lab_pin.sym} 40 1400 0 1 {name=l29 lab=di_en_n[31:0]}
T {kit inverter: en high closes the pfet switch} 200 1380 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 1600 2 0 {name=r_edge[31:0] W=0.35 L=48 model=res_high_po}
N 0 1570 0 1550 {}
C {lab_pin.sym} 0 1550 0 1 {name=l30 lab=di_en_n[31:0]}
N 0 1630 0 1650 {}
C {lab_pin.sym} 0 1650 0 1 {name=l31 lab=vswitch_gate[31:0]}
N 20 1600 110 1600 {}
C {lab_pin.sym} 110 1600 0 1 {name=l32 lab=VSS}
T {50 kOhm with c_edge, 20 ns on the switch gate: the copy's channel charge then reaches
the shared lines slowly, and the other lanes move by 0.1 uA instead of 0.6 uA} 200 1580 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=c_edge[31:0] W=8 L=6 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 20 1770 20 1750 {}
C {lab_pin.sym} 20 1750 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} -20 1800 0 0 {name=l34 lab=vswitch_gate[31:0]}
N 20 1800 110 1800 {}
C {lab_pin.sym} 110 1800 0 1 {name=l35 lab=VSS}
N 20 1830 20 1850 {}
C {lab_pin.sym} 20 1850 0 1 {name=l36 lab=VSS}
T {0.4 pF, inverted over the range where the switch turns} 200 1780 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 0 {name=cm_decap[15:0] W=40 L=10 nf=4 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8_lvt}
N 1120 -30 1120 -50 {}
C {lab_pin.sym} 1120 -50 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1080 0 0 0 {name=l38 lab=vmirror}
N 1120 0 1210 0 {}
C {lab_pin.sym} 1210 0 0 1 {name=l39 lab=VDD}
N 1120 30 1120 50 {}
C {lab_pin.sym} 1120 50 0 1 {name=l40 lab=VDD}
T {about 50 pF to VDD, which the copies' Vsg is taken against.
Half of it lets the other lanes move by 0.13 uA when a copy opens or closes} 1300 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 200 0 0 {name=cc_decap[3:0] W=40 L=10 nf=4 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8_lvt}
N 1120 170 1120 150 {}
C {lab_pin.sym} 1120 150 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1080 200 0 0 {name=l42 lab=ibias}
N 1120 200 1210 200 {}
C {lab_pin.sym} 1210 200 0 1 {name=l43 lab=VDD}
N 1120 230 1120 250 {}
C {lab_pin.sym} 1120 250 0 1 {name=l44 lab=VDD}
T {about 13 pF on the cascode gate line} 1300 180 0 0 0.2 0.2 {}

C {capa.sym} 1100 650 0 0 {name=cw_vmirror value=50f}
N 1100 620 1100 600 {}
C {lab_pin.sym} 1100 600 0 1 {name=l45 lab=vmirror}
N 1100 680 1100 700 {}
C {lab_pin.sym} 1100 700 0 1 {name=l46 lab=VSS}

C {capa.sym} 1350 650 0 0 {name=cw_ibias value=50f}
N 1350 620 1350 600 {}
C {lab_pin.sym} 1350 600 0 1 {name=l47 lab=ibias}
N 1350 680 1350 700 {}
C {lab_pin.sym} 1350 700 0 1 {name=l48 lab=VSS}

C {capa.sym} 1600 650 0 0 {name=cw_vdrain_ref value=2f}
N 1600 620 1600 600 {}
C {lab_pin.sym} 1600 600 0 1 {name=l49 lab=vdrain_ref}
N 1600 680 1600 700 {}
C {lab_pin.sym} 1600 700 0 1 {name=l50 lab=VSS}

C {capa.sym} 1850 650 0 0 {name=cw_vcascode_ref value=2f}
N 1850 620 1850 600 {}
C {lab_pin.sym} 1850 600 0 1 {name=l51 lab=vcascode_ref}
N 1850 680 1850 700 {}
C {lab_pin.sym} 1850 700 0 1 {name=l52 lab=VSS}

C {capa.sym} 2100 650 0 0 {name=cw_vdrain[31:0] value=2f}
N 2100 620 2100 600 {}
C {lab_pin.sym} 2100 600 0 1 {name=l53 lab=vdrain[31:0]}
N 2100 680 2100 700 {}
C {lab_pin.sym} 2100 700 0 1 {name=l54 lab=VSS}

C {capa.sym} 2350 650 0 0 {name=cw_vcascode[31:0] value=2f}
N 2350 620 2350 600 {}
C {lab_pin.sym} 2350 600 0 1 {name=l55 lab=vcascode[31:0]}
N 2350 680 2350 700 {}
C {lab_pin.sym} 2350 700 0 1 {name=l56 lab=VSS}

C {capa.sym} 2600 650 0 0 {name=cw_di_en_n[31:0] value=2f}
N 2600 620 2600 600 {}
C {lab_pin.sym} 2600 600 0 1 {name=l57 lab=di_en_n[31:0]}
N 2600 680 2600 700 {}
C {lab_pin.sym} 2600 700 0 1 {name=l58 lab=VSS}

C {capa.sym} 2850 650 0 0 {name=cw_vswitch_gate[31:0] value=2f}
N 2850 620 2850 600 {}
C {lab_pin.sym} 2850 600 0 1 {name=l59 lab=vswitch_gate[31:0]}
N 2850 680 2850 700 {}
C {lab_pin.sym} 2850 700 0 1 {name=l60 lab=VSS}

T {wire estimates, removed once the extracted netlist replaces them} 1100 760 0 0 0.2 0.2 {}
