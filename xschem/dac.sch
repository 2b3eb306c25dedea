v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac, 6-bit binary current sink at the TIA input, 0.25 uA LSB, with a half-LSB cell
1.62 to 1.98 V, no supply current: sinks 0.25 uA a code from iout, 6 uA at code 24
the 63 units and the two half-cell devices are matched, identical and laid out as one array
VDD is a port only, no device uses it} -700 -560 0 0 0.3 0.3 {}
T {nrd and nrs are the models' own 0.14 / W on every fet. The symbols' 0.29 / W
would about double the source and drain resistance and change the circuit.} -700 -380 0 0 0.2 0.2 {}
C {iopin.sym} -560 -200 0 0 {name=p1 lab=iout}
C {ipin.sym} -540 -160 0 0 {name=p2 lab=code5}
C {ipin.sym} -540 -120 0 0 {name=p3 lab=code4}
C {ipin.sym} -540 -80 0 0 {name=p4 lab=code3}
C {ipin.sym} -540 -40 0 0 {name=p5 lab=code2}
C {ipin.sym} -540 0 0 0 {name=p6 lab=code1}
C {ipin.sym} -540 40 0 0 {name=p7 lab=code0}
C {ipin.sym} -540 80 0 0 {name=p8 lab=half}
C {ipin.sym} -540 120 0 0 {name=p9 lab=vbd}
C {iopin.sym} -560 160 0 0 {name=p10 lab=VDD}
C {iopin.sym} -560 200 0 0 {name=p11 lab=VSS}

T {bit switches, gate at VDD, drain at iout. Where their gate drive is small they work as cascodes:
at full scale the drop is 8 to 46 mV at tt and 0.22 to 0.31 V at ss, -40 C, 1.62 V, where the units
still keep 0.37 V above their Vdsat (headroom bench)} 0 -200 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=sw5 W=1.68 L=0.15 nf=2 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 20 -30 20 -50 {}
C {lab_pin.sym} 20 -50 0 1 {name=l1 lab=iout}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=code5}
N 20 0 110 0 {}
C {lab_pin.sym} 110 0 0 1 {name=l3 lab=VSS}
N 20 30 20 50 {}
C {lab_pin.sym} 20 50 0 1 {name=l4 lab=vu5}
T {8 uA, 37 mV at tt, 0.25 V at ss_cold} 200 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=sw4 W=0.84 L=0.15 nf=2 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 20 170 20 150 {}
C {lab_pin.sym} 20 150 0 1 {name=l5 lab=iout}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=code4}
N 20 200 110 200 {}
C {lab_pin.sym} 110 200 0 1 {name=l7 lab=VSS}
N 20 230 20 250 {}
C {lab_pin.sym} 20 250 0 1 {name=l8 lab=vu4}
T {4 uA, 46 mV at tt, 0.29 V at ss_cold} 200 180 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=sw3 W=0.42 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 20 370 20 350 {}
C {lab_pin.sym} 20 350 0 1 {name=l9 lab=iout}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=code3}
N 20 400 110 400 {}
C {lab_pin.sym} 110 400 0 1 {name=l11 lab=VSS}
N 20 430 20 450 {}
C {lab_pin.sym} 20 450 0 1 {name=l12 lab=vu3}
T {2 uA, 46 mV at tt, 0.31 V at ss_cold} 200 380 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=sw2 W=0.42 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 20 570 20 550 {}
C {lab_pin.sym} 20 550 0 1 {name=l13 lab=iout}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=code2}
N 20 600 110 600 {}
C {lab_pin.sym} 110 600 0 1 {name=l15 lab=VSS}
N 20 630 20 650 {}
C {lab_pin.sym} 20 650 0 1 {name=l16 lab=vu2}
T {1 uA, minimum width, 26 mV at tt, 0.28 V at ss_cold} 200 580 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=sw1 W=0.42 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 20 770 20 750 {}
C {lab_pin.sym} 20 750 0 1 {name=l17 lab=iout}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=code1}
N 20 800 110 800 {}
C {lab_pin.sym} 110 800 0 1 {name=l19 lab=VSS}
N 20 830 20 850 {}
C {lab_pin.sym} 20 850 0 1 {name=l20 lab=vu1}
T {0.5 uA, minimum width, 14 mV at tt, 0.25 V at ss_cold} 200 780 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=sw0 W=0.42 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 20 970 20 950 {}
C {lab_pin.sym} 20 950 0 1 {name=l21 lab=iout}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=code0}
N 20 1000 110 1000 {}
C {lab_pin.sym} 110 1000 0 1 {name=l23 lab=VSS}
N 20 1030 20 1050 {}
C {lab_pin.sym} 20 1050 0 1 {name=l24 lab=vu0}
T {0.25 uA, minimum width, 8 mV at tt, 0.22 V at ss_cold} 200 980 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=swh W=0.42 L=0.15 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 20 1170 20 1150 {}
C {lab_pin.sym} 20 1150 0 1 {name=l25 lab=iout}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=half}
N 20 1200 110 1200 {}
C {lab_pin.sym} 110 1200 0 1 {name=l27 lab=VSS}
N 20 1230 20 1250 {}
C {lab_pin.sym} 20 1250 0 1 {name=l28 lab=vuh}
T {0.125 uA, minimum width} 200 1180 0 0 0.2 0.2 {}

T {unit sinks at vbd, 0.25 uA each. Every unit is its own instance of a vector, for an independent
mismatch draw, so never m= or mult= here.
L = 16 trades noise against compliance: longer units sink less noise but lose flatness near 0.4 V
at the hot corners. Minimum width keeps the drain load on iout low.
sigma(I)/I of one unit is about 1.3 % (100 instances, tt_mm), so the midscale step, which involves
all 63 units, has a sigma of sqrt(63) * 1.3 % * 0.25 uA = 0.03 uA against 0.1 uA.} 1100 -280 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=u5[0:31] W=0.42 L=16 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 1120 -30 1120 -50 {}
C {lab_pin.sym} 1120 -50 0 1 {name=l29 lab=vu5}
C {lab_pin.sym} 1080 0 0 0 {name=l30 lab=vbd}
N 1120 0 1210 0 {}
C {lab_pin.sym} 1210 0 0 1 {name=l31 lab=VSS}
N 1120 30 1120 50 {}
C {lab_pin.sym} 1120 50 0 1 {name=l32 lab=VSS}
T {bit 5, 32 units} 1300 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=u4[0:15] W=0.42 L=16 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 1120 170 1120 150 {}
C {lab_pin.sym} 1120 150 0 1 {name=l33 lab=vu4}
C {lab_pin.sym} 1080 200 0 0 {name=l34 lab=vbd}
N 1120 200 1210 200 {}
C {lab_pin.sym} 1210 200 0 1 {name=l35 lab=VSS}
N 1120 230 1120 250 {}
C {lab_pin.sym} 1120 250 0 1 {name=l36 lab=VSS}
T {bit 4, 16 units} 1300 180 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=u3[0:7] W=0.42 L=16 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 1120 370 1120 350 {}
C {lab_pin.sym} 1120 350 0 1 {name=l37 lab=vu3}
C {lab_pin.sym} 1080 400 0 0 {name=l38 lab=vbd}
N 1120 400 1210 400 {}
C {lab_pin.sym} 1210 400 0 1 {name=l39 lab=VSS}
N 1120 430 1120 450 {}
C {lab_pin.sym} 1120 450 0 1 {name=l40 lab=VSS}
T {bit 3, 8 units} 1300 380 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=u2[0:3] W=0.42 L=16 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 1120 570 1120 550 {}
C {lab_pin.sym} 1120 550 0 1 {name=l41 lab=vu2}
C {lab_pin.sym} 1080 600 0 0 {name=l42 lab=vbd}
N 1120 600 1210 600 {}
C {lab_pin.sym} 1210 600 0 1 {name=l43 lab=VSS}
N 1120 630 1120 650 {}
C {lab_pin.sym} 1120 650 0 1 {name=l44 lab=VSS}
T {bit 2, 4 units} 1300 580 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=u1[0:1] W=0.42 L=16 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 1120 770 1120 750 {}
C {lab_pin.sym} 1120 750 0 1 {name=l45 lab=vu1}
C {lab_pin.sym} 1080 800 0 0 {name=l46 lab=vbd}
N 1120 800 1210 800 {}
C {lab_pin.sym} 1210 800 0 1 {name=l47 lab=VSS}
N 1120 830 1120 850 {}
C {lab_pin.sym} 1120 850 0 1 {name=l48 lab=VSS}
T {bit 1, 2 units} 1300 780 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1100 1000 0 0 {name=u0 W=0.42 L=16 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 1120 970 1120 950 {}
C {lab_pin.sym} 1120 950 0 1 {name=l49 lab=vu0}
C {lab_pin.sym} 1080 1000 0 0 {name=l50 lab=vbd}
N 1120 1000 1210 1000 {}
C {lab_pin.sym} 1210 1000 0 1 {name=l51 lab=VSS}
N 1120 1030 1120 1050 {}
C {lab_pin.sym} 1120 1050 0 1 {name=l52 lab=VSS}
T {bit 0, one unit} 1300 980 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1100 1200 0 0 {name=uh_top W=0.42 L=16 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 1120 1170 1120 1150 {}
C {lab_pin.sym} 1120 1150 0 1 {name=l53 lab=vuh}
C {lab_pin.sym} 1080 1200 0 0 {name=l54 lab=vbd}
N 1120 1200 1210 1200 {}
C {lab_pin.sym} 1210 1200 0 1 {name=l55 lab=VSS}
N 1120 1230 1120 1250 {}
C {lab_pin.sym} 1120 1250 0 1 {name=l56 lab=vuh_mid}
T {half cell: two units in series sink half the unit current} 1300 1180 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1100 1400 0 0 {name=uh_bot W=0.42 L=16 nf=1 nrd='0.14/W' nrs='0.14/W' model=nfet_01v8}
N 1120 1370 1120 1350 {}
C {lab_pin.sym} 1120 1350 0 1 {name=l57 lab=vuh_mid}
C {lab_pin.sym} 1080 1400 0 0 {name=l58 lab=vbd}
N 1120 1400 1210 1400 {}
C {lab_pin.sym} 1210 1400 0 1 {name=l59 lab=VSS}
N 1120 1430 1120 1450 {}
C {lab_pin.sym} 1120 1450 0 1 {name=l60 lab=VSS}
T {lower unit of the half cell} 1300 1380 0 0 0.2 0.2 {}

C {capa.sym} 0 1700 0 0 {name=cw_iout value=1f}
N 0 1670 0 1650 {}
C {lab_pin.sym} 0 1650 0 1 {name=l61 lab=iout}
N 0 1730 0 1750 {}
C {lab_pin.sym} 0 1750 0 1 {name=l62 lab=VSS}
C {capa.sym} 250 1700 0 0 {name=cw_u5 value=2.5f}
N 250 1670 250 1650 {}
C {lab_pin.sym} 250 1650 0 1 {name=l63 lab=vu5}
N 250 1730 250 1750 {}
C {lab_pin.sym} 250 1750 0 1 {name=l64 lab=VSS}
C {capa.sym} 500 1700 0 0 {name=cw_u4 value=1.5f}
N 500 1670 500 1650 {}
C {lab_pin.sym} 500 1650 0 1 {name=l65 lab=vu4}
N 500 1730 500 1750 {}
C {lab_pin.sym} 500 1750 0 1 {name=l66 lab=VSS}
C {capa.sym} 750 1700 0 0 {name=cw_u3 value=1f}
N 750 1670 750 1650 {}
C {lab_pin.sym} 750 1650 0 1 {name=l67 lab=vu3}
N 750 1730 750 1750 {}
C {lab_pin.sym} 750 1750 0 1 {name=l68 lab=VSS}
C {capa.sym} 1000 1700 0 0 {name=cw_u2 value=0.5f}
N 1000 1670 1000 1650 {}
C {lab_pin.sym} 1000 1650 0 1 {name=l69 lab=vu2}
N 1000 1730 1000 1750 {}
C {lab_pin.sym} 1000 1750 0 1 {name=l70 lab=VSS}
C {capa.sym} 1250 1700 0 0 {name=cw_u1 value=0.5f}
N 1250 1670 1250 1650 {}
C {lab_pin.sym} 1250 1650 0 1 {name=l71 lab=vu1}
N 1250 1730 1250 1750 {}
C {lab_pin.sym} 1250 1750 0 1 {name=l72 lab=VSS}
C {capa.sym} 1500 1700 0 0 {name=cw_u0 value=0.5f}
N 1500 1670 1500 1650 {}
C {lab_pin.sym} 1500 1650 0 1 {name=l73 lab=vu0}
N 1500 1730 1500 1750 {}
C {lab_pin.sym} 1500 1750 0 1 {name=l74 lab=VSS}
C {capa.sym} 1750 1700 0 0 {name=cw_uh value=0.5f}
N 1750 1670 1750 1650 {}
C {lab_pin.sym} 1750 1650 0 1 {name=l75 lab=vuh}
N 1750 1730 1750 1750 {}
C {lab_pin.sym} 1750 1750 0 1 {name=l76 lab=VSS}
C {capa.sym} 2000 1700 0 0 {name=cw_uh_mid value=0.5f}
N 2000 1670 2000 1650 {}
C {lab_pin.sym} 2000 1650 0 1 {name=l77 lab=vuh_mid}
N 2000 1730 2000 1750 {}
C {lab_pin.sym} 2000 1750 0 1 {name=l78 lab=VSS}
C {capa.sym} 2250 1700 0 0 {name=cw_vbd value=5f}
N 2250 1670 2250 1650 {}
C {lab_pin.sym} 2250 1650 0 1 {name=l79 lab=vbd}
N 2250 1730 2250 1750 {}
C {lab_pin.sym} 2250 1750 0 1 {name=l80 lab=VSS}
T {wire estimates, removed once the extracted netlist replaces them} 0 1810 0 0 0.2 0.2 {}
