drift bench: the threshold at the code the search holds, moved to the other supply and temperature ends
.include spice/dhow_lane.spice
.include benches/model_lane.spice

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
