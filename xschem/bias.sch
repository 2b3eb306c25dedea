v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias, the bench's 20 uA in, filtered vbn, vbp and vbd out
1.62 to 1.98 V, 60 uA at tt: the 20 uA sunk at ibias and two copies of it
vbn 0.70 V, vbp 0.61 V, vbd 0.84 V at tt
ibias goes straight into the bank of DAC units, so the LSB is ibias / 80 at every supply and temperature
matched: the 80 bank units with the DAC units, the pair mp_ref and mp_ncopy} -700 -460 0 0 0.3 0.3 {}
T {nrd and nrs are the models' own 0.14 / W on every fet. The symbols' 0.29 / W
would about double the source and drain resistance and change the circuit.} -700 -290 0 0 0.2 0.2 {}
C {ipin.sym} -540 0 0 0 {name=p1 lab=ibias}
C {opin.sym} -560 40 0 0 {name=p2 lab=vbn}
C {opin.sym} -560 80 0 0 {name=p3 lab=vbp}
C {opin.sym} -560 120 0 0 {name=p4 lab=vbd}
C {ipin.sym} -540 240 0 0 {name=p7 lab=en}
C {ipin.sym} -540 280 0 0 {name=p8 lab=en_n}
C {iopin.sym} -560 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -560 200 0 0 {name=p6 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=md_ref[0:79] W=0.42 L=16 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 20 -30 20 -50 {}
C {lab_pin.sym} 20 -50 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
N 20 0 110 0 {}
C {lab_pin.sym} 110 0 0 1 {name=l3 lab=VSS}
N 20 30 20 50 {}
C {lab_pin.sym} 20 50 0 1 {name=l4 lab=VSS}
T {bank of 80 DAC units, ibias straight in: no fold lies between the reference and the DAC
separate instances of a vector so that vbd follows the mean unit, never m=
same device as the DAC unit, placed beside the DAC array} 200 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 200 2 0 {name=rd_filter W=0.35 L=5 model=res_high_po}
N 0 170 0 150 {}
C {lab_pin.sym} 0 150 0 1 {name=l5 lab=ibias}
N 0 230 0 250 {}
C {lab_pin.sym} 0 250 0 1 {name=l6 lab=vbd}
N 20 200 110 200 {}
C {lab_pin.sym} 110 200 0 1 {name=l7 lab=VSS}
T {6 kOhm, small so that vbd settles within 1 us} 200 180 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=cd_decap W=10 L=10 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 20 370 20 350 {}
C {lab_pin.sym} 20 350 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l9 lab=vbd}
N 20 400 110 400 {}
C {lab_pin.sym} 110 400 0 1 {name=l10 lab=VSS}
N 20 430 20 450 {}
C {lab_pin.sym} 20 450 0 1 {name=l11 lab=VSS}
T {0.7 pF, beside 3.6 pF of DAC gates} 200 380 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=mn_pcopy[0:10] W=0.84 L=4 nf=2 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 20 570 20 550 {}
C {lab_pin.sym} 20 550 0 1 {name=l12 lab=vbp_ref}
C {lab_pin.sym} -20 600 0 0 {name=l13 lab=ibias}
N 20 600 110 600 {}
C {lab_pin.sym} 110 600 0 1 {name=l14 lab=VSS}
N 20 630 20 650 {}
C {lab_pin.sym} 20 650 0 1 {name=l15 lab=VSS}
T {about 20 uA for the vbp diode from the bank's gate, 3.6 to 3.7 units a finger over the corners
L = 4 um keeps the gate area on ibias small, so that the bank still settles within the start-up budget
only the TIAs' current follows this copy, and main and dummy share it, so it moves no threshold
its drain sits at vbp, 0.31 V at ss, -40 C, 1.62 V, 76 mV above its Vdsat} 200 580 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=mp_ref W=2 L=0.3 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 20 770 20 750 {}
C {lab_pin.sym} 20 750 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l17 lab=vbp_ref}
N 20 800 110 800 {}
C {lab_pin.sym} 110 800 0 1 {name=l18 lab=VDD}
N 20 830 20 850 {}
C {lab_pin.sym} 20 850 0 1 {name=l19 lab=vbp_ref}
T {the 20 uA diode that the TIA sources mirror, matched to mp_ncopy} 200 780 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 1000 2 0 {name=rp_filter W=0.35 L=26 model=res_high_po}
N 0 970 0 950 {}
C {lab_pin.sym} 0 950 0 1 {name=l20 lab=vbp_ref}
N 0 1030 0 1050 {}
C {lab_pin.sym} 0 1050 0 1 {name=l21 lab=vbp}
N 20 1000 110 1000 {}
C {lab_pin.sym} 110 1000 0 1 {name=l22 lab=VSS}
T {27 kOhm, with the decap a 35 ns filter} 200 980 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=cp_decap W=20 L=10 nf=2 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 20 1170 20 1150 {}
C {lab_pin.sym} 20 1150 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l24 lab=vbp}
N 20 1200 110 1200 {}
C {lab_pin.sym} 110 1200 0 1 {name=l25 lab=VDD}
N 20 1230 20 1250 {}
C {lab_pin.sym} 20 1250 0 1 {name=l26 lab=VDD}
T {1.3 pF, shunts the kickback of the TIA sources} 200 1180 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=mp_ncopy W=2 L=0.3 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 1120 -30 1120 -50 {}
C {lab_pin.sym} 1120 -50 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1080 0 0 0 {name=l28 lab=vbp_ref}
N 1120 0 1210 0 {}
C {lab_pin.sym} 1210 0 0 1 {name=l29 lab=VDD}
N 1120 30 1120 50 {}
C {lab_pin.sym} 1120 50 0 1 {name=l30 lab=vbn_ref}
T {20 uA copy of mp_ref for the vbn diode. The PA's common-mode loop trims its tail,
so the copy's drift with the supply moves no threshold} 1300 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=mn_ref W=8 L=0.25 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 1120 170 1120 150 {}
C {lab_pin.sym} 1120 150 0 1 {name=l31 lab=vbn_ref}
C {lab_pin.sym} 1080 200 0 0 {name=l32 lab=vbn_ref}
N 1120 200 1210 200 {}
C {lab_pin.sym} 1210 200 0 1 {name=l33 lab=VSS}
N 1120 230 1120 250 {}
C {lab_pin.sym} 1120 250 0 1 {name=l34 lab=VSS}
T {the 20 uA diode that the PA tail mirrors ten times, short and wide as the tail is} 1300 180 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1100 400 2 0 {name=rn_filter W=0.35 L=26 model=res_high_po}
N 1100 370 1100 350 {}
C {lab_pin.sym} 1100 350 0 1 {name=l35 lab=vbn_ref}
N 1100 430 1100 450 {}
C {lab_pin.sym} 1100 450 0 1 {name=l36 lab=vbn}
N 1120 400 1210 400 {}
C {lab_pin.sym} 1210 400 0 1 {name=l37 lab=VSS}
T {27 kOhm, with the decap a 40 ns filter} 1300 380 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=cn_decap W=20 L=10 nf=2 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 1120 570 1120 550 {}
C {lab_pin.sym} 1120 550 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1080 600 0 0 {name=l39 lab=vbn}
N 1120 600 1210 600 {}
C {lab_pin.sym} 1210 600 0 1 {name=l40 lab=VSS}
N 1120 630 1120 650 {}
C {lab_pin.sym} 1120 650 0 1 {name=l41 lab=VSS}
T {1.5 pF at vbn} 1300 580 0 0 0.2 0.2 {}

C {capa.sym} 1100 1250 0 0 {name=cw_vbp_ref value=3f}
N 1100 1220 1100 1200 {}
C {lab_pin.sym} 1100 1200 0 1 {name=l42 lab=vbp_ref}
N 1100 1280 1100 1300 {}
C {lab_pin.sym} 1100 1300 0 1 {name=l43 lab=VSS}

C {capa.sym} 1350 1250 0 0 {name=cw_vbn_ref value=2f}
N 1350 1220 1350 1200 {}
C {lab_pin.sym} 1350 1200 0 1 {name=l44 lab=vbn_ref}
N 1350 1280 1350 1300 {}
C {lab_pin.sym} 1350 1300 0 1 {name=l45 lab=VSS}

C {capa.sym} 1600 1250 0 0 {name=cw_ibias value=5f}
N 1600 1220 1600 1200 {}
C {lab_pin.sym} 1600 1200 0 1 {name=l46 lab=ibias}
N 1600 1280 1600 1300 {}
C {lab_pin.sym} 1600 1300 0 1 {name=l47 lab=VSS}

T {wire estimates, removed once the extracted netlist replaces them} 1100 1360 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=m_off_ibias W=0.42 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 2420 -30 2420 -50 {}
C {lab_pin.sym} 2420 -50 0 1 {name=l48 lab=ibias}
C {lab_pin.sym} 2380 0 0 0 {name=l49 lab=en_n}
N 2420 0 2510 0 {}
C {lab_pin.sym} 2510 0 0 1 {name=l50 lab=VSS}
N 2420 30 2420 50 {}
C {lab_pin.sym} 2420 50 0 1 {name=l51 lab=VSS}
T {power-down: empties the bank's gates, so that the DAC and every mirror of ibias stop at once
instead of decaying over a millisecond through the bank's own subthreshold current} 2600 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=m_off_vbn W=0.42 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 2420 270 2420 250 {}
C {lab_pin.sym} 2420 250 0 1 {name=l52 lab=vbn}
C {lab_pin.sym} 2380 300 0 0 {name=l53 lab=en_n}
N 2420 300 2510 300 {}
C {lab_pin.sym} 2510 300 0 1 {name=l54 lab=VSS}
N 2420 330 2420 350 {}
C {lab_pin.sym} 2420 350 0 1 {name=l55 lab=VSS}
T {power-down: PA tail and common-mode tail off} 2600 280 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=m_off_vbp W=0.42 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 2420 570 2420 550 {}
C {lab_pin.sym} 2420 550 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 2380 600 0 0 {name=l57 lab=en}
N 2420 600 2510 600 {}
C {lab_pin.sym} 2510 600 0 1 {name=l58 lab=VDD}
N 2420 630 2420 650 {}
C {lab_pin.sym} 2420 650 0 1 {name=l59 lab=vbp}
T {power-down: the TIA sources off, vbp at VDD} 2600 580 0 0 0.2 0.2 {}
