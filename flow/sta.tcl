set out $::env(STA_OUT)
file mkdir $out

# DESIGN AND LIBRARY
# One corner's Liberty alone, so that no latency mixes the slow and fast corners
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)

# PARASITICS
extract_parasitics -ext_model_file $::env(STA_RCX)
write_spef $out/final.spef
read_spef $out/final.spef

# CONSTRAINTS
# Port budgets count from the built tree. The SPEF is read again after the SDC, because loads
# set after the first read are timed wrongly until then.
set ::clock_tree_built 1
source $::env(STA_SDC)
read_spef $out/final.spef

# CHECKS
check_setup -verbose > $out/check_setup.txt
if {[file size $out/check_setup.txt] > 0} {
    error "check_setup found unconstrained or unclocked points, see $out/check_setup.txt"
}

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap input_pins} -digits 4 > $out/setup.txt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap input_pins} -digits 4 > $out/hold.txt

set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]
set handle [open $out/slack.txt w]
puts $handle "setup_slack_ns = [format %.4f [sta::time_sta_ui $setup]]"
puts $handle "hold_slack_ns = [format %.4f [sta::time_sta_ui $hold]]"
close $handle
