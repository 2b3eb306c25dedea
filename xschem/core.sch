v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core, main and dummy TIA, the dummy's reference filter and the PA
1.62 to 1.98 V, 1.33 mA at tt: 0.50 mA a TIA, 0.33 mA in the PA
drawn by layout/core.tcl (doc/layout.md); its figures on the extraction are in the README's results} -800 -500 0 0 0.3 0.3 {}
T {iin is the sensitive node: keep the photodiode, the DAC output and fb short and away from
the clock and the limiter outputs} -800 -330 0 0 0.2 0.2 {}
C {iopin.sym} -720 -200 0 0 {name=p1 lab=iin}
C {iopin.sym} -720 -160 0 0 {name=p2 lab=fb}
C {iopin.sym} -720 -120 0 0 {name=p3 lab=iref}
C {iopin.sym} -720 -80 0 0 {name=p4 lab=fbd}
C {opin.sym} -720 -40 0 0 {name=p5 lab=outp}
C {opin.sym} -720 0 0 0 {name=p6 lab=outn}
C {opin.sym} -720 40 0 0 {name=p7 lab=cms}
C {ipin.sym} -700 80 0 0 {name=p8 lab=cmr}
C {ipin.sym} -700 120 0 0 {name=p9 lab=vbn}
C {ipin.sym} -700 160 0 0 {name=p10 lab=vbp}
C {ipin.sym} -700 280 0 0 {name=p13 lab=en_n}
C {iopin.sym} -720 200 0 0 {name=p11 lab=VDD}
C {iopin.sym} -720 240 0 0 {name=p12 lab=VSS}

C {tia.sym} 0 0 0 0 {name=xtia_main}
C {lab_pin.sym} -80 -20 0 0 {name=l1 lab=iin}
C {lab_pin.sym} -80 20 0 0 {name=l2 lab=fb}
C {lab_pin.sym} 80 0 0 1 {name=l3 lab=vtia_main}
N -20 -80 -20 -100 {}
C {lab_pin.sym} -20 -100 0 0 {name=l4 lab=vbp}
N 20 -80 20 -100 {}
C {lab_pin.sym} 20 -100 0 1 {name=l5 lab=VDD}
N 0 80 0 100 {}
C {lab_pin.sym} 0 100 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -40 80 0 0 {name=l39 lab=en_n}
T {main TIA, matched to xtia_dummy} 260 -20 0 0 0.2 0.2 {}

C {tia.sym} 0 350 0 0 {name=xtia_dummy}
C {lab_pin.sym} -80 330 0 0 {name=l7 lab=iref}
C {lab_pin.sym} -80 370 0 0 {name=l8 lab=fbd}
C {lab_pin.sym} 80 350 0 1 {name=l9 lab=vtia_dummy}
N -20 270 -20 250 {}
C {lab_pin.sym} -20 250 0 0 {name=l10 lab=vbp}
N 20 270 20 250 {}
C {lab_pin.sym} 20 250 0 1 {name=l11 lab=VDD}
N 0 430 0 450 {}
C {lab_pin.sym} 0 450 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} -40 430 0 0 {name=l40 lab=en_n}
T {dummy TIA, matched to xtia_main and mirrored about the PA's axis} 260 330 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 0 650 0 0 {name=c_pd_dummy W=6.92 L=6.92 MF=1 model=cap_mim_m3_1}
N 0 620 0 600 {}
C {lab_pin.sym} 0 600 0 1 {name=l13 lab=iref}
N 0 680 0 700 {}
C {lab_pin.sym} 0 700 0 1 {name=l14 lab=VSS}
T {dummy input, 100 fF in place of the photodiode} 260 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 0 850 0 0 {name=c_dac_replica W=3.1 L=3.1 MF=1 model=cap_mim_m3_1}
N 0 820 0 800 {}
C {lab_pin.sym} 0 800 0 1 {name=l15 lab=iref}
N 0 880 0 900 {}
C {lab_pin.sym} 0 900 0 1 {name=l16 lab=VSS}
T {21 fF for the DAC's output at code 24} 260 830 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 700 850 0 0 {name=c_pa_replica W=5.66 L=5.66 MF=1 model=cap_mim_m3_1}
N 700 820 700 800 {}
C {lab_pin.sym} 700 800 0 1 {name=l37 lab=vtia_dummy}
N 700 880 700 900 {}
C {lab_pin.sym} 700 900 0 1 {name=l38 lab=VSS}
T {67 fF for the PA's input that loads the main TIA, so both loops are damped alike} 760 830 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 1050 2 0 {name=r_ref W=0.35 L=26 model=res_high_po}
N 0 1020 0 1000 {}
C {lab_pin.sym} 0 1000 0 1 {name=l17 lab=vtia_dummy}
N 0 1080 0 1100 {}
C {lab_pin.sym} 0 1100 0 1 {name=l18 lab=vref}
N 20 1050 110 1050 {}
C {lab_pin.sym} 110 1050 0 1 {name=l19 lab=VSS}
T {reference filter, 6 MHz, keeps the dummy's noise out of the PA and settles in 0.2 us} 260 1030 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1250 0 0 {name=c_ref W=22.2 L=22.2 MF=1 model=cap_mim_m3_1}
N 0 1220 0 1200 {}
C {lab_pin.sym} 0 1200 0 1 {name=l20 lab=vref}
N 0 1280 0 1300 {}
C {lab_pin.sym} 0 1300 0 1 {name=l21 lab=VSS}
T {with r_ref, the 6 MHz pole} 260 1230 0 0 0.2 0.2 {}

C {pa.sym} 1400 0 0 0 {name=xpa}
C {lab_pin.sym} 1300 -40 0 0 {name=l22 lab=vref}
C {lab_pin.sym} 1300 -20 0 0 {name=l23 lab=vtia_main}
C {lab_pin.sym} 1500 -40 0 1 {name=l24 lab=outp}
C {lab_pin.sym} 1500 -20 0 1 {name=l25 lab=outn}
C {lab_pin.sym} 1500 20 0 1 {name=l26 lab=cms}
C {lab_pin.sym} 1300 20 0 0 {name=l27 lab=cmr}
C {lab_pin.sym} 1300 40 0 0 {name=l28 lab=vbn}
N 1400 -100 1400 -120 {}
C {lab_pin.sym} 1400 -120 0 1 {name=l29 lab=VDD}
N 1400 100 1400 120 {}
C {lab_pin.sym} 1400 120 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1360 100 0 0 {name=l41 lab=en_n}

T {no estimated wire loads: the core is drawn (layout/core.tcl), and the benches simulate its extraction} 1300 400 0 0 0.2 0.2 {}
