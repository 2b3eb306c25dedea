.subckt tia in fb out vbp VDD VSS

* input device at the transimpedance-to-noise optimum with the miller share of cgd, c_i 0.16 c_pd
xm_in out in VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=28 nf=14 ad=4.06 as=4.64 pd=32.06 ps=36.64

* current source, most of the current, so that r_d sets the gain and not the current
xm_src out vbp VDD VDD sky130_fd_pr__pfet_01v8 l=0.3 w=45 nf=15 ad=6.96 as=6.96 pd=52.64 ps=52.64

* drain load, about 10 kOhm, keeps a0 near 13 with the devices' own output resistance
xr_d VDD out VSS sky130_fd_pr__res_high_po w=0.69 l=20

* feedback, 15.6 kOhm from the same optimum
xr_f out fb VSS sky130_fd_pr__res_high_po w=0.69 l=32

* wire estimates
cw_in in VSS 3f
cw_out out VSS 4f
.ends
