.subckt la_stage inp inn outp outn VDD VSS

* main inverters, matched
xm_mnp outn inp VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98  ; three stages draw 0.6 mA against the 0.8 mA budget
xm_mpp outn inp VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38  ; twice the nfet, switches near 0.875 V
xm_mnn outp inn VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98  ; matched to xm_mnp
xm_mpn outp inn VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38  ; matched to xm_mpp

* diode-connected inverters hold the common mode at the switching point
* load nfets would fall below the 0.42 um minimum width, so they keep their W/L at twice the
* width and length, as two 0.15 um devices in series. a single longer device has a lower
* threshold than the main nfets, and at ss and -40 C the stage then lost half its gain or
* came close to latching.
xm_dnp_top outp outp vdnp VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98  ; 0.7/0.3 with xm_dnp_bot, half the main nfet's W/L
xm_dnp_bot vdnp outp VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98  ; lower half of the stack
xm_dpp outp outp VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98  ; half the main pfet
xm_dnn_top outn outn vdnn VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98  ; matched to xm_dnp_top
xm_dnn_bot vdnn outn VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98  ; matched to xm_dnp_bot
xm_dpn outn outn VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98  ; matched to xm_dpp

* cross-coupled inverters cancel most of the diodes' differential load
xm_xnp_top outp outn vxnp VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.49 nf=1 ad=0.1421 as=0.1421 pd=1.56 ps=1.56  ; 0.49/0.3 with xm_xnp_bot, 0.7 of the diode to stay clear of latching
xm_xnp_bot vxnp outn VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.49 nf=1 ad=0.1421 as=0.1421 pd=1.56 ps=1.56  ; lower half of the stack
xm_xpp outp outn VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.49 nf=1 ad=0.1421 as=0.1421 pd=1.56 ps=1.56  ; 0.7 of the diode pfet
xm_xnn_top outn outp vxnn VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.49 nf=1 ad=0.1421 as=0.1421 pd=1.56 ps=1.56  ; matched to xm_xnp_top
xm_xnn_bot vxnn outp VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.49 nf=1 ad=0.1421 as=0.1421 pd=1.56 ps=1.56  ; matched to xm_xnp_bot
xm_xpn outn outp VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.49 nf=1 ad=0.1421 as=0.1421 pd=1.56 ps=1.56  ; matched to xm_xpp

* wire estimates
cw_outp outp VSS 2f
cw_outn outn VSS 2f
.ends
