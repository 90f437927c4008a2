# one liberty corner alone on the routed controller, as sign-off times it
read_liberty $::env(TIMING_LIBERTY)
read_verilog $::env(TIMING_NETLIST)
link_design gloss_cal
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

report_parasitic_annotation -report_unannotated
report_checks -path_delay max -digits 4 > $::env(TIMING_SETUP_REPORT)
report_checks -path_delay min -digits 4 > $::env(TIMING_HOLD_REPORT)
