foreach name {TIMING_ODB TIMING_LIBS TIMING_RC_FACTOR TIMING_SPEF TURNIP_SDC RCX_RULES HIT_HIGH_PCT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "timing: $name is not set"
    exit 1
  }
}

# DESIGN
# One corner and one high time in each session, so that no corner's latency mixes with another's
read_db $::env(TIMING_ODB)
foreach lib $::env(TIMING_LIBS) {
  read_liberty $lib
}
read_sdc $::env(TURNIP_SDC)
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1

# PARASITICS
# The kit's OpenRCX rules hold one nominal corner, so RC is scaled to the corner's side.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set factor $::env(TIMING_RC_FACTOR)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

# CONSTRAINT CHECK
# An endpoint that no constraint reaches would make the slacks below optimistic
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints -no_clock -loops -multiple_clock
set problems [string trim [sta::redirect_string_end]]
if {$problems ne ""} {
  puts $problems
  puts stderr "timing: the constraints leave part of the design untimed"
  exit 1
}

# REPORTS
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3

set clock [sta::find_clock hit_clk]
if {$clock eq "NULL"} {
  puts stderr "timing: no clock hit_clk"
  exit 1
}
set waveform [$clock waveform]
puts "period_ns = [sta::time_sta_ui [$clock period]]"
puts "high_ns = [sta::time_sta_ui [expr {[lindex $waveform 1] - [lindex $waveform 0]}]]"

# The derate is read back from the constraints in force
set sdc_out [file rootname $::env(TIMING_SPEF)].sdc
write_sdc -no_timestamp $sdc_out
set derates [dict create early {} late {}]
set stream [open $sdc_out]
foreach line [split [read $stream] "\n"] {
  if {[regexp {^set_timing_derate\s.*-(early|late)\s.*?([0-9.]+)\s*$} $line -> side value]} {
    dict lappend derates $side [expr {$side eq "early" ? 1.0 - $value : $value - 1.0}]
  }
}
close $stream
if {[dict get $derates early] eq "" || [dict get $derates late] eq ""} {
  puts stderr "timing: no early and late set_timing_derate in force"
  exit 1
}
set derate [tcl::mathfunc::min {*}[dict get $derates early] {*}[dict get $derates late]]
puts "derate_pct = [format %.2f [expr {100.0 * $derate}]]"

puts "setup_slack_ns = [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "hold_slack_ns = [sta::time_sta_ui [sta::worst_slack_cmd min]]"

set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getType] ne "CORE_SPACER"} {
    incr cells
  }
}
puts "cells = $cells"
