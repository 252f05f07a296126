# Read the SDC again once the tree is built, so that port delays count from the
# registers' mean clock arrival, then repair timing as the stock CTS step would
set ::clock_tree_built 1
read_sdc $::env(TRIM_SDC)
estimate_parasitics -placement
repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "Detailed placement failed after timing repair: $message"
}
check_placement -verbose
