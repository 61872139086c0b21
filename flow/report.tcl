# Worst slack and antenna check of the routed logic at one Liberty corner
read_liberty $::env(CORNER_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(PROJECT_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
check_setup -verbose
check_antennas
exit
