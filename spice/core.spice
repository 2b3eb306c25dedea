.include tia.spice
.include pa.spice

.subckt core iin fb iref fbd outp outn cms cmr vbn vbp VDD VSS

* main and dummy tia, matched, the dummy mirrored about the pa's axis
xtia_main iin fb vtia_main vbp VDD VSS tia
xtia_dummy iref fbd vtia_dummy vbp VDD VSS tia

* dummy input, 100 fF for the photodiode and 21 fF for the dac's output at code 24
xc_pd_dummy iref VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_dac_replica iref VSS sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

* dummy output, 67 fF for the pa's input that loads the main tia, so both loops are damped alike
xc_pa_replica vtia_dummy VSS sky130_fd_pr__cap_mim_m3_1 w=5.66 l=5.66

* reference filter, 6 MHz, keeps the dummy's noise out of the pa and settles in 0.2 us
xr_ref vtia_dummy vref VSS sky130_fd_pr__res_high_po w=0.35 l=26
xc_ref vref VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

xpa vref vtia_main outp outn cms cmr vbn VDD VSS pa

* wire estimates
cw_main vtia_main VSS 5f
cw_dummy vtia_dummy VSS 5f
cw_ref vref VSS 3f
.ends
