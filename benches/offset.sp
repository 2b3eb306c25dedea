offset bench, first cut: the search run at dc on the transistors
.include spice/dhow_lane.spice

vdd VDD 0 {vdd}
vhigh vhigh 0 {vdd}
ibias VDD ibias 20u
rbias VDD ibias 10meg
cpd iph 0 100f
iph 0 iph dc 0

* dac code from the bench, through kit buffers
vcode5 set5 0 0
vcode4 set4 0 0
vcode3 set3 0 0
vcode2 set2 0 0
vcode1 set1 0 0
vcode0 set0 0 0
vhalf seth 0 0
xset5 set5 0 0 VDD VDD code5 sky130_fd_sc_hd__buf_1
xset4 set4 0 0 VDD VDD code4 sky130_fd_sc_hd__buf_1
xset3 set3 0 0 VDD VDD code3 sky130_fd_sc_hd__buf_1
xset2 set2 0 0 VDD VDD code2 sky130_fd_sc_hd__buf_1
xset1 set1 0 0 VDD VDD code1 sky130_fd_sc_hd__buf_1
xset0 set0 0 0 VDD VDD code0 sky130_fd_sc_hd__buf_1
xseth seth 0 0 VDD VDD half sky130_fd_sc_hd__buf_1
xclock 0 0 0 VDD VDD clk sky130_fd_sc_hd__buf_2

xlane iph ibias clk code5 code4 code3 code2 code1 code0 half cmp dout doutb VDD 0 dhow_lane
xload_cmp cmp 0 0 VDD VDD load_cmp sky130_fd_sc_hd__buf_1
xload_p dout 0 0 VDD VDD load_p sky130_fd_sc_hd__inv_1
xload_n doutb 0 0 VDD VDD load_n sky130_fd_sc_hd__inv_1

.control
* the control language keeps numbers across analyses only as variables, so each
* bisection step turns its midpoint into one before the next operating point

* offset before trim: input current at the last stage's threshold, dac off
set low = -4e-6
set high = 4e-6
op
repeat 13
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter iph dc = $middle
  op
  if v(xlane.vlap) gt v(xlane.vlan)
    set high = $middle
  else
    set low = $middle
  end
end
let offset_before_ua = 1e6*abs(($low + $high)/2)
print offset_before_ua

* search at a 6 uA average, bit by bit as the logic runs it, deciding on the first stage
alter iph dc = 6e-6
op
let level = v(vhigh)
set level = "$&level"
let code_final = 0
set code_final = 0
foreach bit 5 4 3 2 1 0
  alter vcode$bit dc = $level
  op
  let weight = 2^$bit
  if v(xlane.vo1p) lt v(xlane.vo1n)
    alter vcode$bit dc = 0
  else
    let code_final = $code_final + weight
    set code_final = "$&code_final"
  end
end
alter vhalf dc = $level

* offset after: threshold left at dout against the 6 uA average
set low = 3e-6
set high = 9e-6
repeat 13
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter iph dc = $middle
  op
  if v(xlane.vlap) gt v(xlane.vlan)
    set high = $middle
  else
    set low = $middle
  end
end
let offset_after_ua = 1e6*abs(($low + $high)/2 - 6e-6)
let code_final = $code_final
print offset_after_ua code_final
.endc
.end
