# TIMING CORNERS
# Each corner gets its own extraction: the slow cells with maximum RC, the fast ones with minimum.
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb

define_process_corner -ext_model_index 0 X
foreach corner $::env(CORNERS) {
  set rules_key "[string toupper $corner]_RCX_RULES"
  extract_parasitics -ext_model_file $::env($rules_key)
  write_spef $::env(RESULTS_DIR)/6_final_$corner.spef
}
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final_$corner.spef
}

read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# REPORTS
# Each section starts with a line of its own, which flow/reports.py reads.
puts "== check_setup"
check_setup -verbose

foreach corner $::env(CORNERS) {
  puts "== timing $corner max"
  report_checks -scenes $corner -path_delay max -format slack_only
  puts "== timing $corner min"
  report_checks -scenes $corner -path_delay min -format slack_only
  puts "== electrical $corner"
  report_check_types -scenes $corner -max_slew -max_capacitance -max_fanout -min_pulse_width \
    -violators
  report_checks -scenes $corner -path_delay min_max -group_path_count 5 \
    -format full_clock_expanded > $::env(REPORTS_DIR)/6_check_$corner.rpt
}

puts "== antennas"
check_antennas

puts "== end"
