* ==============================================================================
* core.spice : made-up top level holding both cells
* ==============================================================================

.subckt core in out clk vdd vss
xs in top clk vdd vss sampler $ the comparator comes below
xc top vss clk out outb vdd vss
+ comparator
.ends core
