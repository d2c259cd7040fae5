sampler_tracking : tracking time constant at the top of the input swing
* ==============================================================================
* sampler_tracking.sp : input step while tracking, top-plate time constant
* ==============================================================================

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* One 50 ns tracking phase. 20 ns into it each source steps 50 mV outwards,
* to 1.5 V on vinp and 0.3 V on vinn, where the switch on-resistance is
* highest and lowest. The 100 ohm source resistance is part of the loop.

.param first   = 20n
.param track   = 50n
.param tstep   = {first + 20n}
.param stop    = {first + track + 5n}
.param vswing  = 0.6
.param vstep   = 50m

vsup   vdd     0       {vdd}

vsrcp  srcp    0       pwl(0 {vincm+vswing-vstep} {tstep} {vincm+vswing-vstep} {tstep+100p} {vincm+vswing})
vsrcn  srcn    0       pwl(0 {vincm-vswing+vstep} {tstep} {vincm-vswing+vstep} {tstep+100p} {vincm-vswing})
rsrcp  srcp    vinp    100
rsrcn  srcn    vinn    100

* sample comes from buf_6, the strongest cell the flow places on it, through
* 1 fF of wire.

vclk   clock   0       pulse(0 {vdd} {first} 100p 100p {track-100p} 1u)
xbuf   clock   0       0       vdd     vdd     sample  sky130_fd_sc_hd__buf_6
cwire  sample  0       1f

* ------------------------------------------------------------------------------
* Analog top with the DAC held
* ------------------------------------------------------------------------------
* Every bottom plate is parked at vrefmid and the comparator is in reset, as
* while a conversion tracks. Each control line is held low by a kit buffer.

.include $ROOT/analog/sar_core.spice

vvref  vref_src  0  {vref}
vvrefm vrefm_src 0  {vrefmid}
rref   vref_src  vref     10
rrefm  vrefm_src vrefmid  10

xbcclk   0  0 0 vdd vdd cmp_clk  sky130_fd_sc_hd__buf_2

xbset8   0  0 0 vdd vdd set8     sky130_fd_sc_hd__buf_2
xbset7   0  0 0 vdd vdd set7     sky130_fd_sc_hd__buf_2
xbset6   0  0 0 vdd vdd set6     sky130_fd_sc_hd__buf_2
xbset5   0  0 0 vdd vdd set5     sky130_fd_sc_hd__buf_2
xbset4   0  0 0 vdd vdd set4     sky130_fd_sc_hd__buf_2
xbset3   0  0 0 vdd vdd set3     sky130_fd_sc_hd__buf_2
xbset2   0  0 0 vdd vdd set2     sky130_fd_sc_hd__buf_2
xbset1   0  0 0 vdd vdd set1     sky130_fd_sc_hd__buf_2
xbset0   0  0 0 vdd vdd set0     sky130_fd_sc_hd__buf_2

xbbitp8  0  0 0 vdd vdd bitp8    sky130_fd_sc_hd__buf_2
xbbitp7  0  0 0 vdd vdd bitp7    sky130_fd_sc_hd__buf_2
xbbitp6  0  0 0 vdd vdd bitp6    sky130_fd_sc_hd__buf_2
xbbitp5  0  0 0 vdd vdd bitp5    sky130_fd_sc_hd__buf_2
xbbitp4  0  0 0 vdd vdd bitp4    sky130_fd_sc_hd__buf_2
xbbitp3  0  0 0 vdd vdd bitp3    sky130_fd_sc_hd__buf_2
xbbitp2  0  0 0 vdd vdd bitp2    sky130_fd_sc_hd__buf_2
xbbitp1  0  0 0 vdd vdd bitp1    sky130_fd_sc_hd__buf_2
xbbitp0  0  0 0 vdd vdd bitp0    sky130_fd_sc_hd__buf_2

xbbitn8  0  0 0 vdd vdd bitn8    sky130_fd_sc_hd__buf_2
xbbitn7  0  0 0 vdd vdd bitn7    sky130_fd_sc_hd__buf_2
xbbitn6  0  0 0 vdd vdd bitn6    sky130_fd_sc_hd__buf_2
xbbitn5  0  0 0 vdd vdd bitn5    sky130_fd_sc_hd__buf_2
xbbitn4  0  0 0 vdd vdd bitn4    sky130_fd_sc_hd__buf_2
xbbitn3  0  0 0 vdd vdd bitn3    sky130_fd_sc_hd__buf_2
xbbitn2  0  0 0 vdd vdd bitn2    sky130_fd_sc_hd__buf_2
xbbitn1  0  0 0 vdd vdd bitn1    sky130_fd_sc_hd__buf_2
xbbitn0  0  0 0 vdd vdd bitn0    sky130_fd_sc_hd__buf_2

xcore vinp vinn vref vrefmid sample cmp_clk
+ set8 set7 set6 set5 set4 set3 set2 set1 set0
+ bitp8 bitp7 bitp6 bitp5 bitp4 bitp3 bitp2 bitp1 bitp0
+ bitn8 bitn7 bitn6 bitn5 bitn4 bitn3 bitn2 bitn1 bitn0
+ cmp vdd 0 sar_core

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The fit ends at 2 % of the step, 1 mV, so reltol is set as in the SFDR deck.

.options reltol=1e-5
.options klu
.tran 10p {stop} 0 20p

.save v(sample) v(srcp) v(srcn) v(xcore.topp) v(xcore.topn)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
run
wrdata tracking.txt v(sample) v(srcp) v(srcn) v(xcore.topp) v(xcore.topn)
.endc

.end
