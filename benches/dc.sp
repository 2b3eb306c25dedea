dc bench of the pa output common mode against the limiter's switching point
.include spice/dhow_lane.spice
.include benches/lane_at_code24.spice

* photodiode with 6 uA average
cpd iph 0 100f
iph 0 iph dc 6u

* The core is drawn, and the benches simulate its flat extraction, where the PA's inner nets are
* xpa_vsw and xpa_vtail; signoff renames a probe's path only under a core instance at the deck's
* top level, and here the core sits inside xlane.
.control
op
let pa_cm = (v(xlane.voutp) + v(xlane.voutn))/2
let la_cm_mv = 1000*abs(pa_cm - v(xlane.xcore.xpa_vsw))
let tia_out_v = v(xlane.xcore.vtia_main)
let pa_tail_v = v(xlane.xcore.xpa_vtail)
print la_cm_mv tia_out_v pa_tail_v
.endc
.end
