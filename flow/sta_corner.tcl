# Timing of the routed calibration logic at one Liberty corner: openroad -exit -no_init sta_corner.tcl
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(CORNER_ODB)
read_spef $::env(CORNER_SPEF)
# the committed SDC, which carries the derates
read_sdc $::env(CORNER_SDC)
set_propagated_clock [all_clocks]

report_parasitic_annotation
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -fields {slew cap input_pins} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_tns -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
