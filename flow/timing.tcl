# one corner a session, as at sign-off

set corner $::env(TIMING_CORNER)
set folder $::env(TIMING_REPORTS)
set liberty [dict get {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
} $corner]

# The platform's extraction rules are nominal, so the corners scale them by a tenth.
set rc_factor [dict get {slow 1.1 fast 0.9} $corner]

read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/$liberty
read_db $::env(TIMING_ODB)

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules
adjust_rc -res_factor $rc_factor -cc_factor $rc_factor -gndc_factor $rc_factor
write_spef $folder/$corner.spef
read_spef $folder/$corner.spef

# The port budgets need the tree's latencies, and the SDC's loads count only
# once the parasitics are read again.
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
read_spef $folder/$corner.spef

sta::redirect_file_begin $folder/check_setup.rpt
check_setup -verbose
sta::redirect_file_end

# reports
report_checks -path_delay max -group_path_count 1 -format end -no_line_splits > $folder/max.rpt
report_checks -path_delay min -group_path_count 1 -format end -no_line_splits > $folder/min.rpt
report_checks -path_group asynchronous -path_delay min_max -group_path_count 1000 -endpoint_path_count 1 \
  -format short -no_line_splits > $folder/asynchronous.rpt
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} > $folder/max_path.rpt
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} > $folder/min_path.rpt

set registers [open $folder/registers.txt w]
foreach register [all_registers] {
  puts $registers [get_full_name $register]
}
close $registers
