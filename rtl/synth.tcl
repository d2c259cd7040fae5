# ==============================================================================
# synth.tcl : Yosys synthesis of sar_logic on sky130_fd_sc_hd
# ==============================================================================

yosys -import

set liberty  $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set netlist  [lindex $argv 0]
set report   [lindex $argv 1]

# Cells that the flow's platform will not place
set dont_use {*probe* *lpflow*}

# ------------------------------------------------------------------------------
# Read
# ------------------------------------------------------------------------------
# The kit cells go in as black boxes first, so the clock gates instantiated
# in the RTL are kept as they are.

read_liberty -lib $liberty
read_slang --top sar_logic rtl/sar_logic.sv

# ------------------------------------------------------------------------------
# Map
# ------------------------------------------------------------------------------

synth -top sar_logic -flatten

set dont_use_args {}
foreach pattern $dont_use {
    lappend dont_use_args -dont_use $pattern
}

dfflibmap -liberty $liberty {*}$dont_use_args
opt
abc -liberty $liberty {*}$dont_use_args
setundef -zero
splitnets
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

# ------------------------------------------------------------------------------
# Check and write
# ------------------------------------------------------------------------------

check -assert -mapped
tee -o $report stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $netlist
