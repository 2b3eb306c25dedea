v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {la, three limiter stages, o1p and o1n also feed the comparator's filters
1.62 to 1.98 V, about 0.2 mA a stage at tt, 0.59 mA in all against a budget of 0.8 mA
stage gain 3.5 at tt, 2.9 at ff_hot
the three stages are identical, placed in one row in signal order} -600 -420 0 0 0.3 0.3 {}
C {ipin.sym} -460 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -460 -160 0 0 {name=p2 lab=inn}
C {opin.sym} -480 -120 0 0 {name=p3 lab=o1p}
C {opin.sym} -480 -80 0 0 {name=p4 lab=o1n}
C {opin.sym} -480 -40 0 0 {name=p5 lab=outp}
C {opin.sym} -480 0 0 0 {name=p6 lab=outn}
C {ipin.sym} -460 120 0 0 {name=p9 lab=en_n}
C {iopin.sym} -480 40 0 0 {name=p7 lab=VDD}
C {iopin.sym} -480 80 0 0 {name=p8 lab=VSS}

C {la_stage.sym} 0 0 0 0 {name=xstage1}
C {lab_pin.sym} -80 -20 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -80 20 0 0 {name=l2 lab=inn}
C {lab_pin.sym} 80 -20 0 1 {name=l3 lab=o1p}
C {lab_pin.sym} 80 20 0 1 {name=l4 lab=o1n}
N 0 -80 0 -100 {}
C {lab_pin.sym} 0 -100 0 1 {name=l5 lab=VDD}
N 0 80 0 100 {}
C {lab_pin.sym} 0 100 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -40 80 0 0 {name=l19 lab=en_n}

C {la_stage.sym} 400 0 0 0 {name=xstage2}
C {lab_pin.sym} 320 -20 0 0 {name=l7 lab=o1p}
C {lab_pin.sym} 320 20 0 0 {name=l8 lab=o1n}
C {lab_pin.sym} 480 -20 0 1 {name=l9 lab=o2p}
C {lab_pin.sym} 480 20 0 1 {name=l10 lab=o2n}
N 400 -80 400 -100 {}
C {lab_pin.sym} 400 -100 0 1 {name=l11 lab=VDD}
N 400 80 400 100 {}
C {lab_pin.sym} 400 100 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 360 80 0 0 {name=l20 lab=en_n}

C {la_stage.sym} 800 0 0 0 {name=xstage3}
C {lab_pin.sym} 720 -20 0 0 {name=l13 lab=o2p}
C {lab_pin.sym} 720 20 0 0 {name=l14 lab=o2n}
C {lab_pin.sym} 880 -20 0 1 {name=l15 lab=outp}
C {lab_pin.sym} 880 20 0 1 {name=l16 lab=outn}
N 800 -80 800 -100 {}
C {lab_pin.sym} 800 -100 0 1 {name=l17 lab=VDD}
N 800 80 800 100 {}
C {lab_pin.sym} 800 100 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 760 80 0 0 {name=l21 lab=en_n}
