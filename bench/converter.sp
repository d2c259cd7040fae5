* converter : Snecta IP top on transistors, eight DC inputs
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
.param stop     = {(8 + 14*10)*period + 10n}

* ------------------------------------------------------------------------------
* DC inputs
* ------------------------------------------------------------------------------
* Pairs lie 5 LSB either side of the actual D9 and D8 transitions, so that a
* code off by a few LSB still shows which way each decision went. The D8
* transition sits where the held difference meets the 256-unit step, the
* step over one less the tracked bits' share: 589.9 mV over 0.9617, or
* 613.4 mV, from the model bench's step_8_mv and tracked_share_pct at tt.

.param lsb      = 2.34375m
.param d8edge   = 0.6134
.param vin1     = {5*lsb}
.param vin2     = {-5*lsb}
.param vin3     = {d8edge + 5*lsb}
.param vin4     = {-d8edge - 5*lsb}
.param vin5     = {d8edge - 5*lsb}
.param vin6     = {-d8edge + 5*lsb}
.param vin7     = 1.05
.param vin8     = -1.05

* Two more inputs near full scale, whose ideal codes are 1019 and 4, show
* whether the range covers +-1.2 V. They are held against the line that
* the eight above give, and are not part of its fit.
.param vin9     = 1.1895
.param vin10    = -1.1895

vdiff vdiff 0 pwl(0 {vin1}
+ {change+1*step} {vin1} {change+1*step+ramp} {vin2}
+ {change+2*step} {vin2} {change+2*step+ramp} {vin3}
+ {change+3*step} {vin3} {change+3*step+ramp} {vin4}
+ {change+4*step} {vin4} {change+4*step+ramp} {vin5}
+ {change+5*step} {vin5} {change+5*step+ramp} {vin6}
+ {change+6*step} {vin6} {change+6*step+ramp} {vin7}
+ {change+7*step} {vin7} {change+7*step+ramp} {vin8}
+ {change+8*step} {vin8} {change+8*step+ramp} {vin9}
+ {change+9*step} {vin9} {change+9*step+ramp} {vin10})

* Differential drive about the common mode, 100 ohm a side
einp  inp_src  cm   vdiff 0  0.5
einn  inn_src  cm   vdiff 0 -0.5
vcm   cm       0    {vincm}
rinp  inp_src  vinp 100
rinn  inn_src  vinn 100

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vvdd    vdd        0  {vdd}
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
* IP top: sar_core and the routed logic
* ------------------------------------------------------------------------------
* The cells that the flow placed on sar_core's control inputs and on cmp run
* at transistor level with their routed wire; the rest of the logic runs
* under d_cosim. snecta.spice is built by make ip.

.include $ROOT/build/ip/snecta.spice

xip vinp vinn vref vrefmid clk rst_n
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vdd 0 snecta

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Bootstrap capacitors start empty, as at power-up: no operating point.
* KLU and a 0.5 ns largest step: at tt, hand runs gave the same ten codes
* and 111.99 uW against 111.81 uW with Sparse and 100 ps steps, in 9.7
* minutes instead of 12.9 (KLU alone) and 24.7 (Sparse, on a loaded machine).
.options klu
.tran 100p {stop} 0 0.5n uic

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(xip.sample) v(xip.xcore.topp) v(xip.xcore.topn) v(inp_src) v(inn_src) v(valid)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ i(vvdd) i(vvref) i(vvrefm) v(vdd) v(vref_src) v(vrefm_src)
+ @r.xip.xcore.rvdd_cmp[i] @r.xip.xcore.rvdd_smp[i] @r.xip.xcore.rvdd_drv[i]
+ @r.xip.rpin_sample[i] @r.xip.rpin_cmp_clk[i] @r.xip.rpin_set8[i] @r.xip.rpin_set7[i]
+ @r.xip.rpin_set6[i] @r.xip.rpin_set5[i] @r.xip.rpin_set4[i] @r.xip.rpin_set3[i]
+ @r.xip.rpin_set2[i] @r.xip.rpin_set1[i] @r.xip.rpin_set0[i] @r.xip.rpin_bitp8[i]
+ @r.xip.rpin_bitp7[i] @r.xip.rpin_bitp6[i] @r.xip.rpin_bitp5[i] @r.xip.rpin_bitp4[i]
+ @r.xip.rpin_bitp3[i] @r.xip.rpin_bitp2[i] @r.xip.rpin_bitp1[i] @r.xip.rpin_bitp0[i]
+ @r.xip.rpin_bitn8[i] @r.xip.rpin_bitn7[i] @r.xip.rpin_bitn6[i] @r.xip.rpin_bitn5[i]
+ @r.xip.rpin_bitn4[i] @r.xip.rpin_bitn3[i] @r.xip.rpin_bitn2[i] @r.xip.rpin_bitn1[i]
+ @r.xip.rpin_bitn0[i]
run
wrdata conversions.txt v(xip.sample) v(xip.xcore.topp) v(xip.xcore.topn) v(inp_src) v(inn_src) v(valid)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ i(vvdd) i(vvref) i(vvrefm) v(vdd) v(vref_src) v(vrefm_src)
+ @r.xip.xcore.rvdd_cmp[i] @r.xip.xcore.rvdd_smp[i] @r.xip.xcore.rvdd_drv[i]
+ @r.xip.rpin_sample[i] @r.xip.rpin_cmp_clk[i] @r.xip.rpin_set8[i] @r.xip.rpin_set7[i]
+ @r.xip.rpin_set6[i] @r.xip.rpin_set5[i] @r.xip.rpin_set4[i] @r.xip.rpin_set3[i]
+ @r.xip.rpin_set2[i] @r.xip.rpin_set1[i] @r.xip.rpin_set0[i] @r.xip.rpin_bitp8[i]
+ @r.xip.rpin_bitp7[i] @r.xip.rpin_bitp6[i] @r.xip.rpin_bitp5[i] @r.xip.rpin_bitp4[i]
+ @r.xip.rpin_bitp3[i] @r.xip.rpin_bitp2[i] @r.xip.rpin_bitp1[i] @r.xip.rpin_bitp0[i]
+ @r.xip.rpin_bitn8[i] @r.xip.rpin_bitn7[i] @r.xip.rpin_bitn6[i] @r.xip.rpin_bitn5[i]
+ @r.xip.rpin_bitn4[i] @r.xip.rpin_bitn3[i] @r.xip.rpin_bitn2[i] @r.xip.rpin_bitn1[i]
+ @r.xip.rpin_bitn0[i]
.endc

.end
