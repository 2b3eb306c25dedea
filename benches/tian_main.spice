* Main TIA loop gain by Tian's method, at the probe vmain (in series, fb to iin) and imain (into
* fb): its phase margin as pm_main_deg. Included inside .control as the deck's first two ac
* analyses, since it reads their plot ac1.
alter vmain ac = 1
ac dec 40 10k 50g
let vx = v(fb)
let ix = i(vmain)
alter vmain ac = 0
alter imain ac = 1
ac dec 40 10k 50g
alter imain ac = 0
let gain = -1/(1 - 1/(2*(ac1.ix*v(fb) - ac1.vx*i(vmain)) + ac1.vx + i(vmain)))
let gain_mag = mag(gain)
let gain_phase = 180/pi*cph(gain)
meas ac phase_main find gain_phase when gain_mag=1 fall=1
let pm_main_deg = 180 + phase_main
