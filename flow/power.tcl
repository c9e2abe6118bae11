read_liberty $::env(POWER_LIBERTY)
read_verilog $::env(POWER_NETLIST)
link_design elaramp_diff
read_spef $::env(POWER_SPEF)

# port budgets need the tree's latencies; the loads count once the parasitics are read again
set ::clock_tree_built 1
read_sdc $::env(POWER_SDC)
read_spef $::env(POWER_SPEF)

read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)
report_activity_annotation > $::env(POWER_REPORTS)/annotation.rpt
report_power -digits 5 > $::env(POWER_REPORTS)/power.rpt
