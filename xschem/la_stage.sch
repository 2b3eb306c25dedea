v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {la_stage, pseudo-differential inverter stage with diode and cross-coupled loads
1.62 to 1.98 V, 0.22 mA at tt, switching near 0.81 V
every device on the outn side is matched to its twin on the outp side} -700 -420 0 0 0.3 0.3 {}
T {nrd and nrs are the models' own 0.14 / W on every fet. The symbols' 0.29 / W
would about double the source and drain resistance and change the circuit.} -700 -250 0 0 0.2 0.2 {}
T {load nfets would fall below the 0.42 um minimum width, so they keep their W/L at twice the
width and length, as two 0.15 um devices in series. A single longer device has a lower
threshold than the main nfets, and at ss and -40 C the stage then lost half its gain or
came close to latching.} -700 -150 0 0 0.2 0.2 {}
C {ipin.sym} -540 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -540 40 0 0 {name=p2 lab=inn}
C {opin.sym} -560 80 0 0 {name=p3 lab=outp}
C {opin.sym} -560 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -560 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -560 200 0 0 {name=p6 lab=VSS}
C {ipin.sym} -540 240 0 0 {name=p7 lab=en_n}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -250 0 0 {name=m_off W=40 L=0.15 nf=8 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8_hvt}
N 20 -280 20 -300 {}
C {lab_pin.sym} 20 -300 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} -20 -250 0 0 {name=l70 lab=en_n}
N 20 -250 110 -250 {}
C {lab_pin.sym} 110 -250 0 1 {name=l71 lab=VDD}
N 20 -220 20 -200 {}
C {lab_pin.sym} 20 -200 0 1 {name=l72 lab=vdd_stage}
T {power-down header, open while en_n is high. About 9 mV at tt with the stage balanced, and the replica's
header in the PA drops the same, so the common mode still lands on the switching point.
hvt: a pfet_01v8 of this width leaks 0.43 uA at ff_hot while open, the hvt device 0.2 nA} 200 -270 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=m_mnp W=0.7 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8_lvt}
N 20 170 20 150 {}
C {lab_pin.sym} 20 150 0 1 {name=l1 lab=outn}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=inp}
N 20 200 110 200 {}
C {lab_pin.sym} 110 200 0 1 {name=l3 lab=VSS}
N 20 230 20 250 {}
C {lab_pin.sym} 20 250 0 1 {name=l4 lab=VSS}
T {main inverter, lvt: with nfet_01v8 Vtn + |Vtp| is 1.70 V at ss, -40 C, above the 1.62 V supply, and the stage
works in weak inversion. Three stages draw 0.67 mA at tt against the 0.8 mA budget. Matched to m_mnn} 200 180 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=m_mpp W=1.4 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 20 -30 20 -50 {}
C {lab_pin.sym} 20 -50 0 1 {name=l5 lab=vdd_stage}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=inp}
N 20 0 110 0 {}
C {lab_pin.sym} 110 0 0 1 {name=l7 lab=VDD}
N 20 30 20 50 {}
C {lab_pin.sym} 20 50 0 1 {name=l8 lab=outn}
T {twice m_mnp, switches near 0.81 V at tt, matched to m_mpn. pfet_01v8 at 0.15 um: pfet_01v8_lvt starts
at 0.35 um, and at the same W/L its gate area would slow the stage three to four times} 200 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 200 0 0 {name=m_mnn W=0.7 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8_lvt}
N 1120 170 1120 150 {}
C {lab_pin.sym} 1120 150 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 1080 200 0 0 {name=l10 lab=inn}
N 1120 200 1210 200 {}
C {lab_pin.sym} 1210 200 0 1 {name=l11 lab=VSS}
N 1120 230 1120 250 {}
C {lab_pin.sym} 1120 250 0 1 {name=l12 lab=VSS}
T {matched to m_mnp} 1300 180 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=m_mpn W=1.4 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 1120 -30 1120 -50 {}
C {lab_pin.sym} 1120 -50 0 1 {name=l13 lab=vdd_stage}
C {lab_pin.sym} 1080 0 0 0 {name=l14 lab=inn}
N 1120 0 1210 0 {}
C {lab_pin.sym} 1210 0 0 1 {name=l15 lab=VDD}
N 1120 30 1120 50 {}
C {lab_pin.sym} 1120 50 0 1 {name=l16 lab=outp}
T {matched to m_mpp} 1300 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 650 0 0 {name=m_dnp_top W=0.7 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8_lvt}
N 1120 620 1120 600 {}
C {lab_pin.sym} 1120 600 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 1080 650 0 0 {name=l18 lab=outp}
N 1120 650 1210 650 {}
C {lab_pin.sym} 1210 650 0 1 {name=l19 lab=VSS}
N 1120 680 1120 700 {}
C {lab_pin.sym} 1120 700 0 1 {name=l20 lab=vdnp}
T {diode-connected inverter holds the common mode at the switching point,
0.7/0.3 with m_dnp_bot, half the main nfet's W/L, matched to m_dnn_top} 1300 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 800 0 0 {name=m_dnp_bot W=0.7 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8_lvt}
N 1120 770 1120 750 {}
C {lab_pin.sym} 1120 750 0 1 {name=l21 lab=vdnp}
C {lab_pin.sym} 1080 800 0 0 {name=l22 lab=outp}
N 1120 800 1210 800 {}
C {lab_pin.sym} 1210 800 0 1 {name=l23 lab=VSS}
N 1120 830 1120 850 {}
C {lab_pin.sym} 1120 850 0 1 {name=l24 lab=VSS}
T {lower half of the stack, matched to m_dnn_bot} 1300 780 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1100 450 0 0 {name=m_dpp W=0.7 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 1120 420 1120 400 {}
C {lab_pin.sym} 1120 400 0 1 {name=l25 lab=vdd_stage}
C {lab_pin.sym} 1080 450 0 0 {name=l26 lab=outp}
N 1120 450 1210 450 {}
C {lab_pin.sym} 1210 450 0 1 {name=l27 lab=VDD}
N 1120 480 1120 500 {}
C {lab_pin.sym} 1120 500 0 1 {name=l28 lab=outp}
T {half the main pfet, matched to m_dpn} 1300 430 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 650 0 0 {name=m_dnn_top W=0.7 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8_lvt}
N 20 620 20 600 {}
C {lab_pin.sym} 20 600 0 1 {name=l29 lab=outn}
C {lab_pin.sym} -20 650 0 0 {name=l30 lab=outn}
N 20 650 110 650 {}
C {lab_pin.sym} 110 650 0 1 {name=l31 lab=VSS}
N 20 680 20 700 {}
C {lab_pin.sym} 20 700 0 1 {name=l32 lab=vdnn}
T {matched to m_dnp_top} 200 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=m_dnn_bot W=0.7 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8_lvt}
N 20 770 20 750 {}
C {lab_pin.sym} 20 750 0 1 {name=l33 lab=vdnn}
C {lab_pin.sym} -20 800 0 0 {name=l34 lab=outn}
N 20 800 110 800 {}
C {lab_pin.sym} 110 800 0 1 {name=l35 lab=VSS}
N 20 830 20 850 {}
C {lab_pin.sym} 20 850 0 1 {name=l36 lab=VSS}
T {matched to m_dnp_bot} 200 780 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=m_dpn W=0.7 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 20 420 20 400 {}
C {lab_pin.sym} 20 400 0 1 {name=l37 lab=vdd_stage}
C {lab_pin.sym} -20 450 0 0 {name=l38 lab=outn}
N 20 450 110 450 {}
C {lab_pin.sym} 110 450 0 1 {name=l39 lab=VDD}
N 20 480 20 500 {}
C {lab_pin.sym} 20 500 0 1 {name=l40 lab=outn}
T {matched to m_dpp} 200 430 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1250 0 0 {name=m_xnp_top W=0.49 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8_lvt}
N 1120 1220 1120 1200 {}
C {lab_pin.sym} 1120 1200 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 1080 1250 0 0 {name=l42 lab=outn}
N 1120 1250 1210 1250 {}
C {lab_pin.sym} 1210 1250 0 1 {name=l43 lab=VSS}
N 1120 1280 1120 1300 {}
C {lab_pin.sym} 1120 1300 0 1 {name=l44 lab=vxnp}
T {cross-coupled inverter cancels most of the diodes' differential load,
0.49/0.3 with m_xnp_bot, 0.7 of the diode to stay clear of latching, matched to m_xnn_top} 1300 1230 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1400 0 0 {name=m_xnp_bot W=0.49 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8_lvt}
N 1120 1370 1120 1350 {}
C {lab_pin.sym} 1120 1350 0 1 {name=l45 lab=vxnp}
C {lab_pin.sym} 1080 1400 0 0 {name=l46 lab=outn}
N 1120 1400 1210 1400 {}
C {lab_pin.sym} 1210 1400 0 1 {name=l47 lab=VSS}
N 1120 1430 1120 1450 {}
C {lab_pin.sym} 1120 1450 0 1 {name=l48 lab=VSS}
T {lower half of the stack, matched to m_xnn_bot} 1300 1380 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1100 1050 0 0 {name=m_xpp W=0.49 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 1120 1020 1120 1000 {}
C {lab_pin.sym} 1120 1000 0 1 {name=l49 lab=vdd_stage}
C {lab_pin.sym} 1080 1050 0 0 {name=l50 lab=outn}
N 1120 1050 1210 1050 {}
C {lab_pin.sym} 1210 1050 0 1 {name=l51 lab=VDD}
N 1120 1080 1120 1100 {}
C {lab_pin.sym} 1120 1100 0 1 {name=l52 lab=outp}
T {0.7 of the diode pfet, matched to m_xpn} 1300 1030 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1250 0 0 {name=m_xnn_top W=0.49 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8_lvt}
N 20 1220 20 1200 {}
C {lab_pin.sym} 20 1200 0 1 {name=l53 lab=outn}
C {lab_pin.sym} -20 1250 0 0 {name=l54 lab=outp}
N 20 1250 110 1250 {}
C {lab_pin.sym} 110 1250 0 1 {name=l55 lab=VSS}
N 20 1280 20 1300 {}
C {lab_pin.sym} 20 1300 0 1 {name=l56 lab=vxnn}
T {matched to m_xnp_top} 200 1230 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1400 0 0 {name=m_xnn_bot W=0.49 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8_lvt}
N 20 1370 20 1350 {}
C {lab_pin.sym} 20 1350 0 1 {name=l57 lab=vxnn}
C {lab_pin.sym} -20 1400 0 0 {name=l58 lab=outp}
N 20 1400 110 1400 {}
C {lab_pin.sym} 110 1400 0 1 {name=l59 lab=VSS}
N 20 1430 20 1450 {}
C {lab_pin.sym} 20 1450 0 1 {name=l60 lab=VSS}
T {matched to m_xnp_bot} 200 1380 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 1050 0 0 {name=m_xpn W=0.49 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 20 1020 20 1000 {}
C {lab_pin.sym} 20 1000 0 1 {name=l61 lab=vdd_stage}
C {lab_pin.sym} -20 1050 0 0 {name=l62 lab=outp}
N 20 1050 110 1050 {}
C {lab_pin.sym} 110 1050 0 1 {name=l63 lab=VDD}
N 20 1080 20 1100 {}
C {lab_pin.sym} 20 1100 0 1 {name=l64 lab=outn}
T {matched to m_xpp} 200 1030 0 0 0.2 0.2 {}

C {capa.sym} 0 1650 0 0 {name=cw_outp value=2f}
N 0 1620 0 1600 {}
C {lab_pin.sym} 0 1600 0 1 {name=l65 lab=outp}
N 0 1680 0 1700 {}
C {lab_pin.sym} 0 1700 0 1 {name=l66 lab=VSS}
C {capa.sym} 500 1650 0 0 {name=cw_vdd_stage value=5f}
N 500 1620 500 1600 {}
C {lab_pin.sym} 500 1600 0 1 {name=l73 lab=vdd_stage}
N 500 1680 500 1700 {}
C {lab_pin.sym} 500 1700 0 1 {name=l74 lab=VSS}
C {capa.sym} 250 1650 0 0 {name=cw_outn value=2f}
N 250 1620 250 1600 {}
C {lab_pin.sym} 250 1600 0 1 {name=l67 lab=outn}
N 250 1680 250 1700 {}
C {lab_pin.sym} 250 1700 0 1 {name=l68 lab=VSS}
T {wire estimates, removed once the extracted netlist replaces them} 0 1760 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 -250 0 0 {name=m_decap W=8 L=8 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 820 -280 820 -300 {}
C {lab_pin.sym} 820 -300 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 780 -250 0 0 {name=l76 lab=vdd_stage}
N 820 -250 910 -250 {}
C {lab_pin.sym} 910 -250 0 1 {name=l77 lab=VSS}
N 820 -220 820 -200 {}
C {lab_pin.sym} 820 -200 0 1 {name=l78 lab=VSS}
T {0.5 pF behind the header: the stage's switching current then comes from here and not through
the header, whose 0.1 kOhm on tens of fF made a node of a few ps that slowed the lane's transient
by a fifth} 1000 -270 0 0 0.2 0.2 {}
