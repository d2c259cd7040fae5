# ==============================================================================
# sar_logic.sdc : constraints of sar_logic at 70 MHz
# ==============================================================================

current_design sar_logic

# Clock period, comparator decision with its wire, DAC settling to 1/4 LSB
set period      14.286
set decision_ns 2.0
set settle_ns   5.5

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
# cmp_clk leaves through the kit's clock gate and an AND with compare. It is
# declared as a clock of its own at the port, so the comparator's timing
# counts from the edge that the comparator sees, tree and gates included.

create_clock -name clk -period $period [get_ports clk]
create_generated_clock -name cmp_clk -combinational -source [get_ports clk] [get_ports cmp_clk]
set_clock_uncertainty 0.1 [all_clocks]
set_input_transition  0.1 [get_ports clk]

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
# DAC must have settle_ns left before cmp_clk rises again. That leaves the
# logic 1.64 ns from the fall of cmp_clk.

set dac_ports [get_ports {sample set[*] bitp[*] bitn[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports cmp]
set_input_delay -max $decision_ns -clock cmp_clk [get_ports cmp]
set_input_delay -min 0.3          -clock cmp_clk [get_ports cmp]

set_load 0.020 $dac_ports
set_load 0.010 [get_ports cmp_clk]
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

# rst_n reaches cmp_clk only by clearing compare. Its release finds the clock
# gate already closed, and its assertion may cut a pulse short.
set_false_path -from [get_ports rst_n] -to [get_ports cmp_clk]

set_load 0.005 $result_ports
set_output_delay [expr {0.2 * $period}] -clock clk $result_ports
