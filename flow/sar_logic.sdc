# ==============================================================================
# sar_logic.sdc : constraints of sar_logic at 70 MHz
# ==============================================================================

current_design sar_logic

# Clock period and duty cycle, comparator decision with its wire, DAC settling
set period      14.286
set duty_min    0.45
set duty_max    0.55
set decision_ns 2.0
set settle_ns   4.9

# ------------------------------------------------------------------------------
# Pin loads of the analog inputs, pF
# ------------------------------------------------------------------------------
# Charge per edge over vdd at the worst corner of pin_loads, with about 10 %
# over it. The row pin_load_cover fails if a pin outgrows its entry.

set analog_load {
    sample      0.0315
    cmp_clk     0.0165
    set[*]      0.0470
    bitp[*]     0.0100
    bitn[*]     0.0100
}

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
# cmp_clk leaves through an AND gate and a port buffer. It is declared as a
# clock of its own at the port, so the comparator's timing counts from the
# edge that the comparator sees, tree and gates included.

create_clock -name clk -period $period [get_ports clk]
create_generated_clock -name cmp_clk -combinational -source [get_ports clk] [get_ports cmp_clk]
set_input_transition 0.1 [get_ports clk]

# The falling edge may sit up to 5 % of the period either side of the half
# period. That spread is added to the uncertainty of every path from one edge
# to the other, so each half-cycle path is timed in its shorter phase (6.43 ns).

set uncertainty 0.1
set duty_ns     [expr {max($duty_max - 0.5, 0.5 - $duty_min) * $period}]

set_clock_uncertainty $uncertainty [all_clocks]
foreach from {clk cmp_clk} {
    foreach to {clk cmp_clk} {
        foreach check {-setup -hold} {
            set_clock_uncertainty -rise_from $from -rise_to $to $check $uncertainty
            set_clock_uncertainty -fall_from $from -fall_to $to $check $uncertainty
            set_clock_uncertainty -rise_from $from -fall_to $to $check [expr {$uncertainty + $duty_ns}]
            set_clock_uncertainty -fall_from $from -rise_to $to $check [expr {$uncertainty + $duty_ns}]
        }
    }
}

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Comparator and DAC
# ------------------------------------------------------------------------------
# cmp settles within decision_ns of the rise of cmp_clk and is taken on the
# falling edge. sample, set, bitp and bitn leave on the falling edge, and the
# arrays must have settle_ns left before cmp_clk rises again. In the shorter
# low phase that leaves the logic 1.53 ns from the falling edge.

set dac_ports [get_ports {sample set[*] bitp[*] bitn[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports cmp]
set_input_delay -max $decision_ns -clock cmp_clk [get_ports cmp]
set_input_delay -min 0.3          -clock cmp_clk [get_ports cmp]

foreach {ports load} $analog_load {
    set_load $load [get_ports $ports]
}
set_output_delay $settle_ns -clock cmp_clk $dac_ports

# ------------------------------------------------------------------------------
# Reset and result
# ------------------------------------------------------------------------------
# rst_n is released a quarter period after a rising edge, as the converter
# deck releases it. code and valid are read on the next rising edge.

set result_ports [get_ports {code[*] valid}]

set_input_transition 0.1 [get_ports rst_n]
set_input_delay -max [expr {0.30 * $period}] -clock clk [get_ports rst_n]
set_input_delay -min [expr {0.20 * $period}] -clock clk [get_ports rst_n]

# rst_n reaches cmp_clk only by clearing hold. Its release finds the AND gate
# already closed, and its assertion may cut a pulse short.
set_false_path -from [get_ports rst_n] -to [get_ports cmp_clk]

set_load 0.005 $result_ports
set_output_delay [expr {0.2 * $period}] -clock clk $result_ports
