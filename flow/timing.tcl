# Timing of the routed logic at one corner, with that corner's Liberty and extraction rules alone
foreach name {FLOW_CORNER FLOW_LIBERTY FLOW_RULES FLOW_ODB FLOW_SDC FLOW_OUT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "timing.tcl: $name is not set"
    exit 1
  }
}
set corner $::env(FLOW_CORNER)
set out $::env(FLOW_OUT)

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)

# Parasitics
# One extraction corner is defined, so the rules file alone sets its RC.
define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $::env(FLOW_RULES)
write_spef $out/6_final_$corner.spef
read_spef $out/6_final_$corner.spef

read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Reports
check_setup -verbose > $out/check_$corner.txt
report_checks -path_delay max -group_path_count 20 -fields {fanout cap slew} -digits 3 > $out/setup_$corner.txt
report_checks -path_delay min -group_path_count 20 -fields {fanout cap slew} -digits 3 > $out/hold_$corner.txt

# Figures
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set core_area [expr {[[$block getCoreArea] area] / double($micron * $micron)}]
set cells 0
set placed_area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  set type [$master getType]
  if {$type eq "CORE_SPACER"} continue
  set placed_area [expr {$placed_area + [$master getWidth] * [$master getHeight] / double($micron * $micron)}]
  if {$type ne "CORE_WELLTAP"} {
    incr cells
  }
}

set stream [open $out/figures_$corner.txt w]
puts $stream "corner = $corner"
puts $stream "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts $stream "hold_slack_ns = [format %.4f [worst_slack -min]]"
puts $stream "cell_count = $cells"
puts $stream "core_area_um2 = [format %.1f $core_area]"
puts $stream "utilization_pct = [format %.2f [expr {100.0 * $placed_area / $core_area}]]"
close $stream
