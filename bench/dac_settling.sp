dac_settling : top-plate settling after the largest DAC step
* ==============================================================================
* dac_settling.sp : sar_core, bit 8 switched alone and held 100 ns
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
* set8 rises at 2 ns with bitp8 high and bitn8 low; every other bit stays
* parked. The flow places buf_2 or buf_6 on set and bit. buf_2 through 3 fF
* of wire gives the slowest edge, the worst case for settling.

vset8   set8_in    vss  pulse(0 {vdd} 2n 100p 100p 200n 400n)
vhigh   high       vss  {vdd}

xbset8   set8_in  vss vss vdd vdd set8   sky130_fd_sc_hd__buf_2
xbset7   vss      vss vss vdd vdd set7   sky130_fd_sc_hd__buf_2
xbset6   vss      vss vss vdd vdd set6   sky130_fd_sc_hd__buf_2
xbset5   vss      vss vss vdd vdd set5   sky130_fd_sc_hd__buf_2
xbset4   vss      vss vss vdd vdd set4   sky130_fd_sc_hd__buf_2
xbset3   vss      vss vss vdd vdd set3   sky130_fd_sc_hd__buf_2
xbset2   vss      vss vss vdd vdd set2   sky130_fd_sc_hd__buf_2
xbset1   vss      vss vss vdd vdd set1   sky130_fd_sc_hd__buf_2
xbset0   vss      vss vss vdd vdd set0   sky130_fd_sc_hd__buf_2

xbbitp8  high     vss vss vdd vdd bitp8  sky130_fd_sc_hd__buf_2
xbbitp7  vss      vss vss vdd vdd bitp7  sky130_fd_sc_hd__buf_2
xbbitp6  vss      vss vss vdd vdd bitp6  sky130_fd_sc_hd__buf_2
xbbitp5  vss      vss vss vdd vdd bitp5  sky130_fd_sc_hd__buf_2
xbbitp4  vss      vss vss vdd vdd bitp4  sky130_fd_sc_hd__buf_2
xbbitp3  vss      vss vss vdd vdd bitp3  sky130_fd_sc_hd__buf_2
xbbitp2  vss      vss vss vdd vdd bitp2  sky130_fd_sc_hd__buf_2
xbbitp1  vss      vss vss vdd vdd bitp1  sky130_fd_sc_hd__buf_2
xbbitp0  vss      vss vss vdd vdd bitp0  sky130_fd_sc_hd__buf_2

xbbitn8  vss      vss vss vdd vdd bitn8  sky130_fd_sc_hd__buf_2
xbbitn7  vss      vss vss vdd vdd bitn7  sky130_fd_sc_hd__buf_2
xbbitn6  vss      vss vss vdd vdd bitn6  sky130_fd_sc_hd__buf_2
xbbitn5  vss      vss vss vdd vdd bitn5  sky130_fd_sc_hd__buf_2
xbbitn4  vss      vss vss vdd vdd bitn4  sky130_fd_sc_hd__buf_2
xbbitn3  vss      vss vss vdd vdd bitn3  sky130_fd_sc_hd__buf_2
xbbitn2  vss      vss vss vdd vdd bitn2  sky130_fd_sc_hd__buf_2
xbbitn1  vss      vss vss vdd vdd bitn1  sky130_fd_sc_hd__buf_2
xbbitn0  vss      vss vss vdd vdd bitn0  sky130_fd_sc_hd__buf_2

cwset8   set8     vss 3f
cwbitp8  bitp8    vss 3f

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

* The held top plates start at the input common mode.
.ic v(xcore.topp)={vincm} v(xcore.topn)={vincm}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* A quarter LSB is 0.07 % of the top-plate voltage, under the default reltol,
* so reltol is 1e-5. On the arrays and drivers alone, before this bench moved
* onto sar_core, a run at 1e-6 gave the same settle_mv at ss_hot.

.option reltol=1e-5 method=gear
.options klu
.tran 5p 103n 0 20p
.save v(set8_in) v(xcore.topp) v(xcore.topn) v(vdd)

.control
set num_threads=1
run
let vhalf = v(vdd)[0]/2
meas tran t0 when v(set8_in)=$&vhalf rise=1
let ta = t0 - 0.5n
let tb = t0 + 4.9n
let tc = t0 + 100n
let vd = v(xcore.topp) - v(xcore.topn)
meas tran vd_before find vd at=$&ta
meas tran vd_final  find vd at=$&tc

* meas keeps seven digits, so the error is taken from a vector near zero
let error = vd - vd_final
meas tran error_settle find error at=$&tb
meas tran error_final  find error at=$&tc
let settle_mv = 1000*abs(error_settle - error_final)
let step_mv   = 1000*abs(vd_final - vd_before)
if t0 < 1.9n or t0 > 2.3n
  echo ERROR: set8 crossing not found
else
  print settle_mv step_mv
end
.endc

.end
