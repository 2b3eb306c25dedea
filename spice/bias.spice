.subckt bias ibias vbn vbp vbd VDD VSS

* vbn reference
xmn_ref ibias ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; the 20 uA diode that the pa tail mirrors
xrn_filter ibias vbn VSS sky130_fd_pr__res_high_po w=0.35 l=26  ; 27 kohm, with the decap a 40 ns filter
xcn_decap VSS vbn VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  ; 1.5 pF at vbn

* vbp reference
xmn_copy vbp_ref ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 20 uA copy, same device as the vbn diode
xmp_ref vbp_ref vbp_ref VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; the 20 uA diode that the tia sources mirror
xrp_filter vbp_ref vbp VSS sky130_fd_pr__res_high_po w=0.35 l=26  ; 27 kohm, with the decap a 35 ns filter
xcp_decap VDD vbp VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  ; 1.3 pF, shunts the kickback of the tia sources

* vbd reference, through a pfet pair of its own
xmn_dcopy vbd_pgate ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 20 uA copy, same device as the vbn diode
xmp_dref vbd_pgate vbd_pgate VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  ; 16 um2 a device: the pair matches to 2.4 %, the 2 um pair to 7 %
xmp_dcopy vbd_ref vbd_pgate VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  ; 20 uA into the replica
* replica of 78 dac units, separate instances so that vbd follows the mean unit. The nfet copy
* above loses about 2 % to its lower drain voltage at 1.8 V, and the count makes up for it.
xmd_ref00 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref01 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref02 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref03 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref04 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref05 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref06 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref07 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref08 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref09 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref10 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref11 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref12 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref13 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref14 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref15 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref16 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref17 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref18 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref19 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref20 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref21 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref22 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref23 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref24 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref25 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref26 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref27 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref28 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref29 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref30 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref31 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref32 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref33 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref34 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref35 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref36 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref37 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref38 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref39 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref40 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref41 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref42 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref43 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref44 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref45 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref46 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref47 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref48 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref49 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref50 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref51 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref52 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref53 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref54 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref55 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref56 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref57 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref58 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref59 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref60 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref61 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref62 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref63 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref64 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref65 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref66 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref67 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref68 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref69 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref70 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref71 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref72 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref73 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref74 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref75 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref76 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd_ref77 vbd_ref vbd_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrd_filter vbd_ref vbd VSS sky130_fd_pr__res_high_po w=0.35 l=5  ; 6 kohm, small so that vbd settles within 1 us
xcd_decap VSS vbd VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; 0.7 pF, beside 2.4 pF of dac gates

* wire estimates
cw_vbp_ref vbp_ref VSS 3f
cw_vbd_pgate vbd_pgate VSS 2f
cw_vbd_ref vbd_ref VSS 5f
.ends bias
