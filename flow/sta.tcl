# ============================================================================
# sta.tcl   timing of the routed sequencer at one Liberty corner
# ============================================================================

foreach liberty $::env(STA_LIBERTY) {
  read_liberty $liberty
}
read_verilog $::env(STA_RESULTS)/6_final.v
link_design sequencer
read_spef $::env(STA_RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(STA_SDC)

# A load set after the SPEF is timed wrongly until the SPEF is read again.
read_spef $::env(STA_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -fields {slew cap}
report_check_types -max_slew -max_capacitance -max_fanout -violators

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
