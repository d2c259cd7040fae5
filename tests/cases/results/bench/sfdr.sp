sfdr : made-up deck of the sampler alone
* ==============================================================================
* sfdr.sp : sampler alone, a cell commented out
* ==============================================================================

* xold in top clk vdd vss comparator
xdut in top clk vdd vss sampler w=2
.end
