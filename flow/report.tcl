# The figures file is written last, so that any failure leaves none.

proc fail {message} {
  puts stderr "report: $message"
  exit 1
}

proc need {path} {
  if {![file readable $path]} { fail "missing $path" }
  return $path
}

set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)

# design and timing views
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner [need $lib]
  }
}
read_db [need $results/6_final.odb]
read_sdc [need $::env(SDC_FILE)]
set_propagated_clock [all_clocks]
read_spef [need $results/6_final.spef]

# slack at each corner
set slack(max) {}
set slack(min) {}
foreach corner $::env(CORNERS) {
  foreach side {max min} {
    set value [sta::worst_slack -$side -corner $corner]
    if {![string is double -strict $value] || abs($value) > 1e6} {
      fail "no $side slack at corner $corner ($value)"
    }
    puts "worst $side slack at $corner: $value ns"
    report_checks -path_delay $side -corner $corner -format full_clock_expanded \
      -fields {slew cap} -digits 3
    lappend slack($side) $value
  }
}
check_setup -verbose

# the clock gate kept as the kit's cell, its enable checked against the clock
set gate [[ord::get_db_block] findInst clock_gate]
if {$gate eq "NULL" || ![string match sky130_fd_sc_hd__dlclkp_* [[$gate getMaster] getName]]} {
  fail "clock_gate is not a sky130_fd_sc_hd__dlclkp cell in the routed design"
}
foreach corner $::env(CORNERS) {
  foreach side {max min} {
    set ends [find_timing_paths -to clock_gate/GATE -path_delay $side -corner $corner]
    if {[llength $ends] != 1 || ![[lindex $ends 0] is_check]} {
      fail "no $side check on clock_gate/GATE at corner $corner"
    }
    report_checks -to clock_gate/GATE -path_delay $side -corner $corner -format full_clock_expanded \
      -digits 3
  }
}

# routing violations of the detailed router
set drc_report [need $reports/5_route_drc.rpt]
set handle [open $drc_report]
set drc_count [regexp -all -line {^\s*violation type:} [read $handle]]
close $handle
set handle [open [need $::env(LOG_DIR)/5_2_route.log]]
set route_log [read $handle]
close $handle
set logged [regexp -all -inline {Number of violations = (\d+)} $route_log]
if {![llength $logged]} { fail "no violation count in the detailed route log" }
if {[lindex $logged end] != $drc_count} {
  fail "route log counts [lindex $logged end] violations, $drc_report has $drc_count"
}

# signal nets with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins < 2} continue
  if {[$net getWire] eq "NULL"} {
    puts "unrouted: [$net getName]"
    incr unrouted
  }
}
puts "route violations $drc_count, unrouted nets $unrouted"

set handle [open $::env(FIGURES) w]
puts $handle "setup_slack_ns = [format %.4f [tcl::mathfunc::min {*}$slack(max)]]"
puts $handle "hold_slack_ns = [format %.4f [tcl::mathfunc::min {*}$slack(min)]]"
puts $handle "violations = [expr {$drc_count + $unrouted}]"
close $handle
