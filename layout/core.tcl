# The core (main TIA, dummy TIA, post amplifier) drawn with the kit's own device generators.
# Run by `make gds`: magic -dnull -noconsole -rcfile <kit magicrc> layout/core.tcl
# Writes build/layout/core.gds. Every device is one of the kit's generated cells; this script
# places them and draws the wires. Coordinates are in um.
#
# Floor plan, west to east: main TIA | r_sp | PA | r_sn | dummy TIA (the main's mirror image
# about the PA's axis, x = 0). VDD rail on top (metal1, y = 47 to 48) with each TIA's
# power-down switch above it, VSS rail below the devices (metal1 to metal3, y = 0 to 1), the
# MIM capacitors and r_ref in a strip under the VSS rail, the capacitors' top plates reached
# on metal4. Ports: iin with fb beside it on the west edge, iref with fbd on the east edge (the
# lane joins each pair), cms and cmr side by side inside the PA (the lane joins them; keeping
# that wire short keeps the common-mode loop's margin), the rest on the north edge. Layers:
# metal1 inside devices and the rails, metal2 straps and short wires, metal3 long verticals,
# metal4 to the capacitors' top plates, for the cms line, for VDD down the axis to the
# common-mode loads, and for en_n.

set out [file normalize build/layout]
file mkdir $out

# the kit's generators draw in internal units, so the units switch only around them
proc mk {type args} {
    units internal
    set g [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
    units microns
    return $g
}
# the generated cell's fixed box (device and its guard ring), in the units in force (um)
proc fbox {g} { return [cellname list property $g FIXED_BBOX] }
proc put {g name x y {orient 0}} {
    box 0 0 0 0
    getcell $g $orient child 0 0 parent ${x}um ${y}um
    identify $name
}
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}
# horizontal and vertical wires of width w centred on y or x
proc hw {layer x1 x2 y {w 0.3}} { rect $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}] }
proc vw {layer x y1 y2 {w 0.3}} { rect $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }
# one via, its smallest legal square, with metal pads around it that meet the kit's
# enclosure (the wider side east-west) and minimum-area rules
array set vhalf {via1 0.13 via2 0.14 via3 0.16}
array set vpad {via1 {metal1 0.165 0.13 metal2 0.165 0.13} via2 {metal2 0.19 0.15 metal3 0.3 0.3} via3 {metal3 0.3 0.3 metal4 0.3 0.3}}
proc via {layer x y} {
    foreach {m hx hy} $::vpad($layer) { rect $m [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}] }
    set h $::vhalf($layer)
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
# vias from metal `from` up to metal `to` at one point (1 metal1 ... 4 metal4)
proc stack {x y from to} {
    for {set m $from} {$m < $to} {incr m} { via via$m $x $y }
}
proc label_net {name layer x y} {
    box [expr {$x-0.15}]um [expr {$y-0.15}]um [expr {$x+0.15}]um [expr {$y+0.15}]um
    paint $layer
    label $name FreeSans 0.2um 0 0 0 c $layer
}
proc label_port {name layer x y} {
    label_net $name $layer $x $y
    port make
}

# A transistor from the generator, W the total width over nf fingers. Its guard ring is tied
# in metal1 on the side `tie` (gt top, gb bottom); two cells that share a ring side tie it
# once, as the ties' contacts would otherwise come too close at the shared corner. Gate pads
# sit in a row above (gate row gt) and below (gb) the fingers; the rows named in `rows` are
# strapped in metal1, and two rows are joined on the side `join` (w or e). D(name) keeps x, y,
# the ring's bottom (rb), the strips' x and middle (ym) and the rows' y. y is the ring's top
# (at top), bottom (at bot) or the device's centre (at mid).
proc mos {name type x y W L nf tie {rows gt} {at mid} {join w}} {
    set w [expr {double($W)/$nf}]
    # pads only on the rows in use (an unused pad is below metal1's minimum area)
    set tc [expr {"gt" in $rows || $rows eq ""}]
    set bc [expr {"gb" in $rows || $rows eq ""}]
    # tie "" leaves the ring untied, where a neighbour sharing it ties it
    set ties [expr {$tie eq "" ? {} : [list via$tie 100]}]
    set g [mk $type w $w l $L nf $nf {*}$ties topc $tc botc $bc]
    lassign [fbox $g] x1 y1 x2 y2
    set hx $x2
    set hy $y2
    if {$at eq "top"} { set y [expr {$y - $hy}] } elseif {$at eq "bot"} { set y [expr {$y + $hy}] }
    put $g $name $x $y
    set p [expr {(2*$hx - 1.14)/$nf}]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {$x - $nf*$p/2 + $i*$p}] }
    set gt [expr {$y + $hy - 0.51}]
    set gb [expr {$y - $hy + 0.51}]
    # strips' middle: the strips end nearer the ring on a side without gate pads
    set ym [expr {$y + (($bc ? 0.81 : 0.475) - ($tc ? 0.81 : 0.475))/2}]
    set ::D($name) [dict create x $x y $y rb [expr {$y - $hy}] xs $xs gt $gt gb $gb ym $ym]
    set xa [lindex $xs 0]
    set xb [lindex $xs end]
    foreach r $rows { hw metal1 [expr {$xa+0.1}] [expr {$xb-0.1}] [dict get $::D($name) $r] 0.23 }
    if {[llength $rows] == 2} {
        set s [expr {$join eq "e" ? -1 : 1}]
        set xj [expr {$join eq "e" ? $xb : $xa}]
        foreach r {gt gb} { hw metal1 [expr {$xj-$s*0.575}] [expr {$xj+$s*0.1}] [dict get $::D($name) $r] 0.23 }
        vw metal1 [expr {$xj-$s*0.45}] [expr {$gb-0.115}] [expr {$gt+0.115}] 0.25
    }
}
proc dv {name key} { return [dict get $::D($name) $key] }
# metal2 strap at y over the even (sources) or odd (drains) strips, a via1 on each
proc strap {name parity y {x1 {}} {x2 {}}} {
    set xs [dv $name xs]
    set sel {}
    for {set i [expr {$parity eq "odd"}]} {$i < [llength $xs]} {incr i 2} { lappend sel [lindex $xs $i] }
    foreach x $sel { via via1 $x $y }
    if {$x1 eq ""} { set x1 [lindex $sel 0] }
    if {$x2 eq ""} { set x2 [lindex $sel end] }
    hw metal2 [expr {min($x1,[lindex $sel 0])-0.165}] [expr {max($x2,[lindex $sel end])+0.165}] $y 0.26
    return $sel
}
# a resistor from the generator, its body vertical, placed by the bottom of its guard ring;
# R(name) keeps the centres of its two pads
proc res {name type x ybot l {tie 0}} {
    set g [mk $type l $l {*}[expr {$tie ? {viagb 100} : {}}]]
    lassign [fbox $g] x1 y1 x2 y2
    set y [expr {$ybot + $y2}]
    put $g $name $x $y
    set ::R($name) [dict create x $x top [expr {$y + $y2 - 1.65}] bot [expr {$y - $y2 + 1.65}]]
}
proc rv {name key} { return [dict get $::R($name) $key] }
# a MiM capacitor from the generator, placed by the centre of its plate; C(name) keeps the
# plate's half size
proc cap {name x y w l} {
    set g [mk cap_mim_m3_1 w $w l $l]
    lassign [fbox $g] x1 y1 x2 y2
    put $g $name [expr {$x - ($x1+$x2)/2}] $y
    set ::C($name) [dict create x $x y $y hw [expr {$w/2}] hl [expr {$l/2}]]
}
proc cv {name key} { return [dict get $::C($name) $key] }

# ---------------------------------------------------------------------------------------------
# TIA, drawn once with its outer (input) edge at x = 0 and its inner edge at x = 17; the main
# TIA is placed as drawn, the dummy as its mirror image.
load tia -silent
units microns
snap internal

# R_F 0.69 x 38.2 um and R_D 0.69 x 20 um (tia schematic), bodies vertical beside the devices.
# R_F's top pad is fb, level with the input device and beside the in exit, so that the lane
# joins fb to in over a short wire; its bottom pad is out. R_D's top pad (vdd_rd) ends just
# under the VDD rail, clear of it.
res r_f res_high_po_0p69 1.2 1.4 38.2 1
res r_d res_high_po_0p69 3.6 [expr {46.95 - 2*(19.84/2 + 2.725)}] 20
# source 45/0.3 in 15 fingers, its ring tied into the VDD rail at y = 47.1
mos m_src pfet_01v8 10.6 47.1 45 0.3 15 gt gt top
# input 16/0.15 in 8 fingers, both gate rows strapped and joined on the west
mos m_in nfet_01v8 10.6 41.55 16 0.15 8 gb {gt gb} top
# c_comp 3.1 x 3.1 um below the input device
cap c_comp 11.0 34.8 3.1 3.1

# out: drains of both devices, R_D's bottom, c_comp's top plate, and R_F's bottom pad on the
# metal2 vertical at x = 3.6 in R_D's column; to the cell edge
set yd 43.75
strap m_src odd $yd [rv r_d x] 17.0
strap m_in odd 40.5
vw metal2 10.6 40.5 $yd 0.4
via via1 [rv r_f x] [rv r_f bot]
hw metal2 [expr {[rv r_f x]-0.15}] [rv r_d x] [rv r_f bot]
vw metal2 [rv r_d x] [expr {[rv r_f bot]-0.15}] $yd
via via1 [rv r_d x] [rv r_d bot]
stack 10.6 42.0 2 4
vw metal4 10.6 [cv c_comp y] 42.0 0.4
# VDD: sources up to the rail
foreach x [strap m_src even 45.75] { vw metal2 $x 45.75 47.1 0.26 ; via via1 $x 47.1 }

# m_off 32/0.15 in 8 fingers above the rail over R_D, turned so that its fingers run east-west:
# the drain strap then drops straight onto R_D's top pad, and two source straps onto the rail.
# At L = 0.15 the generator alternates the gate pads between the west and east columns, which
# are joined over the top finger. The ring is tied on the side that lies on the rail.
set xoff [rv r_d x]
set yoff 50.5
put [mk pfet_01v8_hvt w 4 l 0.15 nf 8 viagr 100 topc 1 botc 1] m_off $xoff $yoff 90
set drains {}
set sources {}
for {set i 0} {$i <= 8} {incr i} {
    set y [expr {$yoff + 1.92 - 0.48*$i}]
    if {$i % 2} { lappend drains $y } else { lappend sources $y }
}
foreach dx {-2.32 2.32} { vw metal1 [expr {$xoff + $dx}] [expr {$yoff - 1.825}] [expr {$yoff + 2.495}] 0.23 }
hw metal1 [expr {$xoff - 2.435}] [expr {$xoff + 2.435}] [expr {$yoff + 2.37}] 0.25
# vdd_rd: two via1 on every drain finger, 0.84 um of metal2, four via1 on R_D's pad
foreach y $drains { foreach dx {-0.24 0.24} { via via1 [expr {$xoff + $dx}] $y } }
rect metal2 [expr {$xoff - 0.42}] 44.47 [expr {$xoff + 0.42}] [expr {[lindex $drains 0] + 0.13}]
foreach y {44.6 45.1 45.6 46.1} { via via1 $xoff $y }
# VDD: source straps down to the rail
foreach x [list [expr {$xoff - 1.4}] [expr {$xoff + 1.4}]] {
    foreach y [concat $sources 47.25 47.75] { via via1 $x $y }
    rect metal2 [expr {$x - 0.25}] 47.12 [expr {$x + 0.25}] [expr {[lindex $sources 0] + 0.13}]
}
# one well with m_src, whose well ends 0.4 um below
rect nwell [expr {[dv m_src x] - 5.26}] 47.3 [expr {$xoff + 3.095}] 47.8
# en_n: from the join east, down to y = 48.3 and on to the cell edge in metal4
set yen_n 48.3
stack [expr {$xoff + 2.32}] [expr {$yoff + 2.37}] 1 4
hw metal4 [expr {$xoff + 2.32}] 7.35 [expr {$yoff + 2.37}]
vw metal4 7.2 $yen_n [expr {$yoff + 2.52}]
hw metal4 7.05 17.0 $yen_n

# VSS: the input device's sources on a 1.2 um strap, then down a 1.2 um column at x = 14.5 to
# the rail, both in metal2 and metal3. The column takes c_comp's bottom plate, 1.35 um clear
# of the MiM plate, and the device's ring.
set ys 39.45
set xr 14.5
set sources {}
for {set i 0} {$i < [llength [dv m_in xs]]} {incr i 2} { lappend sources [lindex [dv m_in xs] $i] }
foreach x $sources {
    foreach dy {-0.43 0 0.43} { via via1 $x [expr {$ys + $dy}] }
}
foreach m {metal2 metal3} {
    rect $m [expr {[lindex $sources 0] - 0.165}] [expr {$ys - 0.6}] [expr {$xr + 0.6}] [expr {$ys + 0.6}]
    rect $m [expr {$xr - 0.6}] 0 [expr {$xr + 0.6}] [expr {$ys + 0.6}]
}
foreach x [lrange $sources 0 end-1] { via via2 [expr {$x + 0.48}] $ys }
for {set y 1.5} {$y < $ys - 0.8} {set y [expr {$y + 1.0}]} {
    foreach dx {-0.3 0.3} { via via2 [expr {$xr + $dx}] $y }
}
via via1 13.0 [dv m_in rb]
hw metal2 13.0 $xr [dv m_in rb] 0.26
# R_F's ring into the rail
rect metal1 0.6 0.9 1.8 1.45

# in: gate rows out to the west edge on metal3
set xj [expr {[lindex [dv m_in xs] 0] - 0.45}]
hw metal1 6.0 $xj [dv m_in y] 0.23
stack 6.1 [dv m_in y] 1 3
hw metal3 0 6.1 [dv m_in y] 0.3
# fb: R_F's top pad down on metal3 to the west edge, 0.8 um above in
set yfb [expr {[dv m_in y] + 0.8}]
stack [rv r_f x] [rv r_f top] 1 3
vw metal3 [rv r_f x] $yfb [rv r_f top]
hw metal3 0 [expr {[rv r_f x] + 0.15}] $yfb
# vbp: gate row out to the east, up to the vbp line at y = 48.6
hw metal1 [expr {[lindex [dv m_src xs] end] - 0.1}] 16.35 [dv m_src gt] 0.23
via via1 16.2 [dv m_src gt]
vw metal2 16.2 [dv m_src gt] 48.75 0.26
# end of tia

# ---------------------------------------------------------------------------------------------
# Post amplifier, centred on x = 0
load pa -silent
units microns
snap internal

# Input pair: 12 units of 5/0.35 um, one finger each, in the order A B B A A B B A A B B A
# (A = m_inp: gate vref, drain outn; B = m_inn: gate vtia_main, drain outp), a shorted dummy
# unit at each end. Neighbouring units share their guard ring. Tracks in metal2: inp on the
# top gate pads, inn on the bottom ones, outn, outp and vtail over the fingers.
set pat {D A B B A A B B A A B B A D}
set yp 24.0
set yinp 0 ; set yinn 0
for {set k 0} {$k < 14} {incr k} {
    set x [expr {($k - 6.5) * 1.78}]
    set t [lindex $pat $k]
    set rows [expr {$t eq "A" ? "gt" : "gb"}]
    mos u$k nfet_01v8_lvt $x $yp 5 0.35 1 [expr {$k % 2 ? "" : "gb"}] $rows
    lassign [dv u$k xs] xsrc xdrn
    if {$t eq "D"} {
        rect metal1 [expr {$x-0.435}] [expr {[dv u$k gb]-0.9}] [expr {$x+0.435}] [expr {[dv u$k gb]+0.7}]
        continue
    }
    via via1 $xsrc 22.5
    if {$t eq "A"} {
        via via1 $x [dv u$k gt] ; set yinp [dv u$k gt]
        via via1 $xdrn 25.7
    } else {
        via via1 $x [dv u$k gb] ; set yinn [dv u$k gb]
        via via1 $xdrn 24.1
    }
}
hw metal2 -10.1 12.5 $yinp 0.26 ;# inp, on to vref east of the cell
hw metal2 -16.65 10.1 $yinn 0.26 ;# inn, from vtia_main west of the cell
hw metal2 -14.15 10.4 24.1 0.26 ;# outp, to r_sp
hw metal2 -10.4 14.15 25.7 0.26 ;# outn, to r_sn
hw metal2 -10.4 10.4 22.5 0.26 ;# vtail
# the ring under the pair into the VSS rail at both ends
foreach x {-11.57 11.57} { vw metal1 $x 0.9 20.7 0.4 }

# Tail and trim 80/0.25 um in 16 fingers each under the pair, mirror images about the axis.
# At L = 0.25 the generator alternates the gate pads between the rows, so both rows are
# strapped, joined on the outer side. Sources to the rings at the outer ends, and the rings
# into the VSS rail there.
mos m_tail nfet_01v8 -5.14 20.2 80 0.25 16 gb {gt gb} top w
mos m_trim nfet_01v8 5.14 20.2 80 0.25 16 gb {gt gb} top e
strap m_tail odd 18.6 {} 0
strap m_trim odd 18.6 0 {}
strap m_tail even 15.3 {} 0
strap m_trim even 15.3 0 {}
set yt [dv m_tail rb]
foreach x [list [lindex [dv m_tail xs] 0] [lindex [dv m_trim xs] end]] { vw metal2 $x $yt 15.3 0.26 ; via via1 $x $yt }
foreach x {-9.5 9.5} { vw metal1 $x 0.9 $yt 0.6 }
# vtail up to the pair's track
via via2 0 18.6
vw metal3 0 18.6 22.5 0.3
via via2 0 22.5
set yg [dv m_tail gt]

# Common-mode amplifier and replica inverter, compact under the tail so that vmir, vcmfb and
# vsw stay short: the nfets in a row aligned at y = 4, m_cmtail under the vbn line, the matched
# pair m_cmp and m_cmn on either side of the axis in the same orientation, the replica nfet
# further east; above them the matched loads m_cmld and m_cmlo sharing a ring on the axis,
# and the replica pfet over its nfet.
set yn 4.0
set yp 8.86
mos m_cmtail nfet_01v8 -5.15 $yn 2 0.25 1 gb gt bot
mos m_cmp nfet_01v8_lvt -1.215 $yn 3 0.5 1 gb gb bot
mos m_cmn nfet_01v8_lvt 1.215 $yn 3 0.5 1 gb gb bot
mos m_repn nfet_01v8_lvt 7.55 $yn 0.7 0.15 1 gb gt bot
mos m_cmld pfet_01v8 -0.965 $yp 2 0.5 1 gt gt bot
mos m_cmlo pfet_01v8 0.965 $yp 2 0.5 1 "" gt bot
mos m_repp pfet_01v8 7.55 $yp 1.4 0.15 1 gt gt bot
proc src {n} { return [lindex [dv $n xs] 0] }
proc drn {n} { return [lindex [dv $n xs] 1] }
# nfet rings into the VSS rail, the pair's on the sides that face each other; the sources of
# cmtail and of the replica nfet straight down to their rings
foreach {n dx} {m_cmtail 0 m_cmp 0.6 m_cmn -0.6 m_repn 0} {
    vw metal1 [expr {[dv $n x] + $dx}] 0.9 [dv $n rb] 0.4
}
foreach n {m_cmtail m_repn} {
    rect metal1 [expr {[src $n]-0.115}] [dv $n rb] [expr {[src $n]+0.115}] [dv $n ym]
}
# VDD: the rings of the loads and of the replica pfet from the metal4 line that comes down the
# axis from the VDD rail
set yv [expr {2*[dv m_cmld y] - [dv m_cmld rb]}]
set yr [expr {2*[dv m_repp y] - [dv m_repp rb]}]
via via1 [dv m_cmld x] $yv
hw metal2 [expr {[dv m_cmld x]-0.165}] 0.19 $yv 0.26
stack [dv m_repp x] $yr 1 4
stack 0 $yv 2 4
vw metal4 0 $yv 47.5
hw metal4 -0.15 [expr {[dv m_repp x]+0.3}] $yv
vw metal4 [dv m_repp x] $yr $yv 0.6
stack 0 47.5 1 4
# m_repoff 13/0.15 in 2 fingers between the loads and the replica pfet, its ring level with
# theirs and one well with both; its ring and sources on the metal4 line. At L = 0.15 the gate
# pads alternate between the rows, joined on the east.
set xrepoff 4.35
mos m_repoff pfet_01v8_hvt $xrepoff $yv 13 0.15 2 gt {gt gb} top e
rect nwell 2.1 [expr {[dv m_cmlo rb] - 0.265}] 3.2 [expr {$yv + 0.265}]
rect nwell 5.5 [expr {[dv m_repp rb] - 0.265}] 6.6 [expr {$yr + 0.265}]
stack $xrepoff $yv 1 4
set xsources [list [src m_repoff] [lindex [dv m_repoff xs] 2]]
foreach x $xsources { via via1 $x 11.2 ; vw metal2 $x 11.2 $yv 0.26 }
hw metal2 [expr {[lindex $xsources 0]-0.13}] [expr {[lindex $xsources 1]+0.13}] $yv 0.26
# vdd_rep: m_repoff's drain east to the replica pfet's source on metal2, and west over vcmfb
# on metal3 to the loads' sources
via via1 [drn m_repoff] 10.6
via via1 [src m_repp] 10.6
hw metal2 [drn m_repoff] [expr {[src m_repp]+0.165}] 10.6 0.26
foreach n {m_cmld m_cmlo} { via via1 [src $n] 10.6 }
hw metal2 [expr {[src m_cmld]-0.165}] [expr {[src m_cmlo]+0.165}] 10.6 0.26
foreach x [list [src m_cmlo] [drn m_repoff]] { via via2 $x 10.6 }
hw metal3 [src m_cmlo] [drn m_repoff] 10.6
# vcmtail: cmp and cmn sources, cmtail drain
foreach x [list [drn m_cmtail] [src m_cmp] [src m_cmn]] { via via1 $x 5.6 }
hw metal2 [expr {[drn m_cmtail]-0.165}] [expr {[src m_cmn]+0.165}] 5.6 0.26
# vbn: the tail's gate row and the cmtail gate on the metal3 line up to the north edge
set xvbn [dv m_cmtail x]
stack $xvbn $yg 1 3
stack $xvbn [dv m_cmtail gt] 1 3
vw metal3 $xvbn [dv m_cmtail gt] 49.5
# cmr: the cmp gate pad is the port, beside cms, so that the common-mode sense wire, which
# the lane closes from cms to cmr, stays short on this high-impedance node
set xcmr [dv m_cmp x]
stack $xcmr [dv m_cmp gb] 1 3
# vmir: cmp drain up to the cmld drain on metal2, cmld gate and drain, cmlo gate
via via1 [drn m_cmp] 7.2
via via1 [drn m_cmld] 9.8
rect metal2 [expr {[drn m_cmp]-0.165}] 7.07 [expr {[drn m_cmld]+0.165}] 9.93
rect metal1 [expr {[drn m_cmld]-0.255}] [dv m_cmld ym] [expr {[drn m_cmld]+0.115}] [expr {[dv m_cmld gt]+0.115}]
hw metal1 [dv m_cmld x] [dv m_cmlo x] [dv m_cmld gt] 0.23
# vcmfb: cmn drain, cmlo drain and the trim's lower gate row on metal2; down to c_cm on
# metal3 under the cms line, then metal4
set xfb [drn m_cmn]
via via1 $xfb 7.2
via via1 [drn m_cmlo] 9.8
via via1 [drn m_cmlo] [dv m_trim gb]
rect metal2 [expr {[drn m_cmlo]-0.165}] 7.07 [expr {$xfb+0.165}] [expr {[dv m_trim gb]+0.13}]
via via2 $xfb 7.2
vw metal3 $xfb 2.2 7.2
via via3 $xfb 2.2
vw metal4 $xfb -1.65 2.2
# m_cmoff 0.42/0.15 under m_repoff, its drain on metal2 to the via stack where vcmfb leaves
# for c_cm, its source and ring into the VSS rail
mos m_cmoff nfet_01v8 3.2 1.4 0.42 0.15 1 gb gt bot
lassign [dv m_cmoff xs] xdrain xsource
vw metal1 [dv m_cmoff x] 0.9 [dv m_cmoff rb] 0.4
rect metal1 [expr {$xsource-0.115}] [dv m_cmoff rb] [expr {$xsource+0.115}] [dv m_cmoff ym]
via via1 $xdrain [dv m_cmoff ym]
hw metal2 $xfb $xdrain [dv m_cmoff ym] 0.26
via via2 $xfb 2.2
# en_n: m_cmoff's gate in metal1 from m_repoff's lower gate row, so that it passes under the
# cms line in metal1 only; the upper row out to x = 6 and y = 13 on metal3, then up to the
# top on metal4 at x = 11, where it crosses none of the pair's input tracks
set xen_n 6.0
hw metal1 [expr {$xrepoff + 0.93}] 5.915 [dv m_repoff gb] 0.23
vw metal1 5.8 [expr {[dv m_cmoff gt] - 0.115}] [expr {[dv m_repoff gb] + 0.115}] 0.23
hw metal1 [dv m_cmoff x] 5.915 [dv m_cmoff gt] 0.23
hw metal1 [expr {$xrepoff + 0.93}] [expr {$xen_n + 0.165}] [dv m_repoff gt] 0.23
stack $xen_n [dv m_repoff gt] 1 3
vw metal3 $xen_n [dv m_repoff gt] 13.0
hw metal3 [expr {$xen_n - 0.15}] 11.3 13.0
via via3 11.0 13.0
vw metal4 11.0 13.0 $yen_n
# vsw: cmn gate east on metal2 to the replica's drains, each drain joined to its gate
via via1 [dv m_cmn x] [dv m_cmn gb]
hw metal2 [dv m_cmn x] [expr {[drn m_repn]+0.165}] [dv m_cmn gb] 0.26
via via1 [drn m_repn] [dv m_repn ym]
via via1 [drn m_repp] 9.5
vw metal2 [drn m_repn] [expr {[dv m_cmn gb]-0.13}] 9.63 0.33
foreach n {m_repn m_repp} {
    rect metal1 [expr {[drn $n]-0.115}] [dv $n ym] [expr {[drn $n]+0.115}] [expr {[dv $n gt]+0.115}]
}

# Loads 0.69 x 12.2 um from the VDD rail
res r_lp res_high_po_0p69 -1.5 [expr {47.95 - 2*(12.04/2 + 2.725)}] 12.2
res r_ln res_high_po_0p69 1.5 [expr {47.95 - 2*(12.04/2 + 2.725)}] 12.2
# Common-mode sense 0.35 x 40 um, outp and outn to cms
res r_sp res_high_po_0p35 -14.0 1.4 40 1
res r_sn res_high_po_0p35 14.0 1.4 40 1
foreach x {-14.0 14.0} { rect metal1 [expr {$x-0.6}] 0.9 [expr {$x+0.6}] 1.45 }
# outp: track, r_lp, r_sp and the north edge on the metal3 vertical at x = -14
set yl [rv r_lp bot]
via via1 -1.5 $yl
hw metal2 -14.15 -1.5 $yl 0.26
vw metal3 -14.0 24.1 49.5
foreach y [list 24.1 $yl] { via via2 -14.0 $y }
stack -14.0 [rv r_sp top] 1 3
# outn: the same on the east
via via1 1.5 $yl
hw metal2 1.5 14.15 $yl 0.26
vw metal3 14.0 25.7 49.5
foreach y [list 25.7 $yl] { via via2 14.0 $y }
stack 14.0 [rv r_sn top] 1 3
# cms: bottom pads joined on metal4, a short stub on metal3 up beside cmr
foreach x {-14.0 14.0} { stack $x [rv r_sp bot] 1 4 }
hw metal4 -14.15 14.15 [rv r_sp bot] 0.3
set xcms [expr {$xcmr - 0.8}]
via via3 $xcms [rv r_sp bot]
vw metal3 $xcms [rv r_sp bot] 4.5

# inner nets, labelled for the extraction's net names
label_net vcmfb metal4 $xfb 2.0
label_net vmir metal2 [drn m_cmp] 8.5

# ---------------------------------------------------------------------------------------------
# The core: both TIAs about the PA's axis, rails, the capacitor strip, the wires between the
# cells, and the ports
load core -silent
units microns
snap internal
set xe 43.0 ;# east edge (the capacitor strip is wider than the rows above it)
put tia xtia_main -34.5 0
put tia xtia_dummy 34.5 0 h
put pa xpa 0 0

# rails: VDD in metal1 on top; VSS in metal1 to metal3 with vias along it
rect metal1 -34.5 47.0 34.5 48.0
foreach m {metal1 metal2 metal3} { rect $m -34.5 0 $xe 1.0 }
for {set x -33.0} {$x < $xe - 1.5} {set x [expr {$x + 3.0}]} {
    rect via1 [expr {$x-0.13}] 0.37 [expr {$x+0.13}] 0.63
    rect via2 [expr {$x+1.0-0.14}] 0.36 [expr {$x+1.0+0.14}] 0.64
}
# vbp across the top, joining both TIAs' gate stubs
hw metal2 -18.5 18.5 48.6 0.3
# en_n across the top on metal4, joining both TIAs' stubs and the PA's line at x = 11, with the
# port's stub at x = 7
hw metal4 -17.5 17.5 $yen_n
vw metal4 7.0 $yen_n 49.5

# vtia_main: the main TIA's out, down to the PA's inn track
hw metal2 -17.5 -16.35 43.75 0.26
via via2 -16.5 43.75
vw metal3 -16.5 21.225 43.75
via via2 -16.5 21.225
# vtia_dummy: the same wire on the mirror side, then on metal4 to r_ref and c_pa_replica
hw metal2 16.35 17.5 43.75 0.26
via via2 16.5 43.75
vw metal3 16.5 21.225 43.75
via via3 16.5 21.225
vw metal4 16.5 -2.25 21.225
hw metal4 16.35 17.25 -2.25
hw metal4 10.85 16.65 -1.3
vw metal4 11.0 -3.5 -1.15
# vref: the PA's inp track east to x = 18, down on metal4 to r_ref and c_ref
hw metal2 12.4 18.15 26.775 0.26
stack 18.0 26.775 2 4
vw metal4 18.0 -30.24 26.775
hw metal4 17.25 18.15 -30.24
hw metal4 18.0 20.5 -20.0
# iref: from the dummy TIA's input exit down on metal4 to c_pd_dummy and c_dac_replica
via via3 28.4 39.765
vw metal4 28.4 -3.5 39.765
hw metal4 28.25 38.65 -1.3
vw metal4 38.5 -3.0 -1.3
# vcmfb down into c_cm's top plate
vw metal4 $xfb -3.5 -1.5

# capacitor strip under the VSS rail; bottom plates joined to the rail in metal3
cap c_cm -3.0 -10.75 15.5 15.5
cap c_pa_replica 10.8 -5.0 5.66 5.66
cap c_pd_dummy 28.4 -6.0 6.92 6.92
cap c_dac_replica 38.5 -4.0 3.1 3.1
cap c_ref 30.0 -24.5 22.2 22.2
# each bottom plate joins the rail through its own metal3 on the east, beyond the contact
# tab, where it is far enough from the plate's edge
foreach c {c_cm c_pa_replica c_pd_dummy c_dac_replica c_ref} {
    set x [expr {[cv $c x] + [cv $c hw] + 1.36}]
    rect metal3 $x [expr {[cv $c y] + [cv $c hl]}] [expr {$x + 0.3}] 0.05
}
# r_ref 0.35 x 26 um between vtia_dummy (top) and vref (bottom)
res r_ref res_high_po_0p35 17.25 [expr {-0.6 - 2*(25.84/2 + 2.725)}] 26
stack 17.25 [rv r_ref top] 1 4
stack 17.25 [rv r_ref bot] 1 4

# inner nets that the benches probe, and the ports, each labelled on metal in this cell
label_net vtia_main metal3 -16.5 30.0
label_net vtia_dummy metal3 16.5 30.0
label_net vref metal4 18.0 10.0
# two nets inside the PA that the dc bench probes, under the names that the flat extraction
# gives them (xpa/vsw becomes xpa_vsw), so that they keep them under a layout fault too
label_net xpa_vsw metal2 [drn m_repn] 7.5
label_net xpa_vtail metal3 0 20.5
label_port iin metal3 -34.4 39.765
label_port fb metal3 -34.35 $yfb
label_port iref metal3 34.4 39.765
label_port fbd metal3 34.35 $yfb
label_port outp metal3 -14.0 49.35
label_port outn metal3 14.0 49.35
label_port cms metal3 $xcms 4.3
label_port cmr metal3 $xcmr 4.3
label_port vbn metal3 -5.15 49.35
label_port vbp metal2 0 48.6
label_port en_n metal4 7.0 49.35
label_port VDD metal1 0 47.5
label_port VSS metal1 0 0.5

gds write $out/core.gds
if {![info exists keep_open]} { quit -noprompt }
