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
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 0 60 0 80 {}
L 4 -40 60 -40 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=fb dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vbp dir=in}
B 5 17.5 -82.5 22.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -42.5 77.5 -37.5 82.5 {name=en_n dir=in}
T {in} -55 -26 0 0 0.2 0.2 {}
T {fb} -55 14 0 0 0.2 0.2 {}
T {out} 55 -6 0 1 0.2 0.2 {}
T {vbp} -26 -55 0 0 0.2 0.2 {}
T {VDD} 14 -55 0 0 0.2 0.2 {}
T {VSS} -10 40 0 0 0.2 0.2 {}
T {en_n} -55 40 0 0 0.15 0.15 {}
T {@symname} -20 -10 0 0 0.3 0.3 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
