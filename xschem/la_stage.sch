v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {la_stage, pseudo-differential inverter stage with diode and cross-coupled loads
1.62 to 1.98 V, 0.19 mA at tt
first stage in the lane at tt: gain 3.4, -3 dB at 1.15 GHz
every device on the outn side is matched to its twin on the outp side} -700 -420 0 0 0.3 0.3 {}
T {nrd and nrs are the models' own 0.14 / W on every fet. The symbols' 0.29 / W
would about double the source and drain resistance and change the circuit.} -700 -250 0 0 0.2 0.2 {}
C {ipin.sym} -540 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -540 40 0 0 {name=p2 lab=inn}
C {opin.sym} -560 80 0 0 {name=p3 lab=outp}
C {opin.sym} -560 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -560 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -560 200 0 0 {name=p6 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=m_mnp W=2 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 20 170 20 150 {}
C {lab_pin.sym} 20 150 0 1 {name=l1 lab=outn}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=inp}
N 20 200 110 200 {}
C {lab_pin.sym} 110 200 0 1 {name=l3 lab=VSS}
N 20 230 20 250 {}
C {lab_pin.sym} 20 250 0 1 {name=l4 lab=VSS}
T {main inverter, pfet twice the nfet so that it switches near 0.87 V, matched to m_mnn} 200 180 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=m_mpp W=4 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 20 -30 20 -50 {}
C {lab_pin.sym} 20 -50 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=inp}
N 20 0 110 0 {}
C {lab_pin.sym} 110 0 0 1 {name=l7 lab=VDD}
N 20 30 20 50 {}
C {lab_pin.sym} 20 50 0 1 {name=l8 lab=outn}
T {twice m_mnp, matched to m_mpn} 200 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=m_mnn W=2 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 1120 170 1120 150 {}
C {lab_pin.sym} 1120 150 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 1080 200 0 0 {name=l10 lab=inn}
N 1120 200 1210 200 {}
C {lab_pin.sym} 1210 200 0 1 {name=l11 lab=VSS}
N 1120 230 1120 250 {}
C {lab_pin.sym} 1120 250 0 1 {name=l12 lab=VSS}
T {matched to m_mnp} 1300 180 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=m_mpn W=4 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 1120 -30 1120 -50 {}
C {lab_pin.sym} 1120 -50 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1080 0 0 0 {name=l14 lab=inn}
N 1120 0 1210 0 {}
C {lab_pin.sym} 1210 0 0 1 {name=l15 lab=VDD}
N 1120 30 1120 50 {}
C {lab_pin.sym} 1120 50 0 1 {name=l16 lab=outp}
T {matched to m_mpp} 1300 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1100 650 0 0 {name=m_dnp W=1 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 1120 620 1120 600 {}
C {lab_pin.sym} 1120 600 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 1080 650 0 0 {name=l18 lab=outp}
N 1120 650 1210 650 {}
C {lab_pin.sym} 1210 650 0 1 {name=l19 lab=VSS}
N 1120 680 1120 700 {}
C {lab_pin.sym} 1120 700 0 1 {name=l20 lab=VSS}
T {diode-connected inverter holds the common mode at the switching point, matched to m_dnn} 1300 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1100 450 0 0 {name=m_dpp W=2 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 1120 420 1120 400 {}
C {lab_pin.sym} 1120 400 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1080 450 0 0 {name=l22 lab=outp}
N 1120 450 1210 450 {}
C {lab_pin.sym} 1210 450 0 1 {name=l23 lab=VDD}
N 1120 480 1120 500 {}
C {lab_pin.sym} 1120 500 0 1 {name=l24 lab=outp}
T {twice m_dnp, matched to m_dpn} 1300 430 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=m_dnn W=1 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 20 620 20 600 {}
C {lab_pin.sym} 20 600 0 1 {name=l25 lab=outn}
C {lab_pin.sym} -20 650 0 0 {name=l26 lab=outn}
N 20 650 110 650 {}
C {lab_pin.sym} 110 650 0 1 {name=l27 lab=VSS}
N 20 680 20 700 {}
C {lab_pin.sym} 20 700 0 1 {name=l28 lab=VSS}
T {matched to m_dnp} 200 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=m_dpn W=2 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 20 420 20 400 {}
C {lab_pin.sym} 20 400 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -20 450 0 0 {name=l30 lab=outn}
N 20 450 110 450 {}
C {lab_pin.sym} 110 450 0 1 {name=l31 lab=VDD}
N 20 480 20 500 {}
C {lab_pin.sym} 20 500 0 1 {name=l32 lab=outn}
T {matched to m_dpp} 200 430 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1100 1100 0 0 {name=m_xnp W=0.7 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 1120 1070 1120 1050 {}
C {lab_pin.sym} 1120 1050 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 1080 1100 0 0 {name=l34 lab=outn}
N 1120 1100 1210 1100 {}
C {lab_pin.sym} 1210 1100 0 1 {name=l35 lab=VSS}
N 1120 1130 1120 1150 {}
C {lab_pin.sym} 1120 1150 0 1 {name=l36 lab=VSS}
T {cross-coupled inverter cancels most of the diodes' differential load,
0.7 of them to stay clear of latching, matched to m_xnn} 1300 1080 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1100 900 0 0 {name=m_xpp W=1.4 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 1120 870 1120 850 {}
C {lab_pin.sym} 1120 850 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1080 900 0 0 {name=l38 lab=outn}
N 1120 900 1210 900 {}
C {lab_pin.sym} 1210 900 0 1 {name=l39 lab=VDD}
N 1120 930 1120 950 {}
C {lab_pin.sym} 1120 950 0 1 {name=l40 lab=outp}
T {twice m_xnp, matched to m_xpn} 1300 880 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=m_xnn W=0.7 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 20 1070 20 1050 {}
C {lab_pin.sym} 20 1050 0 1 {name=l41 lab=outn}
C {lab_pin.sym} -20 1100 0 0 {name=l42 lab=outp}
N 20 1100 110 1100 {}
C {lab_pin.sym} 110 1100 0 1 {name=l43 lab=VSS}
N 20 1130 20 1150 {}
C {lab_pin.sym} 20 1150 0 1 {name=l44 lab=VSS}
T {matched to m_xnp} 200 1080 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=m_xpn W=1.4 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 20 870 20 850 {}
C {lab_pin.sym} 20 850 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l46 lab=outp}
N 20 900 110 900 {}
C {lab_pin.sym} 110 900 0 1 {name=l47 lab=VDD}
N 20 930 20 950 {}
C {lab_pin.sym} 20 950 0 1 {name=l48 lab=outn}
T {matched to m_xpp} 200 880 0 0 0.2 0.2 {}

C {capa.sym} 0 1350 0 0 {name=cw_outp value=2f}
N 0 1320 0 1300 {}
C {lab_pin.sym} 0 1300 0 1 {name=l49 lab=outp}
N 0 1380 0 1400 {}
C {lab_pin.sym} 0 1400 0 1 {name=l50 lab=VSS}
C {capa.sym} 250 1350 0 0 {name=cw_outn value=2f}
N 250 1320 250 1300 {}
C {lab_pin.sym} 250 1300 0 1 {name=l51 lab=outn}
N 250 1380 250 1400 {}
C {lab_pin.sym} 250 1400 0 1 {name=l52 lab=VSS}
T {wire estimates, removed once the extracted netlist replaces them} 0 1460 0 0 0.2 0.2 {}
