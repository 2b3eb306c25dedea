.subckt tia in fb out vbp VDD VSS

* input device at the transimpedance-to-noise optimum at the tia's fixed current, c_i 0.10 c_pd
xm_in out in VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

* current source, most of the current, so that r_d sets the gain and not the current
xm_src out vbp VDD VDD sky130_fd_pr__pfet_01v8 l=0.3 w=45 nf=15 ad=6.96 as=6.96 pd=52.64 ps=52.64

* drain load, about 10 kOhm, keeps a0 near 9 with the devices' own output resistance
xr_d VDD out VSS sky130_fd_pr__res_high_po w=0.69 l=20

* feedback, 18.6 kOhm from the same optimum
xr_f out fb VSS sky130_fd_pr__res_high_po w=0.69 l=38.2

* with the pa's input load, 20 fF more brings the amplifier's own pole to a damping near 0.71
xc_comp out VSS sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

* wire estimates
cw_in in VSS 3f
cw_out out VSS 4f
.ends
