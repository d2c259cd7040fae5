# ==============================================================================
# report.tcl : timing, limits, ports and power of the routed sar_logic
# ==============================================================================
# Run once a Liberty file, so that no clock latency mixes two corners. Power
# is reported only when SNECTA_VCD names the activity of whole conversions.

set results  $::env(SNECTA_RESULTS)
set liberty  $::env(SNECTA_LIBERTY)
set corner   $::env(SNECTA_CORNER)

read_db      $results/6_final.odb
read_liberty $liberty
read_sdc     $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef    $results/6_final.spef

set dac_ports    [get_ports {sample set[*] bitp[*] bitn[*]}]
set analog_ports [get_ports {sample cmp_clk set[*] bitp[*] bitn[*]}]

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
# check_setup names any endpoint or clock left out of the constraints, so a
# slack is never met by an unconstrained path. The gating checks of the AND
# gates on the clock count in both slacks.

check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

puts [format "slack %s setup %.4f" $corner [worst_slack -max]]
puts [format "slack %s hold %.4f"  $corner [worst_slack -min]]
puts [format "gated clock checks %d" [sta::gated_clk_checks_enabled]]

report_checks -path_delay max -digits 3 -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -digits 3 -format full_clock_expanded -fields {slew cap}
report_checks -path_delay max -digits 3 -format full_clock_expanded -fields {slew cap} -to $dac_ports
report_checks -path_delay max -digits 3 -format full_clock_expanded -fields {slew cap} -path_group {gated clock}

# ------------------------------------------------------------------------------
# Transition and capacitance limits
# ------------------------------------------------------------------------------

puts [format "limit %s slew %d"        $corner [sta::max_slew_violation_count]]
puts [format "limit %s capacitance %d" $corner [sta::max_capacitance_violation_count]]
report_check_types -max_slew -max_capacitance -max_count 5 -digits 3

# ------------------------------------------------------------------------------
# Analog ports and comparator load
# ------------------------------------------------------------------------------

set block [ord::get_db_block]

proc port_net {block port} {
    return [[$block findBTerm [get_full_name $port]] getNet]
}

foreach port $analog_ports {
    set drivers {}
    foreach iterm [[port_net $block $port] getITerms] {
        if {[$iterm isOutputSignal]} {
            lappend drivers [[[$iterm getInst] getMaster] getName]
        }
    }
    puts [format "port %-8s slew %.3f driver %s" [get_full_name $port] \
              [get_property $port slew_max] [join $drivers ,]]
}

report_net -digits 6 cmp

# ------------------------------------------------------------------------------
# Power from the activity of whole conversions
# ------------------------------------------------------------------------------
# Each instance is classed as a register, a cell driving an output port, a
# cell on a clock (the tree and the AND gates), or other logic, in that
# order. The transition density of each analog port is printed so that the
# charge into its pin load can be taken apart.

if {![info exists ::env(SNECTA_VCD)]} {
    exit
}

read_vcd -scope $::env(SNECTA_SCOPE) $::env(SNECTA_VCD)
report_activity_annotation
report_power -digits 9

set registers {}
foreach cell [all_registers -cells] {
    dict set registers [get_full_name $cell] 1
}
set port_nets {}
foreach port [all_outputs] {
    dict set port_nets [[port_net $block $port] getName] 1
}

set scene [sta::cmd_scene]
set sums  [dict create register 0.0 port 0.0 clock 0.0 other 0.0]
foreach cell [get_cells *] {
    set outputs [get_pins -of_objects $cell -filter "direction == output"]
    set class   other
    if {[dict exists $registers [get_full_name $cell]]} {
        set class register
    } else {
        foreach pin $outputs {
            set net [get_nets -quiet -of_objects $pin]
            if {$net ni {"" NULL} && [dict exists $port_nets [get_full_name $net]]} {
                set class port
            }
        }
        if {$class eq "other"} {
            foreach pin $outputs {
                if {[llength [get_property $pin clocks]] > 0} {
                    set class clock
                }
            }
        }
    }
    dict set sums $class [expr {[dict get $sums $class] + [lindex [sta::instance_power $cell $scene] 3]}]
}
dict for {class watts} $sums {
    puts [format "power class %s %.6e" $class $watts]
}

foreach port $analog_ports {
    puts [format "activity %s %.6e" [get_full_name $port] [lindex [get_property $port activity] 0]]
}
