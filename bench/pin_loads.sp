pin_loads : charge per rising edge of each sar_core control input
* ==============================================================================
* pin_loads.sp : charge per edge of the control inputs of sar_core
* ==============================================================================

.include $ROOT/analog/sar_core.spice

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vsup    vdd        0    {vdd}
vgnd    vss        0    0
vvref   vref_src   0    {vref}
vvrefm  vrefm_src  0    {vrefmid}
rvref   vref_src   vref     10
rvrefm  vrefm_src  vrefmid  10
vinp    vinp       0    {vincm}
vinn    vinn       0    {vincm}

* ------------------------------------------------------------------------------
* Control inputs
* ------------------------------------------------------------------------------
* Each input has its own source and 100 ohm, so the charge of each of its
* edges can be read alone. sample tracks from 2 to 40 ns; cmp_clk runs four
* pulses; then bit k is set in slot 8 - k: set rises at the slot's start,
* bitp a quarter slot later and falls at half a slot, bitn rises at three
* quarters. Everything is cleared after the last slot.

.param slot  = {1/fclk}
.param first = 100n
.param clear = {first + 9.5*slot}
.param edge  = 100p

vsample s_sample vss pwl(0 0 2n 0 {2n+edge} {vdd} 40n {vdd} {40n+edge} 0)
rsample s_sample sample 100
vcmpclk s_cmp_clk vss pulse(0 {vdd} 50n {edge} {edge} {0.5*slot-edge} {slot} 4)
rcmpclk s_cmp_clk cmp_clk 100

* Slot start of each bit

.param t8 = {first + 0*slot}
.param t7 = {first + 1*slot}
.param t6 = {first + 2*slot}
.param t5 = {first + 3*slot}
.param t4 = {first + 4*slot}
.param t3 = {first + 5*slot}
.param t2 = {first + 6*slot}
.param t1 = {first + 7*slot}
.param t0 = {first + 8*slot}
.param quarter = {0.25*slot}

vset8  s_set8  vss pwl(0 0 {t8} 0 {t8+edge} {vdd} {clear} {vdd} {clear+edge} 0)
rset8  s_set8  set8  100
vbitp8 s_bitp8 vss pwl(0 0 {t8+quarter} 0 {t8+quarter+edge} {vdd} {t8+2*quarter} {vdd} {t8+2*quarter+edge} 0)
rbitp8 s_bitp8 bitp8 100
vbitn8 s_bitn8 vss pwl(0 0 {t8+3*quarter} 0 {t8+3*quarter+edge} {vdd} {clear} {vdd} {clear+edge} 0)
rbitn8 s_bitn8 bitn8 100

vset7  s_set7  vss pwl(0 0 {t7} 0 {t7+edge} {vdd} {clear} {vdd} {clear+edge} 0)
rset7  s_set7  set7  100
vbitp7 s_bitp7 vss pwl(0 0 {t7+quarter} 0 {t7+quarter+edge} {vdd} {t7+2*quarter} {vdd} {t7+2*quarter+edge} 0)
rbitp7 s_bitp7 bitp7 100
vbitn7 s_bitn7 vss pwl(0 0 {t7+3*quarter} 0 {t7+3*quarter+edge} {vdd} {clear} {vdd} {clear+edge} 0)
rbitn7 s_bitn7 bitn7 100

vset6  s_set6  vss pwl(0 0 {t6} 0 {t6+edge} {vdd} {clear} {vdd} {clear+edge} 0)
rset6  s_set6  set6  100
vbitp6 s_bitp6 vss pwl(0 0 {t6+quarter} 0 {t6+quarter+edge} {vdd} {t6+2*quarter} {vdd} {t6+2*quarter+edge} 0)
rbitp6 s_bitp6 bitp6 100
vbitn6 s_bitn6 vss pwl(0 0 {t6+3*quarter} 0 {t6+3*quarter+edge} {vdd} {clear} {vdd} {clear+edge} 0)
rbitn6 s_bitn6 bitn6 100

vset5  s_set5  vss pwl(0 0 {t5} 0 {t5+edge} {vdd} {clear} {vdd} {clear+edge} 0)
rset5  s_set5  set5  100
vbitp5 s_bitp5 vss pwl(0 0 {t5+quarter} 0 {t5+quarter+edge} {vdd} {t5+2*quarter} {vdd} {t5+2*quarter+edge} 0)
rbitp5 s_bitp5 bitp5 100
vbitn5 s_bitn5 vss pwl(0 0 {t5+3*quarter} 0 {t5+3*quarter+edge} {vdd} {clear} {vdd} {clear+edge} 0)
rbitn5 s_bitn5 bitn5 100

vset4  s_set4  vss pwl(0 0 {t4} 0 {t4+edge} {vdd} {clear} {vdd} {clear+edge} 0)
rset4  s_set4  set4  100
vbitp4 s_bitp4 vss pwl(0 0 {t4+quarter} 0 {t4+quarter+edge} {vdd} {t4+2*quarter} {vdd} {t4+2*quarter+edge} 0)
rbitp4 s_bitp4 bitp4 100
vbitn4 s_bitn4 vss pwl(0 0 {t4+3*quarter} 0 {t4+3*quarter+edge} {vdd} {clear} {vdd} {clear+edge} 0)
rbitn4 s_bitn4 bitn4 100

vset3  s_set3  vss pwl(0 0 {t3} 0 {t3+edge} {vdd} {clear} {vdd} {clear+edge} 0)
rset3  s_set3  set3  100
vbitp3 s_bitp3 vss pwl(0 0 {t3+quarter} 0 {t3+quarter+edge} {vdd} {t3+2*quarter} {vdd} {t3+2*quarter+edge} 0)
rbitp3 s_bitp3 bitp3 100
vbitn3 s_bitn3 vss pwl(0 0 {t3+3*quarter} 0 {t3+3*quarter+edge} {vdd} {clear} {vdd} {clear+edge} 0)
rbitn3 s_bitn3 bitn3 100

vset2  s_set2  vss pwl(0 0 {t2} 0 {t2+edge} {vdd} {clear} {vdd} {clear+edge} 0)
rset2  s_set2  set2  100
vbitp2 s_bitp2 vss pwl(0 0 {t2+quarter} 0 {t2+quarter+edge} {vdd} {t2+2*quarter} {vdd} {t2+2*quarter+edge} 0)
rbitp2 s_bitp2 bitp2 100
vbitn2 s_bitn2 vss pwl(0 0 {t2+3*quarter} 0 {t2+3*quarter+edge} {vdd} {clear} {vdd} {clear+edge} 0)
rbitn2 s_bitn2 bitn2 100

vset1  s_set1  vss pwl(0 0 {t1} 0 {t1+edge} {vdd} {clear} {vdd} {clear+edge} 0)
rset1  s_set1  set1  100
vbitp1 s_bitp1 vss pwl(0 0 {t1+quarter} 0 {t1+quarter+edge} {vdd} {t1+2*quarter} {vdd} {t1+2*quarter+edge} 0)
rbitp1 s_bitp1 bitp1 100
vbitn1 s_bitn1 vss pwl(0 0 {t1+3*quarter} 0 {t1+3*quarter+edge} {vdd} {clear} {vdd} {clear+edge} 0)
rbitn1 s_bitn1 bitn1 100

vset0  s_set0  vss pwl(0 0 {t0} 0 {t0+edge} {vdd} {clear} {vdd} {clear+edge} 0)
rset0  s_set0  set0  100
vbitp0 s_bitp0 vss pwl(0 0 {t0+quarter} 0 {t0+quarter+edge} {vdd} {t0+2*quarter} {vdd} {t0+2*quarter+edge} 0)
rbitp0 s_bitp0 bitp0 100
vbitn0 s_bitn0 vss pwl(0 0 {t0+3*quarter} 0 {t0+3*quarter+edge} {vdd} {clear} {vdd} {clear+edge} 0)
rbitn0 s_bitn0 bitn0 100

* ------------------------------------------------------------------------------
* Analog top
* ------------------------------------------------------------------------------
* cmp feeds the logic's input cell, as in the IP.

xcore vinp vinn vref vrefmid sample cmp_clk
+ set8 set7 set6 set5 set4 set3 set2 set1 set0
+ bitp8 bitp7 bitp6 bitp5 bitp4 bitp3 bitp2 bitp1 bitp0
+ bitn8 bitn7 bitn6 bitn5 bitn4 bitn3 bitn2 bitn1 bitn0
+ cmp vdd vss sar_core
xcmpin cmp vss vss vdd vdd cmp_logic sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* KLU, as in every deck that holds sar_core: faster than Sparse, same solution
.options klu
.tran 20p {clear + 5n}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vdd) v(s_sample) i(vsample) v(s_cmp_clk) i(vcmpclk) v(s_set8) i(vset8)
+ v(s_bitp8) i(vbitp8) v(s_bitn8) i(vbitn8) v(s_set7) i(vset7) v(s_bitp7)
+ i(vbitp7) v(s_bitn7) i(vbitn7) v(s_set6) i(vset6) v(s_bitp6) i(vbitp6)
+ v(s_bitn6) i(vbitn6) v(s_set5) i(vset5) v(s_bitp5) i(vbitp5) v(s_bitn5)
+ i(vbitn5) v(s_set4) i(vset4) v(s_bitp4) i(vbitp4) v(s_bitn4) i(vbitn4)
+ v(s_set3) i(vset3) v(s_bitp3) i(vbitp3) v(s_bitn3) i(vbitn3) v(s_set2)
+ i(vset2) v(s_bitp2) i(vbitp2) v(s_bitn2) i(vbitn2) v(s_set1) i(vset1)
+ v(s_bitp1) i(vbitp1) v(s_bitn1) i(vbitn1) v(s_set0) i(vset0) v(s_bitp0)
+ i(vbitp0) v(s_bitn0) i(vbitn0)
run
wrdata pins.txt v(vdd) v(s_sample) i(vsample) v(s_cmp_clk) i(vcmpclk)
+ v(s_set8) i(vset8) v(s_bitp8) i(vbitp8) v(s_bitn8) i(vbitn8) v(s_set7)
+ i(vset7) v(s_bitp7) i(vbitp7) v(s_bitn7) i(vbitn7) v(s_set6) i(vset6)
+ v(s_bitp6) i(vbitp6) v(s_bitn6) i(vbitn6) v(s_set5) i(vset5) v(s_bitp5)
+ i(vbitp5) v(s_bitn5) i(vbitn5) v(s_set4) i(vset4) v(s_bitp4) i(vbitp4)
+ v(s_bitn4) i(vbitn4) v(s_set3) i(vset3) v(s_bitp3) i(vbitp3) v(s_bitn3)
+ i(vbitn3) v(s_set2) i(vset2) v(s_bitp2) i(vbitp2) v(s_bitn2) i(vbitn2)
+ v(s_set1) i(vset1) v(s_bitp1) i(vbitp1) v(s_bitn1) i(vbitn1) v(s_set0)
+ i(vset0) v(s_bitp0) i(vbitp0) v(s_bitn0) i(vbitn0)
.endc

.end
