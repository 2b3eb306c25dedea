v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ibias dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=en[31:0] dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=ibias_lane[31:0] dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {ibias} -55 -26 0 0 0.2 0.2 {}
T {en[31:0]} -55 14 0 0 0.2 0.2 {}
T {ibias_lane[31:0]} 55 -6 0 1 0.2 0.2 {}
T {VDD} -10 -55 0 0 0.2 0.2 {}
T {VSS} -10 40 0 0 0.2 0.2 {}
T {@symname} -35 -45 0 0 0.3 0.3 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
