ac bench of the lane transimpedance
.include spice/dhow_lane.spice
.include benches/lane_at_code24.spice

* photodiode with 6 uA average
cpd iph 0 100f
iph 0 iph dc 6u ac 1

.control
ac dec 50 1k 10g
let zt = mag(v(xlane.voutp) - v(xlane.voutn))
meas ac zt_mid find zt at=1meg
let zt_3db = zt_mid/sqrt(2)
meas ac f_3db when zt=zt_3db fall=1
let tz_dbohm = 20*log10(zt_mid)
let bw_mhz = f_3db/1e6
print tz_dbohm bw_mhz

* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata ac_curve.txt zt
.endc
.end
