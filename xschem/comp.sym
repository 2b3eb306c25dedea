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
L 4 60 -60 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 60 -60 60 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 80 0 100 {}
L 4 -60 52 -52 60 {}
L 4 -52 60 -60 68 {}
L 4 40 80 40 100 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=inn dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=clk dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=cmp dir=out}
B 5 37.5 97.5 42.5 102.5 {name=en_n dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {inp} -55 -26 0 0 0.2 0.2 {}
T {inn} -55 14 0 0 0.2 0.2 {}
T {clk} -48 54 0 0 0.2 0.2 {}
T {cmp} 55 -6 0 1 0.2 0.2 {}
T {VDD} -10 -55 0 0 0.2 0.2 {}
T {VSS} -10 60 0 0 0.2 0.2 {}
T {@symname} -25 -40 0 0 0.3 0.3 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
