v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 40 100 40 {}
L 4 -100 40 -80 40 {}
L 4 -40 -120 -40 -100 {}
L 4 -20 -120 -20 -100 {}
L 4 20 -120 20 -100 {}
L 4 0 100 0 120 {}
L 4 -40 100 -40 120 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=iin dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=fb dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=iref dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=fbd dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=outp dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=outn dir=out}
B 5 97.5 37.5 102.5 42.5 {name=cms dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=cmr dir=in}
B 5 -42.5 -122.5 -37.5 -117.5 {name=vbn dir=in}
B 5 -22.5 -122.5 -17.5 -117.5 {name=vbp dir=in}
B 5 -42.5 117.5 -37.5 122.5 {name=en_n dir=in}
B 5 17.5 -122.5 22.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {iin} -75 -66 0 0 0.2 0.2 {}
T {fb} -75 -46 0 0 0.2 0.2 {}
T {iref} -75 -26 0 0 0.2 0.2 {}
T {fbd} -75 -6 0 0 0.2 0.2 {}
T {outp} 75 -66 0 1 0.2 0.2 {}
T {outn} 75 -46 0 1 0.2 0.2 {}
T {cms} 75 34 0 1 0.2 0.2 {}
T {cmr} -75 34 0 0 0.2 0.2 {}
T {vbn} -46 -95 0 0 0.2 0.2 {}
T {vbp} -26 -80 0 0 0.2 0.2 {}
T {VDD} 14 -95 0 0 0.2 0.2 {}
T {VSS} -10 80 0 0 0.2 0.2 {}
T {@symname} -20 10 0 0 0.3 0.3 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
