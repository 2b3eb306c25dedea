v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 60 -120 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -120 {}
L 4 60 0 80 0 {}
L 4 -80 -100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 -80 80 -60 80 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 77.5 -2.5 82.5 2.5 {name=iout dir=inout}
B 5 -82.5 -102.5 -77.5 -97.5 {name=code5 dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=code4 dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=code3 dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=code2 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=code1 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=code0 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=half dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=vbd dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {iout} 55 -6 0 1 0.2 0.2 {}
T {code5} -55 -106 0 0 0.2 0.2 {}
T {code4} -55 -86 0 0 0.2 0.2 {}
T {code3} -55 -66 0 0 0.2 0.2 {}
T {code2} -55 -46 0 0 0.2 0.2 {}
T {code1} -55 -26 0 0 0.2 0.2 {}
T {code0} -55 -6 0 0 0.2 0.2 {}
T {half} -55 34 0 0 0.2 0.2 {}
T {vbd} -55 74 0 0 0.2 0.2 {}
T {VDD} -10 -115 0 0 0.2 0.2 {}
T {VSS} -10 100 0 0 0.2 0.2 {}
T {@symname} -5 50 0 0 0.3 0.3 {}
T {@name} 65 -140 0 0 0.2 0.2 {}
