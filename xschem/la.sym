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
L 4 -20 60 -20 80 {}
L 4 20 60 20 80 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -80 0 -60 {}
L 4 -40 60 -40 80 {}
L 4 -40 -80 -40 -60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=inn dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=o1p dir=out}
B 5 17.5 77.5 22.5 82.5 {name=o1n dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=outp dir=out}
B 5 77.5 17.5 82.5 22.5 {name=outn dir=out}
B 5 -42.5 -82.5 -37.5 -77.5 {name=en_n dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -42.5 77.5 -37.5 82.5 {name=VSS dir=inout}
T {inp} -55 -26 0 0 0.2 0.2 {}
T {inn} -55 14 0 0 0.2 0.2 {}
T {o1p} -26 40 0 0 0.15 0.15 {}
T {o1n} 14 40 0 0 0.15 0.15 {}
T {outp} 55 -26 0 1 0.2 0.2 {}
T {outn} 55 14 0 1 0.2 0.2 {}
T {VDD} -10 -55 0 0 0.2 0.2 {}
T {en_n} -55 -55 0 0 0.15 0.15 {}
T {VSS} -50 40 0 0 0.15 0.15 {}
T {@symname} -10 -20 0 0 0.3 0.3 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
