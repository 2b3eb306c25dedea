transient of one lane woken and put to sleep again in the array
.include spice/bias.spice
.include spice/bias_array.spice

.include benches/lane_tap.spice

vdd_near vdd0 0 {vdd}
vss_near vss0 0 0
vdd_far vdd33 0 {vdd}
vss_far vss33 0 0
rvdd_end vdd32 vdd33 sky130_fd_pr__res_generic_m5 w=40 l=150
rvss_end vss32 vss33 sky130_fd_pr__res_generic_m5 w=40 l=150

* A bare 20 uA source lets the operating point run off to megavolts at ss, -40 C, so the
* reference is drawn by a sink that falls off below 0.1 V as a transistor sink does.
bref ibias vss0 i=20u*tanh(v(ibias, vss0)/50m)
cref ibias vss0 1p

* lane 31 starts off, en rises at 0.1 us and falls at 1.1 us through a kit buffer
vdd_logic vdd_logic 0 {vdd}
ven di_en 0 pwl(0 0 100n 0 100.1n {vdd} 1100n {vdd} 1100.1n 0)
xbuffer di_en 0 0 vdd_logic vdd_logic en_wake sky130_fd_sc_hd__buf_1
xinverter en_wake 0 0 vdd_logic vdd_logic en_wake_n sky130_fd_sc_hd__inv_2
ven_on en_on 0 {vdd}
xarray ibias
+ en_wake en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on
+ en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on
+ ibias_lane31 ibias_lane30 ibias_lane29 ibias_lane28 ibias_lane27 ibias_lane26 ibias_lane25 ibias_lane24
+ ibias_lane23 ibias_lane22 ibias_lane21 ibias_lane20 ibias_lane19 ibias_lane18 ibias_lane17 ibias_lane16
+ ibias_lane15 ibias_lane14 ibias_lane13 ibias_lane12 ibias_lane11 ibias_lane10 ibias_lane9 ibias_lane8
+ ibias_lane7 ibias_lane6 ibias_lane5 ibias_lane4 ibias_lane3 ibias_lane2 ibias_lane1 ibias_lane0
+ vdd0 vss0 bias_array

xlane0 ibias_lane0 en_on 0 vdd0 vss0 vdd1 vss1 lane_tap position=0
xlane1 ibias_lane1 en_on 0 vdd1 vss1 vdd2 vss2 lane_tap position=1
xlane2 ibias_lane2 en_on 0 vdd2 vss2 vdd3 vss3 lane_tap position=2
xlane3 ibias_lane3 en_on 0 vdd3 vss3 vdd4 vss4 lane_tap position=3
xlane4 ibias_lane4 en_on 0 vdd4 vss4 vdd5 vss5 lane_tap position=4
xlane5 ibias_lane5 en_on 0 vdd5 vss5 vdd6 vss6 lane_tap position=5
xlane6 ibias_lane6 en_on 0 vdd6 vss6 vdd7 vss7 lane_tap position=6
xlane7 ibias_lane7 en_on 0 vdd7 vss7 vdd8 vss8 lane_tap position=7
xlane8 ibias_lane8 en_on 0 vdd8 vss8 vdd9 vss9 lane_tap position=8
xlane9 ibias_lane9 en_on 0 vdd9 vss9 vdd10 vss10 lane_tap position=9
xlane10 ibias_lane10 en_on 0 vdd10 vss10 vdd11 vss11 lane_tap position=10
xlane11 ibias_lane11 en_on 0 vdd11 vss11 vdd12 vss12 lane_tap position=11
xlane12 ibias_lane12 en_on 0 vdd12 vss12 vdd13 vss13 lane_tap position=12
xlane13 ibias_lane13 en_on 0 vdd13 vss13 vdd14 vss14 lane_tap position=13
xlane14 ibias_lane14 en_on 0 vdd14 vss14 vdd15 vss15 lane_tap position=14
xlane15 ibias_lane15 en_on 0 vdd15 vss15 vdd16 vss16 lane_tap position=15
xlane16 ibias_lane16 en_on 0 vdd16 vss16 vdd17 vss17 lane_tap position=16
xlane17 ibias_lane17 en_on 0 vdd17 vss17 vdd18 vss18 lane_tap position=17
xlane18 ibias_lane18 en_on 0 vdd18 vss18 vdd19 vss19 lane_tap position=18
xlane19 ibias_lane19 en_on 0 vdd19 vss19 vdd20 vss20 lane_tap position=19
xlane20 ibias_lane20 en_on 0 vdd20 vss20 vdd21 vss21 lane_tap position=20
xlane21 ibias_lane21 en_on 0 vdd21 vss21 vdd22 vss22 lane_tap position=21
xlane22 ibias_lane22 en_on 0 vdd22 vss22 vdd23 vss23 lane_tap position=22
xlane23 ibias_lane23 en_on 0 vdd23 vss23 vdd24 vss24 lane_tap position=23
xlane24 ibias_lane24 en_on 0 vdd24 vss24 vdd25 vss25 lane_tap position=24
xlane25 ibias_lane25 en_on 0 vdd25 vss25 vdd26 vss26 lane_tap position=25
xlane26 ibias_lane26 en_on 0 vdd26 vss26 vdd27 vss27 lane_tap position=26
xlane27 ibias_lane27 en_on 0 vdd27 vss27 vdd28 vss28 lane_tap position=27
xlane28 ibias_lane28 en_on 0 vdd28 vss28 vdd29 vss29 lane_tap position=28
xlane29 ibias_lane29 en_on 0 vdd29 vss29 vdd30 vss30 lane_tap position=29
xlane30 ibias_lane30 en_on 0 vdd30 vss30 vdd31 vss31 lane_tap position=30
xlane31 ibias_lane31 en_wake en_wake_n vdd31 vss31 vdd32 vss32 lane_tap position=31

.control
set num_threads=1
foreach lane 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  save v.xlane{$lane}.vsense#branch
end
save v.xlane31.vsupply#branch xlane31.vbn xlane31.vbp xlane31.vbd en_wake vdd_logic
* Gear integration, because trapezoidal rings from point to point by 1 % on the woken lane's
* current, which the settling check would read as a lane not yet settled.
option method=gear
tran 5n 1.5u

* last points before each edge of en
let rise_index = floor(mean(time lt 100n)*length(time)) - 1
let fall_index = floor(mean(time lt 1100n)*length(time)) - 1
let before_fall = time lt 1100n

* current drawn by the off lane through its copy and its bias cell
let off_na = 1e9*(abs(i(v.xlane31.vsense)[rise_index]) + abs(i(v.xlane31.vsupply)[rise_index]))

* woken lane against its values before en falls
let i_wake = i(v.xlane31.vsense)
let outside = (abs(i_wake/i_wake[fall_index] - 1) gt 0.01)
let outside = outside or (abs(v(xlane31.vbn) - v(xlane31.vbn)[fall_index]) gt 5m)
let outside = outside or (abs(v(xlane31.vbp) - v(xlane31.vbp)[fall_index]) gt 5m)
let outside = outside or (abs(v(xlane31.vbd) - v(xlane31.vbd)[fall_index]) gt 5m)
let en_level = v(en_wake)/v(vdd_logic)
meas tran t_rise when en_level=0.5 rise=1
meas tran t_settled when outside=0.5 cross=last from=100n to=1099n
let settle_us = (t_settled - t_rise)*1e6

* other lanes against their currents before each edge
let excursion = 0
foreach lane 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let i_lane = i(v.xlane{$lane}.vsense)
  let move = abs(i_lane - i_lane[rise_index])*before_fall + abs(i_lane - i_lane[fall_index])*(1 - before_fall)
  let excursion = max(excursion, vecmax(move))
end
let excursion_ua = 1e6*excursion
print excursion_ua settle_us off_na
.endc
.end
