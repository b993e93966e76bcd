# One timing run of the routed harx_ctrl at one corner (flow/flow.sh runs it in openroad, once a
# corner): that corner's Liberty alone, 6_final.odb and its SPEF, the project's SDC with the
# tree built (clocks propagated, the derate of the SDC). Environment: HARX_LIB (the Liberty),
# HARX_ODB, HARX_SPEF, HARX_SDC, HARX_CORNER. Its report is OpenSTA's own output; flow.sh reads
# it with flow/flow_report.py.
foreach v {HARX_LIB HARX_ODB HARX_SPEF HARX_SDC HARX_CORNER} {
  if {![info exists ::env($v)]} { puts "harx_timing: $v is not set"; exit 1 }
}
foreach v {HARX_LIB HARX_ODB HARX_SPEF HARX_SDC} {
  if {![file exists $::env($v)]} { puts "harx_timing: $::env($v) is missing"; exit 1 }
}
read_liberty $::env(HARX_LIB)
read_db $::env(HARX_ODB)
set ::clock_tree_built 1
source $::env(HARX_SDC)
read_spef $::env(HARX_SPEF)
puts "harx_timing corner $::env(HARX_CORNER)"
# Cells of the logic: every instance but the fillers and decaps placed at the end.
set harx_n 0
foreach c [get_cells *] {
  if {![string match {sg13g2_fill_*} [get_property $c ref_name]] &&
      ![string match {sg13g2_decap_*} [get_property $c ref_name]]} { incr harx_n }
}
puts "harx_timing cells $harx_n"
puts "harx_timing instances [llength [get_cells *]]"
puts "harx_timing flops [llength [all_registers]]"
report_design_area
check_setup -verbose -unconstrained_endpoints
puts "harx_timing check_setup done"
report_checks -path_delay max -group_path_count 1 -format end
report_checks -path_delay min -group_path_count 1 -format end
report_checks -path_delay max -fields {slew cap fanout}
report_checks -path_delay min -fields {slew cap fanout}
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
puts "harx_timing done"
exit 0
