headroom bench: Vds - Vdsat of the devices meant to be saturated, at 1 and 11 uA of light
.include spice/dhow_lane.spice
.include benches/model_lane.spice
.include benches/bias_source.spice

* Replicas of the devices meant to be saturated, one finger each as drawn, their terminals driven
* from sources set to the lane's node voltages, so that their operating points equal those of the
* lane's own devices whatever names the extraction gives them. Left out: the PA's input pair, the
* limiter and the comparator, which switch at these light levels, the DAC's switches, which work
* as switches, the lower unit of the half cell's stack, which works in triode under the upper one
* as in any stacked long device, and diode-connected devices, which cannot leave saturation.
vr_tia_main_d r_tia_main_d 0 0.8
vr_tia_main_g r_tia_main_g 0 0.5
xr_tia_main_in r_tia_main_d r_tia_main_g 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
xr_tia_main_src r_tia_main_d r_tia_src_g VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.3 nf=1
vr_tia_dummy_d r_tia_dummy_d 0 0.8
vr_tia_dummy_g r_tia_dummy_g 0 0.5
xr_tia_dummy_in r_tia_dummy_d r_tia_dummy_g 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
xr_tia_dummy_src r_tia_dummy_d r_tia_src_g VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.3 nf=1
vr_tia_src_g r_tia_src_g 0 0.6

vr_tail_d r_tail_d 0 0.2
vr_tail_g r_tail_g 0 0.7
vr_trim_g r_trim_g 0 0.7
xr_pa_tail r_tail_d r_tail_g 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.25 nf=1
xr_pa_trim r_tail_d r_trim_g 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.25 nf=1

vr_cm_tail_d r_cm_tail_d 0 0.2
vr_cm_mirror r_cm_mirror 0 1.0
vr_cm_out r_cm_out 0 0.7
vr_cm_sense r_cm_sense 0 0.8
vr_cm_switch r_cm_switch 0 0.8
xr_cm_pair_sense r_cm_mirror r_cm_sense r_cm_tail_d 0 sky130_fd_pr__nfet_01v8_lvt W=3 L=0.5 nf=1
xr_cm_pair_switch r_cm_out r_cm_switch r_cm_tail_d 0 sky130_fd_pr__nfet_01v8_lvt W=3 L=0.5 nf=1
xr_cm_load_out r_cm_out r_cm_mirror VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1
xr_cm_tail r_cm_tail_d r_tail_g 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.25 nf=1

vr_pcopy_d r_pcopy_d 0 0.6
vr_pcopy_g r_pcopy_g 0 0.84
vr_ncopy_d r_ncopy_d 0 0.7
xr_bias_pcopy r_pcopy_d r_pcopy_g 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=4 nf=2
xr_bias_ncopy r_ncopy_d r_pcopy_d VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1

vr_unit_g r_unit_g 0 0.84
vr_half_mid r_half_mid 0 0.3
vr_half_d r_half_d 0 0.8
xr_half_top r_half_d r_unit_g r_half_mid 0 sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1
vr_unit_d0 r_unit0_d 0 0.8
vr_unit_d1 r_unit1_d 0 0.8
vr_unit_d2 r_unit2_d 0 0.8
vr_unit_d3 r_unit3_d 0 0.8
vr_unit_d4 r_unit4_d 0 0.8
vr_unit_d5 r_unit5_d 0 0.8
xr_unit0 r_unit0_d r_unit_g 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1
xr_unit1 r_unit1_d r_unit_g 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1
xr_unit2 r_unit2_d r_unit_g 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1
xr_unit3 r_unit3_d r_unit_g 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1
xr_unit4 r_unit4_d r_unit_g 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1
xr_unit5 r_unit5_d r_unit_g 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1

.control
op
let supply = v(vdd)
set level = "$&supply"

* search at a 6 uA average, bit by bit as the logic runs it, deciding on the first stage, then
* the half cell on as after done
set code = 0
set replicas = ( xr_tia_main_in xr_tia_dummy_in xr_pa_tail xr_pa_trim xr_cm_tail xr_bias_pcopy xr_half_top )
set models = ( nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 )
set replicas = ( $replicas xr_cm_pair_sense xr_cm_pair_switch xr_tia_main_src xr_tia_dummy_src xr_cm_load_out xr_bias_ncopy )
set models = ( $models nfet_01v8_lvt nfet_01v8_lvt pfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8 )
foreach bit 5 4 3 2 1 0
  alter vcode$bit dc = $level
  op
  if v(vo1p) lt v(vo1n)
    alter vcode$bit dc = 0
  else
    let code = $code + 2^$bit
    set code = "$&code"
    set replicas = ( $replicas xr_unit$bit )
    set models = ( $models nfet_01v8 )
  end
end
alter vhalf dc = $level

set headroom = 1
set worst = none
foreach light 1e-6 11e-6
  alter iph dc = $light
  op
  let node = v(xcore.vtia_main)
  alter vr_tia_main_d dc = $&node
  let node = v(iph)
  alter vr_tia_main_g dc = $&node
  let node = v(xcore.vtia_dummy)
  alter vr_tia_dummy_d dc = $&node
  let node = v(iref)
  alter vr_tia_dummy_g dc = $&node
  let node = v(vbp)
  alter vr_tia_src_g dc = $&node
  let node = v(xcore.xpa.vtail)
  alter vr_tail_d dc = $&node
  let node = v(vbn)
  alter vr_tail_g dc = $&node
  let node = v(xcore.xpa.vcmfb)
  alter vr_trim_g dc = $&node
  alter vr_cm_out dc = $&node
  let node = v(xcore.xpa.vcmtail)
  alter vr_cm_tail_d dc = $&node
  let node = v(xcore.xpa.vmir)
  alter vr_cm_mirror dc = $&node
  let node = v(vcm)
  alter vr_cm_sense dc = $&node
  let node = v(xcore.xpa.vsw)
  alter vr_cm_switch dc = $&node
  let node = v(xbias.vbp_ref)
  alter vr_pcopy_d dc = $&node
  let node = v(ibias)
  alter vr_pcopy_g dc = $&node
  let node = v(xbias.vbn_ref)
  alter vr_ncopy_d dc = $&node
  let node = v(vbd)
  alter vr_unit_g dc = $&node
  let node = v(xdac.vuh)
  alter vr_half_d dc = $&node
  let node = v(xdac.vuh_mid)
  alter vr_half_mid dc = $&node
  foreach bit 0 1 2 3 4 5
    let node = v(xdac.vu$bit)
    alter vr_unit_d$bit dc = $&node
  end

  * the lane's point again, now with every replica at it
  op
  set index = 1
  foreach device $replicas
    set model = $models[$index]
    let margin = abs(@m.{$device}.msky130_fd_pr__{$model}[vds]) - abs(@m.{$device}.msky130_fd_pr__{$model}[vdsat])
    echo "headroom of $device at $light A: $&margin V"
    if margin lt $headroom
      set headroom = "$&margin"
      set worst = "$device at $light A"
    end
    let index = $index + 1
    set index = "$&index"
  end
end

echo "smallest headroom: $worst"
let code = $code
let headroom_mv = 1e3*$headroom
print code headroom_mv
.endc
.end
