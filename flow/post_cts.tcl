# ============================================================================
# post_cts.tcl   port budgets on the built tree, then timing repair
# ============================================================================

# Read the SDC again so that port delays count from the registers' mean
# clock arrival, which exists only once the tree is built.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# The SDC's loads are timed only once the parasitics are estimated again.
estimate_parasitics -placement

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "Detailed placement after timing repair failed: $message"
}
check_placement -verbose
