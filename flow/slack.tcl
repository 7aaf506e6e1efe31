# one corner per session
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SEQUENCER_SDC)
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# every driver with a load must be annotated
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
foreach line [split $annotation \n] {
  if {![regexp {^\s+(\S+)$} $line -> name]} continue
  set net [get_nets -quiet -of_objects [get_pins $name]]
  if {$net eq "" || $net eq "NULL"} continue
  set loads [concat [get_pins -quiet -of_objects $net -filter direction==input] [get_ports -quiet -of_objects $net]]
  if {[llength $loads] > 0} {
    error "$name drives a load and has no parasitics"
  }
}

sta::redirect_string_begin
check_setup -verbose
set problems [sta::redirect_string_end]
if {[string trim $problems] ne ""} {
  puts $problems
  error "check_setup is not clean"
}

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
