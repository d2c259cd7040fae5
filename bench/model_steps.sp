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
* Bits 8 to 0 are set one at a time, each for 15 ns from 10 ns + 30 ns
* (8 - bit), with bitp high and bitn low, as a kept 1 leaves them. Each
* parked bit sits at vrefmid. Every line reaches its drivers through a kit
* buffer.

.param first = 10n
.param slot  = 30n
.param on    = 15n

vset8   set8_in  vss  pulse(0 {vdd} {first+0*slot} 100p 100p {on} 1)
vset7   set7_in  vss  pulse(0 {vdd} {first+1*slot} 100p 100p {on} 1)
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
* sample stays low, so the off switches hold the top plates, and cmp_clk
* stays low, so the comparator sits in reset and loads them as in a
* conversion. The inputs sit at the common mode through 100 ohm.

.include $ROOT/analog/sar_core.spice

vcm     cm    0     {vincm}
rinp    cm    vinp  100
rinn    cm    vinn  100

xcore vinp vinn vref vrefmid vss vss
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

.option reltol=1e-5 method=gear
.tran 0.5n {first+9*slot}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(set8_in) v(set0_in) v(xcore.topp) v(xcore.topn) v(vdd)
run
wrdata steps.txt v(set8_in) v(set0_in) v(xcore.topp) v(xcore.topn)
.endc

.end
