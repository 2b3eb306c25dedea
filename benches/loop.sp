loop gain of both tia loops and the pa common-mode loop, by tian's method
.include spice/core.spice
.include spice/la.spice
.include spice/dac.spice
.include spice/bias.spice

vdd VDD 0 {vdd}
ibias VDD ibias 20u
rbias VDD ibias 10meg
cpd iin 0 100f
iph 0 iin dc 6u ac 0
idummy_in 0 iref dc 0 ac 0

.include benches/code24.spice

xbias ibias vbn vbp vbd VDD 0 VDD 0 bias
xdac iin code5 code4 code3 code2 code1 code0 half vbd VDD 0 dac
xcore iin fb iref fbd outp outn cms cmr vbn vbp 0 VDD 0 core
xla outp outn o1p o1n lap lan 0 VDD 0 la
xload_p lan 0 0 VDD VDD load_p sky130_fd_sc_hd__inv_2
xload_n lap 0 0 VDD VDD load_n sky130_fd_sc_hd__inv_2
cload_o1p o1p 0 1f
cload_o1n o1n 0 1f

* probes, each a voltage source in series and a current source into its driving side
vmain fb iin dc 0 ac 0
imain 0 fb dc 0 ac 0
vdummy fbd iref dc 0 ac 0
idummy 0 fbd dc 0 ac 0
vcm cms cmr dc 0 ac 0
icm 0 cms dc 0 ac 0

.control

* main loop
.include benches/tian_main.spice

* dummy loop
alter vdummy ac = 1
ac dec 40 10k 50g
let vx = v(fbd)
let ix = i(vdummy)
alter vdummy ac = 0
alter idummy ac = 1
ac dec 40 10k 50g
alter idummy ac = 0
let gain = -1/(1 - 1/(2*(ac3.ix*v(fbd) - ac3.vx*i(vdummy)) + ac3.vx + i(vdummy)))
let gain_mag = mag(gain)
let gain_phase = 180/pi*cph(gain)
meas ac phase_dummy find gain_phase when gain_mag=1 fall=1
let pm_dummy_deg = 180 + phase_dummy

* cm loop
alter vcm ac = 1
ac dec 40 10k 50g
let vx = v(cms)
let ix = i(vcm)
alter vcm ac = 0
alter icm ac = 1
ac dec 40 10k 50g
alter icm ac = 0
let gain = -1/(1 - 1/(2*(ac5.ix*v(cms) - ac5.vx*i(vcm)) + ac5.vx + i(vcm)))
let gain_mag = mag(gain)
let gain_phase = 180/pi*cph(gain)
meas ac phase_cm find gain_phase when gain_mag=1 fall=1
let pm_cm_deg = 180 + phase_cm

* damping of each closed tia loop, from its transimpedance: |h(0)|/(2|h|) where the phase has
* turned by 90 degrees, exact for a second-order section
alter iph ac = 1
ac dec 40 100k 50g
alter iph ac = 0
let h_main = mag(v(xcore.vtia_main))
let phase_main_h = 180/pi*cph(v(xcore.vtia_main))
meas ac h0_main find h_main at=1meg
meas ac phase0_main find phase_main_h at=1meg
let turned_main = phase0_main - 90
meas ac h90_main find h_main when phase_main_h=turned_main
let damping = h0_main/(2*h90_main)

alter idummy_in ac = 1
ac dec 40 100k 50g
alter idummy_in ac = 0
let h_dummy = mag(v(xcore.vtia_dummy))
let phase_dummy_h = 180/pi*cph(v(xcore.vtia_dummy))
meas ac h0_dummy find h_dummy at=1meg
meas ac phase0_dummy find phase_dummy_h at=1meg
let turned_dummy = phase0_dummy - 90
meas ac h90_dummy find h_dummy when phase_dummy_h=turned_dummy
let damping_dummy = h0_dummy/(2*h90_dummy)

let pm_deg = min(ac2.pm_main_deg, ac4.pm_dummy_deg)
let pm_main_deg = ac2.pm_main_deg
let pm_dummy_deg = ac4.pm_dummy_deg
let pm_cm_deg = ac6.pm_cm_deg
let damping = ac7.damping
let damping_dummy = ac8.damping_dummy
print pm_deg pm_main_deg pm_dummy_deg pm_cm_deg damping damping_dummy
.endc
.end
