v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia, common-source shunt-feedback amplifier, main and dummy alike
1.62 to 1.98 V, 0.50 mA at tt, most of it through m_src
A0 about 11, R_F 18.6 kOhm, damping 0.70 at tt in the lane (0.65 to 0.85)} -600 -740 0 0 0.3 0.3 {}
T {nrd and nrs are the models' own 0.14 / W on every fet. The symbols' 0.29 / W
would about double the source and drain resistance and change the circuit.} -600 -580 0 0 0.2 0.2 {}
C {ipin.sym} -520 -440 0 0 {name=p1 lab=in}
C {iopin.sym} -540 -400 0 0 {name=p2 lab=fb}
C {opin.sym} -540 -360 0 0 {name=p3 lab=out}
C {ipin.sym} -520 -320 0 0 {name=p4 lab=vbp}
C {iopin.sym} -540 -280 0 0 {name=p5 lab=VDD}
C {iopin.sym} -540 -240 0 0 {name=p6 lab=VSS}
C {ipin.sym} -520 -200 0 0 {name=p7 lab=en_n}

C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=m_in W=16 L=0.15 nf=8 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 20 -70 20 -90 {}
C {lab_pin.sym} 20 -90 0 1 {name=l8 lab=out}
C {lab_pin.sym} -20 -40 0 0 {name=l9 lab=in}
N 20 -40 110 -40 {}
C {lab_pin.sym} 110 -40 0 1 {name=l10 lab=VSS}
N 20 -10 20 10 {}
C {lab_pin.sym} 20 10 0 1 {name=l11 lab=VSS}
T {input device at the transimpedance-to-noise optimum at the TIA's fixed current, C_I 0.10 C_PD
sensitive node at the gate: keep the photodiode and DAC wiring short} 200 -60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=m_src W=45 L=0.3 nf=15 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8}
N 20 -270 20 -290 {}
C {lab_pin.sym} 20 -290 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} -20 -240 0 0 {name=l5 lab=vbp}
N 20 -240 110 -240 {}
C {lab_pin.sym} 110 -240 0 1 {name=l6 lab=VDD}
N 20 -210 20 -190 {}
C {lab_pin.sym} 20 -190 0 1 {name=l7 lab=out}
T {current source, carries most of the current, so that r_d sets the gain and not the current} 200 -260 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 -440 2 0 {name=r_d W=0.69 L=20 model=res_high_po}
N 0 -470 0 -490 {}
C {lab_pin.sym} 0 -490 0 1 {name=l1 lab=vdd_rd}
N 0 -410 0 -390 {}
C {lab_pin.sym} 0 -390 0 1 {name=l2 lab=out}
N 20 -440 110 -440 {}
C {lab_pin.sym} 110 -440 0 1 {name=l3 lab=VSS}
T {drain load, about 10 kOhm, keeps A0 near 11 with the devices' own output resistance} 200 -460 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 160 2 0 {name=r_f W=0.69 L=38.2 model=res_high_po}
N 0 130 0 110 {}
C {lab_pin.sym} 0 110 0 1 {name=l12 lab=out}
N 0 190 0 210 {}
C {lab_pin.sym} 0 210 0 1 {name=l13 lab=fb}
N 20 160 110 160 {}
C {lab_pin.sym} 110 160 0 1 {name=l14 lab=VSS}
T {feedback, 18.6 kOhm from the same optimum} 200 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -620 0 0 {name=m_off W=32 L=0.15 nf=8 nrd='0.14/W' nrs='0.14/W' model=pfet_01v8_hvt}
N 20 -650 20 -670 {}
C {lab_pin.sym} 20 -670 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -20 -620 0 0 {name=l22 lab=en_n}
N 20 -620 110 -620 {}
C {lab_pin.sym} 110 -620 0 1 {name=l23 lab=VDD}
N 20 -590 20 -570 {}
C {lab_pin.sym} 20 -570 0 1 {name=l24 lab=vdd_rd}
T {power-down switch, open while en_n is high, so that r_d no longer holds the input device on.
About 0.12 kOhm at tt, 1.2 % of r_d. m_src needs none, vbp rises to VDD once the lane's bias copy opens.
hvt: a pfet_01v8 of this width leaks 0.5 uA at ff_hot while open, the hvt device 0.14 nA} 200 -640 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -860 0 0 {name=c_comp W=3.1 L=3.1 MF=1 model=cap_mim_m3_1}
N 0 -890 0 -910 {}
C {lab_pin.sym} 0 -910 0 1 {name=l19 lab=out}
N 0 -830 0 -810 {}
C {lab_pin.sym} 0 -810 0 1 {name=l20 lab=VSS}
T {20 fF: with the PA's input load it brings the amplifier's own pole to a damping near 0.71} 200 -880 0 0 0.2 0.2 {}

T {no estimated wire loads: the core is drawn (layout/core.tcl), and the benches simulate its extraction} 0 360 0 0 0.2 0.2 {}
