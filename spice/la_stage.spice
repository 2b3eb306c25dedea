.subckt la_stage inp inn outp outn VDD VSS

* main inverters, matched, pfet twice the nfet so that they switch near 0.87 V
xm_mnp outn inp VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_mpp outn inp VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_mnn outp inn VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_mpn outp inn VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* diode-connected inverters hold the common mode at the switching point
xm_dnp outp outp VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_dpp outp outp VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_dnn outn outn VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_dpn outn outn VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled inverters cancel most of the diodes' differential load, 0.7 of them to stay clear of latching
xm_xnp outp outn VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xm_xpp outp outn VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xm_xnn outn outp VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xm_xpn outn outp VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38

* wire estimates
cw_outp outp VSS 2f
cw_outn outn VSS 2f
.ends
