converter : made-up deck reaching the comparator through an include
* ==============================================================================
* converter.sp : comparator through an include
* ==============================================================================

.include $ROOT/analog/core.spice
xcore in out clk vdd vss core
.end
