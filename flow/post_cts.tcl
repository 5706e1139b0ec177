# The stock repair after CTS is turned off (SKIP_CTS_REPAIR_TIMING). It runs here
# instead, on the committed SDC read again and with the tree's clocks propagated.
read_sdc $::env(ENCODER_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  save_progress 4_1_error
  error "Detailed placement failed after the post-CTS repair: $message"
}
check_placement -verbose
