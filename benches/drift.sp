drift bench: the threshold at the code the search holds, moved to the other supply and temperature ends
.include spice/dhow_lane.spice
.include benches/model_lane.spice
.include spice/bias_array.spice

* The lane's ibias comes from copy 31 of bias_array, over the array's longest route, so that the
* array's mirror moves with the supply and temperature as the lane does. The reference is drawn
* by a sink that falls off below 0.1 V as a transistor sink does, and the other 31 copies each
* feed one diode as wide as a lane's bank of 80 units (ten of 3.36 um in 8 fingers).
bref iref_array 0 i=20u*tanh(v(iref_array)/50m)
cref iref_array 0 1p
xbias_array iref_array
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ ibias_copy31 ibias_copy30 ibias_copy29 ibias_copy28 ibias_copy27 ibias_copy26 ibias_copy25
+ ibias_copy24 ibias_copy23 ibias_copy22 ibias_copy21 ibias_copy20 ibias_copy19 ibias_copy18
+ ibias_copy17 ibias_copy16 ibias_copy15 ibias_copy14 ibias_copy13 ibias_copy12 ibias_copy11
+ ibias_copy10 ibias_copy9 ibias_copy8 ibias_copy7 ibias_copy6 ibias_copy5 ibias_copy4
+ ibias_copy3 ibias_copy2 ibias_copy1 ibias_copy0
+ VDD 0 bias_array
rroute ibias_copy31 ibias sky130_fd_pr__res_generic_m3 w=1 l=4800
xbank0 ibias_copy0 ibias_copy0 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank1 ibias_copy1 ibias_copy1 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank2 ibias_copy2 ibias_copy2 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank3 ibias_copy3 ibias_copy3 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank4 ibias_copy4 ibias_copy4 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank5 ibias_copy5 ibias_copy5 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank6 ibias_copy6 ibias_copy6 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank7 ibias_copy7 ibias_copy7 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank8 ibias_copy8 ibias_copy8 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank9 ibias_copy9 ibias_copy9 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank10 ibias_copy10 ibias_copy10 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank11 ibias_copy11 ibias_copy11 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank12 ibias_copy12 ibias_copy12 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank13 ibias_copy13 ibias_copy13 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank14 ibias_copy14 ibias_copy14 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank15 ibias_copy15 ibias_copy15 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank16 ibias_copy16 ibias_copy16 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank17 ibias_copy17 ibias_copy17 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank18 ibias_copy18 ibias_copy18 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank19 ibias_copy19 ibias_copy19 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank20 ibias_copy20 ibias_copy20 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank21 ibias_copy21 ibias_copy21 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank22 ibias_copy22 ibias_copy22 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank23 ibias_copy23 ibias_copy23 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank24 ibias_copy24 ibias_copy24 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank25 ibias_copy25 ibias_copy25 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank26 ibias_copy26 ibias_copy26 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank27 ibias_copy27 ibias_copy27 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank28 ibias_copy28 ibias_copy28 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank29 ibias_copy29 ibias_copy29 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10
xbank30 ibias_copy30 ibias_copy30 0 0 sky130_fd_pr__nfet_01v8 l=16 w=3.36 nf=8 m=10

* the circuit's temperature as a node, so that the deck knows its corner's own
btemp vtemp 0 v=temper
rtemp vtemp 0 1meg

.control
op
let supply = v(vdd)
let own_temp = v(vtemp)
set own_vdd = "$&supply"
set own_temp = "$&own_temp"
set level = "$&supply"

* search at a 6 uA average, bit by bit as the logic runs it, deciding on the first stage, then
* the half cell on as after done; variables outlive the plots that each op makes, vectors do not
set code = 0
foreach bit 5 4 3 2 1 0
  alter vcode$bit dc = $level
  op
  if v(vo1p) lt v(vo1n)
    alter vcode$bit dc = 0
  else
    let code = $code + 2^$bit
    set code = "$&code"
  end
end
alter vhalf dc = $level

* the other ends of the range: one supply end and one temperature end at a corner on the edge,
* both ends at a corner inside it; every pair of supply and temperature, the corner's own first
set supplies = ( $own_vdd )
if abs($own_vdd - 1.62) gt 1e-3
  set supplies = ( $supplies 1.62 )
end
if abs($own_vdd - 1.98) gt 1e-3
  set supplies = ( $supplies 1.98 )
end
set heats = ( $own_temp )
if abs($own_temp + 40) gt 0.01
  set heats = ( $heats -40 )
end
if abs($own_temp - 85) gt 0.01
  set heats = ( $heats 85 )
end

* threshold by bisection within 1 uA of 6 uA at the corner itself, then within 1 uA of that at
* every move; a threshold outside its bracket, or a supply or temperature not reached, prints no
* drift. A variable named temp would set the option itself, so the loop's is heat
set moves = 0
set drift = 0
set valid = 1
foreach supply $supplies
  foreach heat $heats
    alter vdd dc = $supply
    alter vbench dc = $supply
    option temp = $heat
    if $moves eq 0
      set centre = 6e-6
    else
      set centre = $threshold
    end
    let low = $centre - 1e-6
    let high = $centre + 1e-6
    set low = "$&low"
    set high = "$&high"
    set first_low = $low
    set first_high = $high
    repeat 12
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
    if $low le $first_low
      set valid = 0
    end
    if $high ge $first_high
      set valid = 0
    end
    if abs(v(vtemp) - $heat) gt 0.01
      set valid = 0
    end
    if abs(v(vdd) - $supply) gt 1e-3
      set valid = 0
    end
    let found = ($low + $high)/2
    if $moves eq 0
      set threshold = "$&found"
    else
      let move_ua = 1e6*(found - $threshold)
      echo "drift at $supply V, $heat C: $&move_ua uA"
      if abs(move_ua) gt $drift
        let drift = abs(move_ua)
        set drift = "$&drift"
      end
    end
    let moves = $moves + 1
    set moves = "$&moves"
  end
end

let code = $code
let threshold_ua = 1e6*$threshold
let moved_to = $moves - 1
print code threshold_ua moved_to
if $valid
  let drift_ua = $drift
  print drift_ua
end
.endc
.end
