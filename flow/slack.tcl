# openroad -exit flow/slack.tcl, with RESULTS (the flow's results folder) and CORNER (slow or fast) set
set flow [file dirname [file normalize [info script]]]
set kit $::env(PDK_ROOT)/sky130A
set corner $::env(CORNER)
set results $::env(RESULTS)

# CORNERS
# The flow's two Liberty corners (flow/config.mk), one a session, each with its extreme of the kit's RC rules.
set liberty [dict create slow sky130_fd_sc_hd__ss_100C_1v60.lib fast sky130_fd_sc_hd__ff_n40C_1v95.lib]
set rc [dict create slow max fast min]

read_liberty $kit/libs.ref/sky130_fd_sc_hd/lib/[dict get $liberty $corner]
read_db $results/6_final.odb

# PARASITICS
define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $kit/libs.tech/openlane/rules.openrcx.sky130A.[dict get $rc $corner].calibre
write_spef $results/6_final_$corner.spef
read_spef $results/6_final_$corner.spef

# The SDC sets the 5% derate, early and late, on cells and nets.
read_sdc $flow/constraint.sdc
set_propagated_clock [all_clocks]

# REPORTS
report_parasitic_annotation -report_unannotated
puts "timing_setup_clean [check_setup -verbose]"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "worst_setup_slack_ns [sta::worst_slack -max]"
puts "worst_hold_slack_ns [sta::worst_slack -min]"
