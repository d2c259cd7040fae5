* converter : sar_core with sar_logic under d_cosim, eight DC inputs
* ==============================================================================
* converter.sp : whole converter on transistors, eight DC conversions
* ==============================================================================

.include $ROOT/analog/sar_core.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* Reset is released a quarter cycle into a high phase, away from both edges.
* Conversion k starts on the rising edge at (8 + 14 k) periods; each input
* changes 0.4 periods before that, after D0 of the previous one is taken.

.param period   = {1/fclk}
.param release  = {7.25*period}
.param step     = {14*period}
.param change   = {7.6*period}
.param ramp     = 1n
.param stop     = {(8 + 14*8)*period + 10n}

* ------------------------------------------------------------------------------
* DC inputs
* ------------------------------------------------------------------------------
* Pairs lie 5 LSB either side of the actual D9 and D8 transitions, so that a
* code off by a few LSB still shows which way each decision went. The D8
* transition sits at the 256-unit step seen on the top plates, 0.6 V times
* their attenuation: 593.7 mV in a one-conversion run of this deck at tt.

.param lsb      = 2.34375m
.param d8edge   = 0.5937
.param vin1     = {5*lsb}
.param vin2     = {-5*lsb}
.param vin3     = {d8edge + 5*lsb}
.param vin4     = {-d8edge - 5*lsb}
.param vin5     = {d8edge - 5*lsb}
.param vin6     = {-d8edge + 5*lsb}
.param vin7     = 1.05
.param vin8     = -1.05

vdiff vdiff 0 pwl(0 {vin1}
+ {change+1*step} {vin1} {change+1*step+ramp} {vin2}
+ {change+2*step} {vin2} {change+2*step+ramp} {vin3}
+ {change+3*step} {vin3} {change+3*step+ramp} {vin4}
+ {change+4*step} {vin4} {change+4*step+ramp} {vin5}
+ {change+5*step} {vin5} {change+5*step+ramp} {vin6}
+ {change+6*step} {vin6} {change+6*step+ramp} {vin7}
+ {change+7*step} {vin7} {change+7*step+ramp} {vin8})

* Differential drive about the common mode, 100 ohm a side
einp  inp_src  cm   vdiff 0  0.5
einn  inn_src  cm   vdiff 0 -0.5
vcm   cm       0    {vincm}
rinp  inp_src  vinp 100
rinn  inn_src  vinn 100

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vvdda   vdda       0  {vdd}
vvddl   vddl       0  {vdd}
vvref   vref_src   0  {vref}
vvrefm  vrefm_src  0  {vrefmid}
rref    vref_src   vref     10
rrefm   vrefm_src  vrefmid  10

* ------------------------------------------------------------------------------
* Clock and reset
* ------------------------------------------------------------------------------

vclk  clk   0  pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
vrst  rst_n 0  pwl(0 0 {release} 0 {release+100p} {vdd})

* ------------------------------------------------------------------------------
* Conversion logic under d_cosim
* ------------------------------------------------------------------------------
* Bridges get 100 ps edges; their 1 ns default would slow every logic edge.
* The input bridge has one threshold at mid-supply: a band between in_low and
* in_high reads as unknown, and 0 to x to 1 is two rising edges to the logic.

.model to_logic  adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/synth/sar_cosim.vvp"]

acmp_in  [clk rst_n cmp_logic] [d_clk d_rst_n d_cmp] to_logic

alogic [d_clk d_rst_n d_cmp]
+ [d_sample d_cmp_clk
+  d_set8 d_set7 d_set6 d_set5 d_set4 d_set3 d_set2 d_set1 d_set0
+  d_bitp8 d_bitp7 d_bitp6 d_bitp5 d_bitp4 d_bitp3 d_bitp2 d_bitp1 d_bitp0
+  d_bitn8 d_bitn7 d_bitn6 d_bitn5 d_bitn4 d_bitn3 d_bitn2 d_bitn1 d_bitn0
+  d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_valid] sar_logic

aout [d_sample d_cmp_clk
+  d_set8 d_set7 d_set6 d_set5 d_set4 d_set3 d_set2 d_set1 d_set0
+  d_bitp8 d_bitp7 d_bitp6 d_bitp5 d_bitp4 d_bitp3 d_bitp2 d_bitp1 d_bitp0
+  d_bitn8 d_bitn7 d_bitn6 d_bitn5 d_bitn4 d_bitn3 d_bitn2 d_bitn1 d_bitn0]
+ [l_sample l_cmp_clk
+  l_set8 l_set7 l_set6 l_set5 l_set4 l_set3 l_set2 l_set1 l_set0
+  l_bitp8 l_bitp7 l_bitp6 l_bitp5 l_bitp4 l_bitp3 l_bitp2 l_bitp1 l_bitp0
+  l_bitn8 l_bitn7 l_bitn6 l_bitn5 l_bitn4 l_bitn3 l_bitn2 l_bitn1 l_bitn0] to_analog

acode [d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid]
+ [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid] to_analog

* ------------------------------------------------------------------------------
* Logic output drivers, kit cells on the logic supply
* ------------------------------------------------------------------------------

xbsample l_sample  0 0 vddl vddl sample  sky130_fd_sc_hd__buf_2
xbcmpclk l_cmp_clk 0 0 vddl vddl cmp_clk sky130_fd_sc_hd__buf_2
xbset8   l_set8    0 0 vddl vddl set8    sky130_fd_sc_hd__buf_2
xbset7   l_set7    0 0 vddl vddl set7    sky130_fd_sc_hd__buf_2
xbset6   l_set6    0 0 vddl vddl set6    sky130_fd_sc_hd__buf_2
xbset5   l_set5    0 0 vddl vddl set5    sky130_fd_sc_hd__buf_2
xbset4   l_set4    0 0 vddl vddl set4    sky130_fd_sc_hd__buf_2
xbset3   l_set3    0 0 vddl vddl set3    sky130_fd_sc_hd__buf_2
xbset2   l_set2    0 0 vddl vddl set2    sky130_fd_sc_hd__buf_2
xbset1   l_set1    0 0 vddl vddl set1    sky130_fd_sc_hd__buf_2
xbset0   l_set0    0 0 vddl vddl set0    sky130_fd_sc_hd__buf_2
xbbitp8  l_bitp8   0 0 vddl vddl bitp8   sky130_fd_sc_hd__buf_2
xbbitp7  l_bitp7   0 0 vddl vddl bitp7   sky130_fd_sc_hd__buf_2
xbbitp6  l_bitp6   0 0 vddl vddl bitp6   sky130_fd_sc_hd__buf_2
xbbitp5  l_bitp5   0 0 vddl vddl bitp5   sky130_fd_sc_hd__buf_2
xbbitp4  l_bitp4   0 0 vddl vddl bitp4   sky130_fd_sc_hd__buf_2
xbbitp3  l_bitp3   0 0 vddl vddl bitp3   sky130_fd_sc_hd__buf_2
xbbitp2  l_bitp2   0 0 vddl vddl bitp2   sky130_fd_sc_hd__buf_2
xbbitp1  l_bitp1   0 0 vddl vddl bitp1   sky130_fd_sc_hd__buf_2
xbbitp0  l_bitp0   0 0 vddl vddl bitp0   sky130_fd_sc_hd__buf_2
xbbitn8  l_bitn8   0 0 vddl vddl bitn8   sky130_fd_sc_hd__buf_2
xbbitn7  l_bitn7   0 0 vddl vddl bitn7   sky130_fd_sc_hd__buf_2
xbbitn6  l_bitn6   0 0 vddl vddl bitn6   sky130_fd_sc_hd__buf_2
xbbitn5  l_bitn5   0 0 vddl vddl bitn5   sky130_fd_sc_hd__buf_2
xbbitn4  l_bitn4   0 0 vddl vddl bitn4   sky130_fd_sc_hd__buf_2
xbbitn3  l_bitn3   0 0 vddl vddl bitn3   sky130_fd_sc_hd__buf_2
xbbitn2  l_bitn2   0 0 vddl vddl bitn2   sky130_fd_sc_hd__buf_2
xbbitn1  l_bitn1   0 0 vddl vddl bitn1   sky130_fd_sc_hd__buf_2
xbbitn0  l_bitn0   0 0 vddl vddl bitn0   sky130_fd_sc_hd__buf_2

* Comparator output into a logic input, as the routed cmp net will see
xbcmp    cmp       0 0 vddl vddl cmp_logic sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Analog top
* ------------------------------------------------------------------------------

xcore vinp vinn vref vrefmid sample cmp_clk
+ set8 set7 set6 set5 set4 set3 set2 set1 set0
+ bitp8 bitp7 bitp6 bitp5 bitp4 bitp3 bitp2 bitp1 bitp0
+ bitn8 bitn7 bitn6 bitn5 bitn4 bitn3 bitn2 bitn1 bitn0
+ cmp vdda 0 sar_core

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Bootstrap capacitors start empty, as at power-up: no operating point.
.tran 100p {stop} uic

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(sample) v(xcore.topp) v(xcore.topn) v(inp_src) v(inn_src) v(valid)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ i(vvdda) i(vvref) i(vvrefm) v(vdda) v(vref_src) v(vrefm_src)
run
wrdata conversions.txt v(sample) v(xcore.topp) v(xcore.topn) v(inp_src) v(inn_src) v(valid)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ i(vvdda) i(vvref) i(vvrefm) v(vdda) v(vref_src) v(vrefm_src)
.endc

.end
