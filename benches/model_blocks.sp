model block runs: one lane's blocks at one corner and one mismatch draw
* run by model/lane.py in the signoff run folder, which holds the header, the cells and the kit cells
.include header.spice
.include cells.spice
.include kit_cells.spice

.include benches/model_lane.spice
.include benches/bias_source.spice

* operating point of the same draw from benches/model_nodeset.sp, a start for every operating
* point below
.include nodeset.spice

.control
set wr_singlescale
set wr_vecnames

* the search, the offset after it and the comparator's bisection run in a mismatch sample alone;
* model/lane.py sets this to 0 at a corner without one
set offset_figures = 1

* supply level for the code sources
op
let level = v(vbench)
set level = "$&level"

* transimpedance, tia and post amplifier at code 24 and a 6 uA average, as the ac bench runs them
alter vcode4 dc = $level
alter vcode3 dc = $level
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

* output noise over the midband transimpedance, default solver; the model's search in a
* mismatch sample runs without noise, so it is left out there
if $offset_figures eq 0
  noise v(voutp, voutn) iph dec 20 1k 1g
  let in_rms_na = 1e9*onoise_total/$zt_mid
  print in_rms_na
  setplot previous
  wrdata noise_output.txt onoise_spectrum
end

* dac bit currents into the tia input at a 6 uA average, against the zero code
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

* search at a 6 uA average, bit by bit as the logic runs it, deciding on the first stage
if $offset_figures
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
  let code_dc = $code_dc
  print code_dc
end

* thresholds at code 0: the post amplifier's by secant steps from 0 uA, it is linear there
alter vhalf dc = 0
foreach bit 0 1 2 3 4 5
  alter vcode$bit dc = 0
end
set x_now = 0
set x_last = 0
set f_last = 0
repeat 3
  alter iph dc = $x_now
  op
  let f_now = v(voutp) - v(voutn)
  if $x_now eq $x_last
    let x_next = 0.2e-6
  else
    let x_next = $x_now - f_now*($x_now - $x_last)/(f_now - $f_last)
  end
  set x_last = $x_now
  set f_last = "$&f_now"
  set x_now = "$&x_next"
end
set i_pa = $x_now

* the first limiter stage by false position (Illinois) within 1 uA of the post amplifier's
* threshold, where it limits on both sides; then its gain from the photocurrent, 10 nA on
let x_a = $i_pa - 1e-6
let x_b = $i_pa + 1e-6
set x_a = "$&x_a"
set x_b = "$&x_b"
alter iph dc = $x_a
op
let f_a = v(vo1p) - v(vo1n)
set f_a = "$&f_a"
alter iph dc = $x_b
op
let f_b = v(vo1p) - v(vo1n)
set f_b = "$&f_b"
repeat 5
  let x_c = $x_b - $f_b*($x_b - $x_a)/($f_b - $f_a)
  set x_c = "$&x_c"
  alter iph dc = $x_c
  op
  let f_c = v(vo1p) - v(vo1n)
  if f_c*$f_b lt 0
    set x_a = $x_b
    set f_a = $f_b
  else
    let f_half = $f_a/2
    set f_a = "$&f_half"
  end
  set x_b = $x_c
  set f_b = "$&f_c"
end
set i_la1 = $x_b
let x_d = $i_la1 + 10e-9
set x_d = "$&x_d"
alter iph dc = $x_d
op
let slope = (v(vo1p) - v(vo1n) - $f_b)/10e-9
set gain_la1 = "$&slope"

* the last stage by bisection, its gain is too high for false position
let low = $i_la1 - 0.4e-6
let high = $i_la1 + 0.4e-6
set low = "$&low"
set high = "$&high"
set first_low = $low
set first_high = $high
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
print path_pa_ua path_la1_ua path_la3_ua
if $low gt $first_low
  if $high lt $first_high
    print offset_before_ua
  end
end

* comparator: clocked bisection through the first stage at code 0, each decision a short
* transient from an operating point, where the clock is high and the comparator in reset, to
* its falling edge at 2 ns; the offset is the first stage's output where it trips
if $offset_figures
  let low = $i_la1 - 8e-3/$gain_la1
  let high = $i_la1 + 8e-3/$gain_la1
  set low = "$&low"
  set high = "$&high"
  set first_low = $low
  set first_high = $high
  save v(cmp)
  repeat 5
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alter iph dc = $middle
    tran 0.5n 5n
    let n = length(time)
    if v(cmp)[n-1] gt $level/2
      set high = $middle
    else
      set low = $middle
    end
  end
  let comp_offset_mv = 1e3*$gain_la1*(($low + $high)/2 - $i_la1)
  if $low gt $first_low
    if $high lt $first_high
      print comp_offset_mv
    end
  end
  save all
end

* limited swings, 3 uA to either side
delete all
foreach side 3e-6 -3e-6
  let drive = $i_la3 + $side
  set drive = "$&drive"
  alter iph dc = $drive
  op
  let swing_la1 = v(vo1p) - v(vo1n)
  let swing_la2 = v(xla.o2p) - v(xla.o2n)
  let swing_la3 = v(vlap) - v(vlan)
  if $side gt 0
    let swing_high_la1 = swing_la1
    let swing_high_la2 = swing_la2
    let swing_high_la3 = swing_la3
    print swing_high_la1 swing_high_la2 swing_high_la3
  else
    let swing_low_la1 = swing_la1
    let swing_low_la2 = swing_la2
    let swing_low_la3 = swing_la3
    print swing_low_la1 swing_low_la2 swing_low_la3
  end
end

* offset after, dout's threshold against the 6 uA average with the half cell on, by bisection
* about the threshold that the bit currents and the path's own give
if $offset_figures
  foreach bit 0 1 2 3 4 5
    if floor($code_dc/2^$bit) - 2*floor($code_dc/2^($bit + 1)) gt 0.5
      alter vcode$bit dc = $level
    end
  end
  alter vhalf dc = $level
  let estimate = $i_la3 + $i_half - $i_zero
  let estimate = estimate + (floor($code_dc/1) - 2*floor($code_dc/2))*($i_bit0 - $i_zero)
  let estimate = estimate + (floor($code_dc/2) - 2*floor($code_dc/4))*($i_bit1 - $i_zero)
  let estimate = estimate + (floor($code_dc/4) - 2*floor($code_dc/8))*($i_bit2 - $i_zero)
  let estimate = estimate + (floor($code_dc/8) - 2*floor($code_dc/16))*($i_bit3 - $i_zero)
  let estimate = estimate + (floor($code_dc/16) - 2*floor($code_dc/32))*($i_bit4 - $i_zero)
  let estimate = estimate + (floor($code_dc/32) - 2*floor($code_dc/64))*($i_bit5 - $i_zero)
  let low = estimate - 32e-9
  let high = estimate + 32e-9
  set low = "$&low"
  set high = "$&high"
  set first_low = $low
  set first_high = $high
  repeat 6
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
  if $low gt $first_low
    if $high lt $first_high
      print offset_after_dc_ua
    end
  end
end

* limiter stages and comparator filter about the last stage's threshold, at code 0
alter vhalf dc = 0
foreach bit 0 1 2 3 4 5
  alter vcode$bit dc = 0
end
alter iph dc = $i_la3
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
.endc
.end
