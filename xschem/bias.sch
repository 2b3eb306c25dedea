v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias, the bench's 20 uA in, filtered vbn, vbp and vbd out
1.62 to 1.98 V, 59 uA at tt: the 20 uA sunk at ibias and two copies of it
vbn 0.83 V, vbp 0.61 V, vbd 0.84 V at tt
matched: mn_ref, mn_copy and mn_dcopy, the pair mp_dref and mp_dcopy, and the 78 replicas with the DAC units} -700 -460 0 0 0.3 0.3 {}
T {nrd and nrs are the models' own 0.14 / W on every fet. The symbols' 0.29 / W
would about double the source and drain resistance and change the circuit.} -700 -290 0 0 0.2 0.2 {}
C {ipin.sym} -540 0 0 0 {name=p1 lab=ibias}
C {opin.sym} -560 40 0 0 {name=p2 lab=vbn}
C {opin.sym} -560 80 0 0 {name=p3 lab=vbp}
C {opin.sym} -560 120 0 0 {name=p4 lab=vbd}
C {iopin.sym} -560 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -560 200 0 0 {name=p6 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=mn_ref W=2 L=0.5 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 20 -30 20 -50 {}
C {lab_pin.sym} 20 -50 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
N 20 0 110 0 {}
C {lab_pin.sym} 110 0 0 1 {name=l3 lab=VSS}
N 20 30 20 50 {}
C {lab_pin.sym} 20 50 0 1 {name=l4 lab=VSS}
T {vbn reference: the 20 uA diode that the PA tail mirrors} 200 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 200 2 0 {name=rn_filter W=0.35 L=26 model=res_high_po}
N 0 170 0 150 {}
C {lab_pin.sym} 0 150 0 1 {name=l5 lab=ibias}
N 0 230 0 250 {}
C {lab_pin.sym} 0 250 0 1 {name=l6 lab=vbn}
N 20 200 110 200 {}
C {lab_pin.sym} 110 200 0 1 {name=l7 lab=VSS}
T {27 kOhm, with the decap a 40 ns filter} 200 180 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=cn_decap W=20 L=10 nf=2 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 20 370 20 350 {}
C {lab_pin.sym} 20 350 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l9 lab=vbn}
N 20 400 110 400 {}
C {lab_pin.sym} 110 400 0 1 {name=l10 lab=VSS}
N 20 430 20 450 {}
C {lab_pin.sym} 20 450 0 1 {name=l11 lab=VSS}
T {1.5 pF at vbn} 200 380 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=mn_copy W=2 L=0.5 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 20 570 20 550 {}
C {lab_pin.sym} 20 550 0 1 {name=l12 lab=vbp_ref}
C {lab_pin.sym} -20 600 0 0 {name=l13 lab=ibias}
N 20 600 110 600 {}
C {lab_pin.sym} 110 600 0 1 {name=l14 lab=VSS}
N 20 630 20 650 {}
C {lab_pin.sym} 20 650 0 1 {name=l15 lab=VSS}
T {vbp reference: 20 uA copy, same device as the vbn diode, matched to mn_ref} 200 580 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=mp_ref W=2 L=0.3 nf=1 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 20 770 20 750 {}
C {lab_pin.sym} 20 750 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l17 lab=vbp_ref}
N 20 800 110 800 {}
C {lab_pin.sym} 110 800 0 1 {name=l18 lab=VDD}
N 20 830 20 850 {}
C {lab_pin.sym} 20 850 0 1 {name=l19 lab=vbp_ref}
T {the 20 uA diode that the TIA sources mirror} 200 780 0 0 0.2 0.2 {}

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

C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=mn_dcopy W=2 L=0.5 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 1120 -30 1120 -50 {}
C {lab_pin.sym} 1120 -50 0 1 {name=l27 lab=vbd_pgate}
C {lab_pin.sym} 1080 0 0 0 {name=l28 lab=ibias}
N 1120 0 1210 0 {}
C {lab_pin.sym} 1210 0 0 1 {name=l29 lab=VSS}
N 1120 30 1120 50 {}
C {lab_pin.sym} 1120 50 0 1 {name=l30 lab=VSS}
T {vbd reference, through a pfet pair of its own
20 uA copy, same device as the vbn diode, matched to mn_ref} 1300 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=mp_dref W=16 L=1 nf=4 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 1120 170 1120 150 {}
C {lab_pin.sym} 1120 150 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1080 200 0 0 {name=l32 lab=vbd_pgate}
N 1120 200 1210 200 {}
C {lab_pin.sym} 1210 200 0 1 {name=l33 lab=VDD}
N 1120 230 1120 250 {}
C {lab_pin.sym} 1120 250 0 1 {name=l34 lab=vbd_pgate}
T {16 um2 a device: the pair matches to 2.4 %, the 2 um pair to 7 %, matched to mp_dcopy} 1300 180 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1100 400 0 0 {name=mp_dcopy W=16 L=1 nf=4 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 1120 370 1120 350 {}
C {lab_pin.sym} 1120 350 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1080 400 0 0 {name=l36 lab=vbd_pgate}
N 1120 400 1210 400 {}
C {lab_pin.sym} 1210 400 0 1 {name=l37 lab=VDD}
N 1120 430 1120 450 {}
C {lab_pin.sym} 1120 450 0 1 {name=l38 lab=vbd_ref}
T {20 uA into the replica, matched to mp_dref} 1300 380 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=md_ref[0:77] W=0.42 L=16 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 1120 570 1120 550 {}
C {lab_pin.sym} 1120 550 0 1 {name=l39 lab=vbd_ref}
C {lab_pin.sym} 1080 600 0 0 {name=l40 lab=vbd_ref}
N 1120 600 1210 600 {}
C {lab_pin.sym} 1210 600 0 1 {name=l41 lab=VSS}
N 1120 630 1120 650 {}
C {lab_pin.sym} 1120 650 0 1 {name=l42 lab=VSS}
T {replica of 78 DAC units, separate instances of a vector so that vbd follows the mean unit, never m=
the nfet copy loses about 2 % to its lower drain voltage at 1.8 V, and the count makes up for it
same device as the DAC unit, placed beside the DAC array} 1300 580 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1100 800 2 0 {name=rd_filter W=0.35 L=5 model=res_high_po}
N 1100 770 1100 750 {}
C {lab_pin.sym} 1100 750 0 1 {name=l43 lab=vbd_ref}
N 1100 830 1100 850 {}
C {lab_pin.sym} 1100 850 0 1 {name=l44 lab=vbd}
N 1120 800 1210 800 {}
C {lab_pin.sym} 1210 800 0 1 {name=l45 lab=VSS}
T {6 kOhm, small so that vbd settles within 1 us} 1300 780 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1100 1000 0 0 {name=cd_decap W=10 L=10 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 1120 970 1120 950 {}
C {lab_pin.sym} 1120 950 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1080 1000 0 0 {name=l47 lab=vbd}
N 1120 1000 1210 1000 {}
C {lab_pin.sym} 1210 1000 0 1 {name=l48 lab=VSS}
N 1120 1030 1120 1050 {}
C {lab_pin.sym} 1120 1050 0 1 {name=l49 lab=VSS}
T {0.7 pF, beside 2.4 pF of DAC gates} 1300 980 0 0 0.2 0.2 {}

C {capa.sym} 1100 1250 0 0 {name=cw_vbp_ref value=3f}
N 1100 1220 1100 1200 {}
C {lab_pin.sym} 1100 1200 0 1 {name=l50 lab=vbp_ref}
N 1100 1280 1100 1300 {}
C {lab_pin.sym} 1100 1300 0 1 {name=l51 lab=VSS}
C {capa.sym} 1350 1250 0 0 {name=cw_vbd_pgate value=2f}
N 1350 1220 1350 1200 {}
C {lab_pin.sym} 1350 1200 0 1 {name=l52 lab=vbd_pgate}
N 1350 1280 1350 1300 {}
C {lab_pin.sym} 1350 1300 0 1 {name=l53 lab=VSS}
C {capa.sym} 1600 1250 0 0 {name=cw_vbd_ref value=5f}
N 1600 1220 1600 1200 {}
C {lab_pin.sym} 1600 1200 0 1 {name=l54 lab=vbd_ref}
N 1600 1280 1600 1300 {}
C {lab_pin.sym} 1600 1300 0 1 {name=l55 lab=VSS}
T {wire estimates, removed once the extracted netlist replaces them} 1100 1360 0 0 0.2 0.2 {}
