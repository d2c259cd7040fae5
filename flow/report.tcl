# ==============================================================================
# report.tcl : timing, power and cmp load of the routed sar_logic
# ==============================================================================
# Run once a Liberty file, so that no clock latency mixes two corners.

set results  $::env(SNECTA_RESULTS)
set liberty  $::env(SNECTA_LIBERTY)
set corner   $::env(SNECTA_CORNER)

read_db      $results/6_final.odb
read_liberty $liberty
read_sdc     $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef    $results/6_final.spef

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
# check_setup names any endpoint or clock left out of the constraints, so a
# slack is never met by an unconstrained path.

check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

puts [format "slack %s setup %.4f" $corner [worst_slack -max]]
puts [format "slack %s hold %.4f"  $corner [worst_slack -min]]

report_checks -path_delay max -digits 3 -format full_clock_expanded
report_checks -path_delay min -digits 3 -format full_clock_expanded

# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
# cmp may change once a cycle during the ten decisions; rst_n is held.

set_power_activity -input -activity 0.1
set_power_activity -input_ports cmp   -activity [expr {10.0 / 14.0 / 2.0}]
set_power_activity -input_ports rst_n -activity 0
report_power -digits 6

# ------------------------------------------------------------------------------
# Comparator load
# ------------------------------------------------------------------------------

report_net -digits 6 cmp
