core alone: main TIA loop phase margin by Tian's method, with the bench's own bias
* The core only: vbn and vbp from diode-connected copies of the bias block's reference devices
* at its 20 uA, the common-mode loop closed (cms to cmr) as in the lane, 6 uA DC on the input
* through the photodiode's 100 fF, the dummy's input at its own zero light, and each PA output
* loaded with the first limiter stage's input (one 0.7/0.15 nfet and one 1.4/0.15 pfet gate).
.include spice/core.spice

vdd VDD 0 {vdd}
ivbn VDD vbn 20u
xmn_ref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ivbp vbp 0 20u
xmp_ref vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 l=0.3 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

cpd iin 0 100f
iph 0 iin dc 6u ac 0
xcore iin fb iref fbd outp outn cms cms vbn vbp 0 VDD 0 core

* first limiter stage's input on each output
xlnp x_lp outp 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xlpp x_lp outp VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xlnn x_ln outn 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xlpn x_ln outn VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38

* probe in the main loop: a voltage source in series and a current source into its driving side
vmain fb iin dc 0 ac 0
imain 0 fb dc 0 ac 0
vdummy fbd iref dc 0

.control
.include benches/tian_main.spice
print pm_main_deg
.endc
.end
