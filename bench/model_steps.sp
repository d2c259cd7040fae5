model_steps : each bit's step on the held top plates of sar_core
* ==============================================================================
* model_steps.sp : each bit's step on the held top plates of sar_core
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vsup    vdd        0    {vdd}
vgnd    vss        0    0
vvref   vref_src   0    {vref}
vvrefm  vrefm_src  0    {vrefmid}
rvref   vref_src   vref     10
rvrefm  vrefm_src  vrefmid  10

* ------------------------------------------------------------------------------
* Logic inputs
* ------------------------------------------------------------------------------
* cmp_clk runs as in a conversion, because a comparator that is clocked
* loads the top plates otherwise than one held in reset, and the small
* bits' steps read smaller with the clock running. Bits 8 to 0 are set one at a
* time, each for one clock period from 0.5 ns after a fall of cmp_clk, every
* other period, with bitp high and bitn low, as a kept 1 leaves them. Each
* parked bit sits at vrefmid. Then bit 8 is set for three periods and bit 7
* again in the middle one, so that bit 7 steps on plates that bit 8 holds
* near -0.6 V, which gives the top-plate load's change with the plates'
* difference. Every line reaches its drivers through a kit buffer.

.param period = {1/fclk}
.param rise   = 5n
.param first  = {rise + period/2 + 0.5n}
.param slot   = {2*period}
.param on     = {period}
.param again  = {first+9*slot}

vclk    clk_in   vss  pulse(0 {vdd} {rise} 100p 100p {period/2-100p} {period})
xbclk   clk_in   vss vss vdd vdd cmp_clk sky130_fd_sc_hd__buf_2

vset8   set8_in  vss  pwl(0 0 {first} 0 {first+100p} {vdd} {first+on} {vdd} {first+on+100p} 0
+                          {again} 0 {again+100p} {vdd} {again+3*on} {vdd} {again+3*on+100p} 0)
vset7   set7_in  vss  pwl(0 0 {first+slot} 0 {first+slot+100p} {vdd} {first+slot+on} {vdd} {first+slot+on+100p} 0
+                          {again+on} 0 {again+on+100p} {vdd} {again+2*on} {vdd} {again+2*on+100p} 0)
vset6   set6_in  vss  pulse(0 {vdd} {first+2*slot} 100p 100p {on} 1)
vset5   set5_in  vss  pulse(0 {vdd} {first+3*slot} 100p 100p {on} 1)
vset4   set4_in  vss  pulse(0 {vdd} {first+4*slot} 100p 100p {on} 1)
vset3   set3_in  vss  pulse(0 {vdd} {first+5*slot} 100p 100p {on} 1)
vset2   set2_in  vss  pulse(0 {vdd} {first+6*slot} 100p 100p {on} 1)
vset1   set1_in  vss  pulse(0 {vdd} {first+7*slot} 100p 100p {on} 1)
vset0   set0_in  vss  pulse(0 {vdd} {first+8*slot} 100p 100p {on} 1)
vhigh   high     vss  {vdd}

xbset8   set8_in  vss vss vdd vdd set8   sky130_fd_sc_hd__buf_2
xbset7   set7_in  vss vss vdd vdd set7   sky130_fd_sc_hd__buf_2
xbset6   set6_in  vss vss vdd vdd set6   sky130_fd_sc_hd__buf_2
xbset5   set5_in  vss vss vdd vdd set5   sky130_fd_sc_hd__buf_2
xbset4   set4_in  vss vss vdd vdd set4   sky130_fd_sc_hd__buf_2
xbset3   set3_in  vss vss vdd vdd set3   sky130_fd_sc_hd__buf_2
xbset2   set2_in  vss vss vdd vdd set2   sky130_fd_sc_hd__buf_2
xbset1   set1_in  vss vss vdd vdd set1   sky130_fd_sc_hd__buf_2
xbset0   set0_in  vss vss vdd vdd set0   sky130_fd_sc_hd__buf_2

xbbitp8  high     vss vss vdd vdd bitp8  sky130_fd_sc_hd__buf_2
xbbitp7  high     vss vss vdd vdd bitp7  sky130_fd_sc_hd__buf_2
xbbitp6  high     vss vss vdd vdd bitp6  sky130_fd_sc_hd__buf_2
xbbitp5  high     vss vss vdd vdd bitp5  sky130_fd_sc_hd__buf_2
xbbitp4  high     vss vss vdd vdd bitp4  sky130_fd_sc_hd__buf_2
xbbitp3  high     vss vss vdd vdd bitp3  sky130_fd_sc_hd__buf_2
xbbitp2  high     vss vss vdd vdd bitp2  sky130_fd_sc_hd__buf_2
xbbitp1  high     vss vss vdd vdd bitp1  sky130_fd_sc_hd__buf_2
xbbitp0  high     vss vss vdd vdd bitp0  sky130_fd_sc_hd__buf_2

xbbitn8  vss      vss vss vdd vdd bitn8  sky130_fd_sc_hd__buf_2
xbbitn7  vss      vss vss vdd vdd bitn7  sky130_fd_sc_hd__buf_2
xbbitn6  vss      vss vss vdd vdd bitn6  sky130_fd_sc_hd__buf_2
xbbitn5  vss      vss vss vdd vdd bitn5  sky130_fd_sc_hd__buf_2
xbbitn4  vss      vss vss vdd vdd bitn4  sky130_fd_sc_hd__buf_2
xbbitn3  vss      vss vss vdd vdd bitn3  sky130_fd_sc_hd__buf_2
xbbitn2  vss      vss vss vdd vdd bitn2  sky130_fd_sc_hd__buf_2
xbbitn1  vss      vss vss vdd vdd bitn1  sky130_fd_sc_hd__buf_2
xbbitn0  vss      vss vss vdd vdd bitn0  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Analog top
* ------------------------------------------------------------------------------
* sample stays low, so the off switches hold the top plates. The inputs
* sit at the common mode through 100 ohm.

.include $ROOT/analog/sar_core.spice

vcm     cm    0     {vincm}
rinp    cm    vinp  100
rinn    cm    vinn  100

xcore vinp vinn vref vrefmid vss cmp_clk
+ set8 set7 set6 set5 set4 set3 set2 set1 set0
+ bitp8 bitp7 bitp6 bitp5 bitp4 bitp3 bitp2 bitp1 bitp0
+ bitn8 bitn7 bitn6 bitn5 bitn4 bitn3 bitn2 bitn1 bitn0
+ cmp vdd vss sar_core

.ic v(xcore.topp)={vincm} v(xcore.topn)={vincm}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The bit 0 step is 2.3 mV on plates near 0.9 V, so reltol is 1e-5 as in
* the settling deck.

* KLU: at tt, hand runs gave every step within 0.1 uV of Sparse's, in 3.2
* minutes instead of 8.5.
.option reltol=1e-5 method=gear
.options klu
.tran 0.5n {again+4*on}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(set8_in) v(set0_in) v(xcore.topp) v(xcore.topn) v(vdd)
run
wrdata steps.txt v(set8_in) v(set0_in) v(xcore.topp) v(xcore.topn)
.endc

.end
