dc, noise and capacitance bench of the offset dac and its bias
.include spice/bias.spice
.include spice/dac.spice

.param code=0 halfbit=0 viout=0.6
.param b5={floor(code/32)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}

* supplies: buffers, reference and loads have their own, so that vdd carries bias and dac alone
vdd VDD 0 {vdd}
vdd_logic vdd_logic 0 {vdd}
vdd_ref vdd_ref 0 {vdd}

* 20 uA reference with 10 Mohm and 1 pF of source impedance
iref vdd_ref ibias 20u
rref vdd_ref ibias 10meg
cref ibias 0 1p

xbias ibias vbn vbp vbd VDD 0 VDD 0 bias

* loads of the bias lines: a pa tail, and both tia sources as one device
vdd_load vdd_load 0 {vdd}
xpa_tail vpa_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
vpa_tail vpa_tail 0 0.5
xtia_src vtia_src vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=100 l=0.3 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
vtia_src vtia_src 0 0.9

* code bits through the lane's buffers
vin5 di_code5 0 {vdd*b5}
vin4 di_code4 0 {vdd*b4}
vin3 di_code3 0 {vdd*b3}
vin2 di_code2 0 {vdd*b2}
vin1 di_code1 0 {vdd*b1}
vin0 di_code0 0 {vdd*b0}
vinh di_half 0 {vdd*halfbit}
xbuf5 di_code5 0 0 vdd_logic vdd_logic code5 sky130_fd_sc_hd__buf_1
xbuf4 di_code4 0 0 vdd_logic vdd_logic code4 sky130_fd_sc_hd__buf_1
xbuf3 di_code3 0 0 vdd_logic vdd_logic code3 sky130_fd_sc_hd__buf_1
xbuf2 di_code2 0 0 vdd_logic vdd_logic code2 sky130_fd_sc_hd__buf_1
xbuf1 di_code1 0 0 vdd_logic vdd_logic code1 sky130_fd_sc_hd__buf_1
xbuf0 di_code0 0 0 vdd_logic vdd_logic code0 sky130_fd_sc_hd__buf_1
xbufh di_half 0 0 vdd_logic vdd_logic half sky130_fd_sc_hd__buf_1

xdac iout code5 code4 code3 code2 code1 code0 half vbd VDD 0 dac

* tia input held at a fixed voltage; hsense turns its current into a voltage for .noise
viout iout 0 dc {viout} ac 1
hsense vsense 0 viout 1

.control
* bias and the zero code
op
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vbd_v = v(vbd)
let i_bias_ua = -i(vdd)*1e6
print vbn_v vbp_v vbd_v i_bias_ua
let i_sink = -i(viout)
set i_zero = "$&i_sink"

* one bit at a time
foreach bit 0 1 2 3 4 5
  let weight = 2^$bit
  alterparam code = $&weight
  reset
  op
  let i_sink = -i(viout)
  set i_bit$bit = "$&i_sink"
end
alterparam code = 0
alterparam halfbit = 1
reset
op
let i_sink = -i(viout)
set i_half = "$&i_sink"

* midscale step and full scale
alterparam halfbit = 0
alterparam code = 31
reset
op
let i_sink = -i(viout)
set i_code31 = "$&i_sink"
alterparam code = 32
reset
op
let i_sink = -i(viout)
set i_code32 = "$&i_sink"
alterparam code = 63
reset
op
let i_sink = -i(viout)
set i_code63 = "$&i_sink"

let i_bit0_ua = ($i_bit0 - $i_zero)*1e6
let i_bit1_ua = ($i_bit1 - $i_zero)*1e6
let i_bit2_ua = ($i_bit2 - $i_zero)*1e6
let i_bit3_ua = ($i_bit3 - $i_zero)*1e6
let i_bit4_ua = ($i_bit4 - $i_zero)*1e6
let i_bit5_ua = ($i_bit5 - $i_zero)*1e6
let i_half_ua = ($i_half - $i_zero)*1e6
let i_off_pa = $i_zero*1e12
* the step is judged against the mean lsb, so a gain error does not count as dnl
let lsb_ua = ($i_code63 - $i_zero)*1e6/63
let dnl_mid_ua = abs(($i_code32 - $i_code31)*1e6 - lsb_ua)
print i_bit0_ua i_bit1_ua i_bit2_ua i_bit3_ua i_bit4_ua i_bit5_ua i_half_ua i_off_pa lsb_ua dnl_mid_ua

* worst bit weight against the mean lsb
let bit_ua = vector(6)
let bit_ua[0] = i_bit0_ua
let bit_ua[1] = i_bit1_ua
let bit_ua[2] = i_bit2_ua
let bit_ua[3] = i_bit3_ua
let bit_ua[4] = i_bit4_ua
let bit_ua[5] = i_bit5_ua
let weight_error_lsb = vecmax(abs(bit_ua/lsb_ua - 2^vector(6)))
print weight_error_lsb

* full scale with the half cell, over the input range
alterparam halfbit = 1
reset
op
let i_full_ua = -i(viout)*1e6
print i_full_ua
dc viout 0.4 1.0 0.005
let i_sweep = -i(viout)*1e6
meas dc i_full_max_ua max i_sweep
meas dc i_full_min_ua min i_sweep
meas dc i_full_at06_ua find i_sweep at=0.6
let compliance_pct = 100*(i_full_max_ua - i_full_min_ua)/i_full_at06_ua
print compliance_pct

* output capacitance at 100 MHz
alterparam halfbit = 0
alterparam code = 0
reset
ac lin 1 100meg 100meg
let c_out0_ff = imag(-i(viout))/(2*pi*100e6)*1e15
print c_out0_ff
alterparam code = 24
reset
ac lin 1 100meg 100meg
let c_out24_ff = imag(-i(viout))/(2*pi*100e6)*1e15
print c_out24_ff
alterparam code = 63
reset
ac lin 1 100meg 100meg
let c_out63_ff = imag(-i(viout))/(2*pi*100e6)*1e15
print c_out63_ff

* current noise at code 24
alterparam code = 24
reset
noise v(vsense) viout dec 20 1k 1g
let in_dac_na = onoise_total*1e9
print in_dac_na
.endc

.end
