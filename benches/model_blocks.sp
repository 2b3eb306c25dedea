model block runs: one lane's blocks at one corner and one mismatch draw
* run by model/blocks.py in the signoff run folder, which holds the header, the cells and the kit cells
.include header.spice
.include cells.spice
.include kit_cells.spice

* the lane as in spice/dhow_lane.spice, with an ammeter between the dac and the tia input
vdd VDD 0 {vdd}
vbench VBENCH 0 {vdd}
ibias VDD ibias 20u
rbias VDD ibias 10meg
cpd iph 0 100f
iph 0 iph dc 6u ac 1
idummy 0 iref dc 0 ac 0

xbias ibias vbn vbp vbd VDD 0 bias
xcore iph iph iref iref voutp voutn vcm vcm vbn vbp VDD 0 core
vdac_sense iph idac 0
xdac idac code5 code4 code3 code2 code1 code0 half vbd VDD 0 dac
xla voutp voutn vo1p vo1n vlap vlan VDD 0 la
xclock_buffer clk 0 0 VDD VDD di_clk sky130_fd_sc_hd__buf_2
xcomp vo1p vo1n di_clk cmp VDD 0 comp
xdriver_p vlan 0 0 VDD VDD dout sky130_fd_sc_hd__inv_2
xdriver_n vlap 0 0 VDD VDD doutb sky130_fd_sc_hd__inv_2

* dac code and clock from the bench, through kit buffers
vcode5 set5 0 0
vcode4 set4 0 0
vcode3 set3 0 0
vcode2 set2 0 0
vcode1 set1 0 0
vcode0 set0 0 0
vhalf seth 0 0
xset5 set5 0 0 VBENCH VBENCH code5 sky130_fd_sc_hd__buf_1
xset4 set4 0 0 VBENCH VBENCH code4 sky130_fd_sc_hd__buf_1
xset3 set3 0 0 VBENCH VBENCH code3 sky130_fd_sc_hd__buf_1
xset2 set2 0 0 VBENCH VBENCH code2 sky130_fd_sc_hd__buf_1
xset1 set1 0 0 VBENCH VBENCH code1 sky130_fd_sc_hd__buf_1
xset0 set0 0 0 VBENCH VBENCH code0 sky130_fd_sc_hd__buf_1
xseth seth 0 0 VBENCH VBENCH half sky130_fd_sc_hd__buf_1
vclock clock_source 0 pulse(0 0 2n 100p 100p 24.9n 50n)
xclock clock_source 0 0 VBENCH VBENCH clk sky130_fd_sc_hd__buf_2

* next-stage loads
xload_cmp cmp 0 0 VBENCH VBENCH load_cmp sky130_fd_sc_hd__buf_1
xload_p dout 0 0 VBENCH VBENCH load_p sky130_fd_sc_hd__inv_1
xload_n doutb 0 0 VBENCH VBENCH load_n sky130_fd_sc_hd__inv_1

.control
option noopiter
set wr_singlescale
set wr_vecnames

* supply level for the code sources
op
let level = v(vbench)
set level = "$&level"

* transimpedance, tia and post amplifier at code 24 and a 6 uA average, as the ac bench runs them
alter vcode4 dc = $level
alter vcode3 dc = $level
op
ac dec 20 1k 10g
let tia_re = real(v(xcore.vtia_main))
let tia_im = imag(v(xcore.vtia_main))
let ref_re = real(v(xcore.vref))
let ref_im = imag(v(xcore.vref))
let pa_re = real(v(voutp) - v(voutn))
let pa_im = imag(v(voutp) - v(voutn))
wrdata ac_path.txt tia_re tia_im ref_re ref_im pa_re pa_im
let zt = mag(v(voutp) - v(voutn))
meas ac zt_mid find zt at=1meg
set zt_mid = "$&zt_mid"

* reference filter, driven from the dummy tia's own input
alter iph ac = 0
alter idummy ac = 1
ac dec 20 1k 10g
let dummy_re = real(v(xcore.vtia_dummy))
let dummy_im = imag(v(xcore.vtia_dummy))
let ref_re = real(v(xcore.vref))
let ref_im = imag(v(xcore.vref))
wrdata ac_reference.txt dummy_re dummy_im ref_re ref_im
alter idummy ac = 0
alter iph ac = 1

* output noise over the midband transimpedance, default solver
noise v(voutp, voutn) iph dec 20 1k 1g
let in_rms_na = 1e9*onoise_total/$zt_mid
print in_rms_na
setplot previous
wrdata noise_output.txt onoise_spectrum

* dac bit currents into the tia input, against the zero code
alter vcode4 dc = 0
alter vcode3 dc = 0
op
let i_sense = i(vdac_sense)
set i_zero = "$&i_sense"
foreach bit 0 1 2 3 4 5
  alter vcode$bit dc = $level
  op
  let i_sense = i(vdac_sense)
  set i_bit$bit = "$&i_sense"
  alter vcode$bit dc = 0
end
alter vhalf dc = $level
op
let i_sense = i(vdac_sense)
set i_half = "$&i_sense"
alter vhalf dc = 0
let dac_bit0_ua = 1e6*($i_bit0 - $i_zero)
let dac_bit1_ua = 1e6*($i_bit1 - $i_zero)
let dac_bit2_ua = 1e6*($i_bit2 - $i_zero)
let dac_bit3_ua = 1e6*($i_bit3 - $i_zero)
let dac_bit4_ua = 1e6*($i_bit4 - $i_zero)
let dac_bit5_ua = 1e6*($i_bit5 - $i_zero)
let dac_half_ua = 1e6*($i_half - $i_zero)
print dac_bit0_ua dac_bit1_ua dac_bit2_ua dac_bit3_ua dac_bit4_ua dac_bit5_ua dac_half_ua

* thresholds at code 0: the post amplifier's by secant steps, it is linear there
alter iph dc = 0
op
let pa_first = v(voutp) - v(voutn)
set pa_first = "$&pa_first"
alter iph dc = 1u
op
let pa_second = v(voutp) - v(voutn)
set pa_second = "$&pa_second"
let estimate = 1e-6*$pa_first/($pa_first - $pa_second)
set estimate = "$&estimate"
alter iph dc = $estimate
op
let pa_third = v(voutp) - v(voutn)
let i_pa = $estimate - pa_third*($estimate - 1e-6)/(pa_third - $pa_second)
set i_pa = "$&i_pa"

* the first limiter stage by secant steps from there
set x_last = $estimate
let f_last = pa_third
set f_last = "$&f_last"
set x_now = $i_pa
repeat 4
  alter iph dc = $x_now
  op
  let f_now = v(vo1p) - v(vo1n)
  let x_next = $x_now - f_now*($x_now - $x_last)/(f_now - $f_last)
  set x_last = $x_now
  set f_last = "$&f_now"
  set x_now = "$&x_next"
end
set i_la1 = $x_now

* the last stage by bisection, its gain is too high for secant steps
let low = $i_la1 - 0.25e-6
let high = $i_la1 + 0.25e-6
set low = "$&low"
set high = "$&high"
repeat 9
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter iph dc = $middle
  op
  if v(vlap) gt v(vlan)
    set high = $middle
  else
    set low = $middle
  end
end
let i_la3 = ($low + $high)/2
set i_la3 = "$&i_la3"
let path_pa_ua = 1e6*$i_pa
let path_la1_ua = 1e6*$i_la1
let path_la3_ua = 1e6*$i_la3
let offset_before_ua = abs(path_la3_ua)
print path_pa_ua path_la1_ua path_la3_ua offset_before_ua

* limiter stages and comparator filter about the last stage's threshold
alter iph dc = $i_la3
op
ac dec 20 1meg 10g
let stage0_re = real(v(voutp) - v(voutn))
let stage0_im = imag(v(voutp) - v(voutn))
let stage1_re = real(v(vo1p) - v(vo1n))
let stage1_im = imag(v(vo1p) - v(vo1n))
let stage2_re = real(v(xla.o2p) - v(xla.o2n))
let stage2_im = imag(v(xla.o2p) - v(xla.o2n))
let stage3_re = real(v(vlap) - v(vlan))
let stage3_im = imag(v(vlap) - v(vlan))
let filter_re = real(v(xcomp.vfilt2_p) - v(xcomp.vfilt2_n))
let filter_im = imag(v(xcomp.vfilt2_p) - v(xcomp.vfilt2_n))
wrdata ac_limiter.txt stage0_re stage0_im stage1_re stage1_im stage2_re stage2_im stage3_re stage3_im filter_re filter_im
let stage1_gain = mag(v(vo1p) - v(vo1n))
meas ac gain_la1 find stage1_gain at=1meg
set gain_la1 = "$&gain_la1"

* limited swings, 3 uA to either side
let drive = $i_la3 + 3e-6
set drive = "$&drive"
alter iph dc = $drive
op
let swing_high_pa = v(voutp) - v(voutn)
let swing_high_la1 = v(vo1p) - v(vo1n)
let swing_high_la2 = v(xla.o2p) - v(xla.o2n)
let swing_high_la3 = v(vlap) - v(vlan)
print swing_high_pa swing_high_la1 swing_high_la2 swing_high_la3
let drive = $i_la3 - 3e-6
set drive = "$&drive"
alter iph dc = $drive
op
let swing_low_pa = v(voutp) - v(voutn)
let swing_low_la1 = v(vo1p) - v(vo1n)
let swing_low_la2 = v(xla.o2p) - v(xla.o2n)
let swing_low_la3 = v(vlap) - v(vlan)
print swing_low_pa swing_low_la1 swing_low_la2 swing_low_la3

* comparator: clocked bisection through the first stage, one decision a step on the
* clock's falling edge at 2 ns; its offset is the first stage's output where it trips
alter vclock pulse = [ $level 0 2n 100p 100p 24.9n 50n ]
let low = $i_la1 - 12e-3/$gain_la1
let high = $i_la1 + 12e-3/$gain_la1
set low = "$&low"
set high = "$&high"
set first_low = $low
set first_high = $high
repeat 9
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter iph dc = $middle
  tran 0.5n 5n
  let decision = v(cmp)[length(time) - 1]
  if decision gt $level/2
    set high = $middle
  else
    set low = $middle
  end
end
alter vclock pulse = [ 0 0 2n 100p 100p 24.9n 50n ]
let trip = ($low + $high)/2
set trip = "$&trip"
alter iph dc = $trip
op
let comp_offset_mv = 1e3*(v(vo1p) - v(vo1n))
if $low gt $first_low
  if $high lt $first_high
    print comp_offset_mv
  end
end

* search at a 6 uA average, bit by bit as the logic runs it, deciding on the first stage
alter iph dc = 6e-6
let code_dc = 0
set code_dc = 0
foreach bit 5 4 3 2 1 0
  alter vcode$bit dc = $level
  op
  let weight = 2^$bit
  if v(vo1p) lt v(vo1n)
    alter vcode$bit dc = 0
  else
    let code_dc = $code_dc + weight
    set code_dc = "$&code_dc"
  end
end
alter vhalf dc = $level

* offset after, dout's threshold against the 6 uA average
set low = 5.5e-6
set high = 6.5e-6
repeat 10
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter iph dc = $middle
  op
  if v(vlap) gt v(vlan)
    set high = $middle
  else
    set low = $middle
  end
end
let offset_after_dc_ua = 1e6*abs(($low + $high)/2 - 6e-6)
let code_dc = $code_dc
print offset_after_dc_ua code_dc
.endc
.end
