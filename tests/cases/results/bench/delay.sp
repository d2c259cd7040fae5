delay : made-up deck of the comparator alone
* ==============================================================================
* delay.sp : comparator alone
* ==============================================================================

xdut inp inn clk q qb vdd vss comparator
.end
