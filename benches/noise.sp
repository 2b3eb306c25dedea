noise bench of the lane, referred to the photodiode input
.include spice/dhow_lane.spice
.include benches/lane_at_code24.spice

* photodiode with 6 uA average
cpd iph 0 100f
iph 0 iph dc 6u ac 1

.control
ac dec 50 1k 10g
let zt = mag(v(xlane.voutp) - v(xlane.voutn))
meas ac zt_mid find zt at=1meg

* default solver here, because klu breaks .noise
noise v(xlane.voutp, xlane.voutn) iph dec 50 1k 1g
setplot noise2
let in_rms_na = 1e9*onoise_total/ac1.zt_mid
print in_rms_na

* input-referred density for the datasheet, A/sqrt(Hz) since the input is iph
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt inoise_spectrum
.endc
.end
