* output resistance of the first limiting stage, the comparator and its load
xrs_p src_p inp VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
xrs_n src_n inn VSS sky130_fd_pr__res_high_po w=1.41 l=7.5

xdut inp inn clk cmp VSS VDD VSS comp
xload cmp VSS VSS VDD VDD cmp_load sky130_fd_sc_hd__buf_1
