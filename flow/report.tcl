# ------------------------------------------------------------------------------
# report.tcl   violations, slack and netlist of the routed block
# ------------------------------------------------------------------------------

set results $::env(RESULTS_DIR)
set out     $::env(PHASES_FLOW_OUT)

source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db  $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# The SDC carries the derate too. It is set again so that the figures never
# depend on write_sdc keeping it.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

set figures [open $out/figures.txt w]

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

drt::check_drc -output_file $out/final_drc.rpt

set antenna_nets [check_antennas -report_file $out/final_antenna.rpt]

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins > 1 && [$net getWire] eq "NULL" } {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}

puts $figures "antenna_nets $antenna_nets"
puts $figures "unrouted_nets $unrouted"

# ------------------------------------------------------------------------------
# Timing at each corner
# ------------------------------------------------------------------------------

foreach corner $::env(CORNERS) {
  puts $figures "setup_$corner [sta::worst_slack -max -corner $corner]"
  puts $figures "hold_$corner [sta::worst_slack -min -corner $corner]"
  report_checks -corner $corner -path_delay max -group_path_count 5 \
    -format full_clock_expanded > $out/timing_$corner.max.rpt
  report_checks -corner $corner -path_delay min -group_path_count 5 \
    -format full_clock_expanded > $out/timing_$corner.min.rpt
}
check_setup -verbose > $out/check_setup.rpt

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

# Fill cells hold no devices and are left out. Antenna, tie and buffer cells
# stay, which the flow's own 6_final.v drops in part.
set fill_masters {}
foreach lib [[ord::get_db] getLibs] {
  foreach master [$lib getMasters] {
    if { [$master getType] eq "CORE_SPACER" } {
      lappend fill_masters [$master getName]
    }
  }
}
write_verilog -remove_cells $fill_masters $out/phases_routed.v

set fills 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [[$inst getMaster] getType] eq "CORE_SPACER" } {
    incr fills
  }
}
puts $figures "fill_cells $fills"
close $figures
