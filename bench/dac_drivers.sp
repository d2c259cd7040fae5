dac_drivers : driver device voltages over one forced conversion
* ==============================================================================
* dac_drivers.sp : one conversion switched, every DAC driver scanned
* ==============================================================================

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* One conversion of a +1.0 V input with its decisions forced: D9 to D1
* are 1 1 1 0 1 0 1 0 1, so bits 8, 7 and 6 ground their P-side plates in
* turn, each step pulling topp down past the plates grounded before it, and
* the later bits alternate sides. The input is tracked for 16 ns first, so
* the plates of bits 4 and 2 follow it and those of bits 3 and 1 are
* grounded, and sample falls one period before D9 is taken, as in a
* conversion. Decisions are taken on falling clock edges, and set and bit
* follow 0.3 ns later, as a flip-flop's clock to output. The edge after D0
* parks every plate again, and sample rises half a period later, on the
* rising edge that starts the next conversion, as the logic raises it: the
* plates of bits 4 to 1 are let go again while their drivers may still be
* parking them.

.param period  = {1/fclk}
.param trackon = 10n
.param trackoff = {trackon + 16n}
.param first   = {trackoff + period}
.param clk2q   = 0.3n
.param release = {first + 9*period + clk2q}
.param restart = {release + period/2}
.param stop    = {restart + 10n}
.param vinheld = 1.0

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vsup    vdd        0    {vdd}
vlogic  vlogic     0    {vdd}
vgnd    vss        0    0
vvref   vref_src   0    {vref}
vvrefm  vrefm_src  0    {vrefmid}
rvref   vref_src   vref     10
rvrefm  vrefm_src  vrefmid  10

* ------------------------------------------------------------------------------
* Logic inputs
* ------------------------------------------------------------------------------
* cmp_clk is high in the first half of each of the ten decision cycles and
* low after them, as the logic gates it with hold. stepK
* is high from the edge that switches bit K to the release. The logic drives
* set and bit with buf_6, the strongest cell the flow places on them, whose
* kick on a light pin is the largest, through 1 fF of wire. A zero-volt
* source at each pin reads the charge into it. The cells have a supply of
* their own.

vcclk   cclk_in  vss  pulse(0 {vdd} {first-period/2} 100p 100p {period/2-100p} {period} 10)
vstep8  step8    vss  pulse(0 {vdd} {first+0*period+clk2q} 100p 100p {release-(first+0*period+clk2q)-100p} 1u)
vstep7  step7    vss  pulse(0 {vdd} {first+1*period+clk2q} 100p 100p {release-(first+1*period+clk2q)-100p} 1u)
vstep6  step6    vss  pulse(0 {vdd} {first+2*period+clk2q} 100p 100p {release-(first+2*period+clk2q)-100p} 1u)
vstep5  step5    vss  pulse(0 {vdd} {first+3*period+clk2q} 100p 100p {release-(first+3*period+clk2q)-100p} 1u)
vstep4  step4    vss  pulse(0 {vdd} {first+4*period+clk2q} 100p 100p {release-(first+4*period+clk2q)-100p} 1u)
vstep3  step3    vss  pulse(0 {vdd} {first+5*period+clk2q} 100p 100p {release-(first+5*period+clk2q)-100p} 1u)
vstep2  step2    vss  pulse(0 {vdd} {first+6*period+clk2q} 100p 100p {release-(first+6*period+clk2q)-100p} 1u)
vstep1  step1    vss  pulse(0 {vdd} {first+7*period+clk2q} 100p 100p {release-(first+7*period+clk2q)-100p} 1u)
vstep0  step0    vss  pulse(0 {vdd} {first+8*period+clk2q} 100p 100p {release-(first+8*period+clk2q)-100p} 1u)

xbcclk   cclk_in  vss vss vdd vdd cmp_clk sky130_fd_sc_hd__buf_2

* sample reaches the sampler from buf_6, as in the sampler's deck, and the
* sampler's tracking output reaches the drivers of bits 4 to 1
vsamp    samp_in  vss  pwl(0 0 {trackon} 0 {trackon+100p} {vdd} {trackoff} {vdd} {trackoff+100p} 0
+                          {restart} 0 {restart+100p} {vdd})
xbsamp   samp_in  vss vss vlogic vlogic samp_out sky130_fd_sc_hd__buf_6
cwsamp   samp_out vss 1f
vpsamp   samp_out sample 0

xbset8   step8    vss vss vlogic vlogic set8_out  sky130_fd_sc_hd__buf_6
xbset7   step7    vss vss vlogic vlogic set7_out  sky130_fd_sc_hd__buf_6
xbset6   step6    vss vss vlogic vlogic set6_out  sky130_fd_sc_hd__buf_6
xbset5   step5    vss vss vlogic vlogic set5_out  sky130_fd_sc_hd__buf_6
xbset4   step4    vss vss vlogic vlogic set4_out  sky130_fd_sc_hd__buf_6
xbset3   step3    vss vss vlogic vlogic set3_out  sky130_fd_sc_hd__buf_6
xbset2   step2    vss vss vlogic vlogic set2_out  sky130_fd_sc_hd__buf_6
xbset1   step1    vss vss vlogic vlogic set1_out  sky130_fd_sc_hd__buf_6
xbset0   step0    vss vss vlogic vlogic set0_out  sky130_fd_sc_hd__buf_6

xbbitp8  step8    vss vss vlogic vlogic bitp8_out sky130_fd_sc_hd__buf_6
xbbitp7  step7    vss vss vlogic vlogic bitp7_out sky130_fd_sc_hd__buf_6
xbbitp6  step6    vss vss vlogic vlogic bitp6_out sky130_fd_sc_hd__buf_6
xbbitp5  vss      vss vss vlogic vlogic bitp5_out sky130_fd_sc_hd__buf_6
xbbitp4  step4    vss vss vlogic vlogic bitp4_out sky130_fd_sc_hd__buf_6
xbbitp3  vss      vss vss vlogic vlogic bitp3_out sky130_fd_sc_hd__buf_6
xbbitp2  step2    vss vss vlogic vlogic bitp2_out sky130_fd_sc_hd__buf_6
xbbitp1  vss      vss vss vlogic vlogic bitp1_out sky130_fd_sc_hd__buf_6
xbbitp0  step0    vss vss vlogic vlogic bitp0_out sky130_fd_sc_hd__buf_6

xbbitn8  vss      vss vss vlogic vlogic bitn8_out sky130_fd_sc_hd__buf_6
xbbitn7  vss      vss vss vlogic vlogic bitn7_out sky130_fd_sc_hd__buf_6
xbbitn6  vss      vss vss vlogic vlogic bitn6_out sky130_fd_sc_hd__buf_6
xbbitn5  step5    vss vss vlogic vlogic bitn5_out sky130_fd_sc_hd__buf_6
xbbitn4  vss      vss vss vlogic vlogic bitn4_out sky130_fd_sc_hd__buf_6
xbbitn3  step3    vss vss vlogic vlogic bitn3_out sky130_fd_sc_hd__buf_6
xbbitn2  vss      vss vss vlogic vlogic bitn2_out sky130_fd_sc_hd__buf_6
xbbitn1  step1    vss vss vlogic vlogic bitn1_out sky130_fd_sc_hd__buf_6
xbbitn0  vss      vss vss vlogic vlogic bitn0_out sky130_fd_sc_hd__buf_6

cwset8   set8_out   vss 1f
cwset7   set7_out   vss 1f
cwset6   set6_out   vss 1f
cwset5   set5_out   vss 1f
cwset4   set4_out   vss 1f
cwset3   set3_out   vss 1f
cwset2   set2_out   vss 1f
cwset1   set1_out   vss 1f
cwset0   set0_out   vss 1f
cwbitp8  bitp8_out  vss 1f
cwbitp7  bitp7_out  vss 1f
cwbitp6  bitp6_out  vss 1f
cwbitp5  bitp5_out  vss 1f
cwbitp4  bitp4_out  vss 1f
cwbitp3  bitp3_out  vss 1f
cwbitp2  bitp2_out  vss 1f
cwbitp1  bitp1_out  vss 1f
cwbitp0  bitp0_out  vss 1f
cwbitn8  bitn8_out  vss 1f
cwbitn7  bitn7_out  vss 1f
cwbitn6  bitn6_out  vss 1f
cwbitn5  bitn5_out  vss 1f
cwbitn4  bitn4_out  vss 1f
cwbitn3  bitn3_out  vss 1f
cwbitn2  bitn2_out  vss 1f
cwbitn1  bitn1_out  vss 1f
cwbitn0  bitn0_out  vss 1f

vpset8   set8_out   set8   0
vpset7   set7_out   set7   0
vpset6   set6_out   set6   0
vpset5   set5_out   set5   0
vpset4   set4_out   set4   0
vpset3   set3_out   set3   0
vpset2   set2_out   set2   0
vpset1   set1_out   set1   0
vpset0   set0_out   set0   0
vpbitp8  bitp8_out  bitp8  0
vpbitp7  bitp7_out  bitp7  0
vpbitp6  bitp6_out  bitp6  0
vpbitp5  bitp5_out  bitp5  0
vpbitp4  bitp4_out  bitp4  0
vpbitp3  bitp3_out  bitp3  0
vpbitp2  bitp2_out  bitp2  0
vpbitp1  bitp1_out  bitp1  0
vpbitp0  bitp0_out  bitp0  0
vpbitn8  bitn8_out  bitn8  0
vpbitn7  bitn7_out  bitn7  0
vpbitn6  bitn6_out  bitn6  0
vpbitn5  bitn5_out  bitn5  0
vpbitn4  bitn4_out  bitn4  0
vpbitn3  bitn3_out  bitn3  0
vpbitn2  bitn2_out  bitn2  0
vpbitn1  bitn1_out  bitn1  0
vpbitn0  bitn0_out  bitn0  0

* ------------------------------------------------------------------------------
* Analog top
* ------------------------------------------------------------------------------
* The inputs are held about the common mode through 100 ohm.

.include $ROOT/analog/sar_core.spice

vinp    srcp  0     {vincm+vinheld/2}
vinn    srcn  0     {vincm-vinheld/2}
rinp    srcp  vinp  100
rinn    srcn  vinn  100

xcore vinp vinn vref vrefmid sample cmp_clk
+ set8 set7 set6 set5 set4 set3 set2 set1 set0
+ bitp8 bitp7 bitp6 bitp5 bitp4 bitp3 bitp2 bitp1 bitp0
+ bitn8 bitn7 bitn6 bitn5 bitn4 bitn3 bitn2 bitn1 bitn0
+ cmp vdd vss sar_core

* The top plates start at the common mode, where a conversion leaves them,
* so the first tracking step is the 0.5 V of a real one and not a step from
* the operating point's floating plates.
.ic v(xcore.topp)={vincm} v(xcore.topn)={vincm}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Plate dips and Miller kicks last a few hundred ps, so the step is held to
* 10 ps. Each driver gets its own table of its ports and inner nodes,
* tracking.txt holds the nodes of the sampler's tracking inverter, whose
* output the drivers' edges kick, and power.txt holds the drivers' supply
* strap, the cells' supply and the current into each pin. A 50 ps step,
* tried by hand at tt before the restart was added, missed edges: 1.8598 V
* and 20.1 uW into the pins against 1.8436 V and 5.3 uW. KLU solved the
* same steps as Sparse in about 60 % of the time.

.options klu
.tran 10p {stop} 0 10p
.save all @r.xcore.rvdd_drv[i]

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
run
foreach side p n
  foreach k 8 7 6 5 0
    wrdata driver_{$side}{$k}.txt v(set{$k}) v(bit{$side}{$k}) v(xcore.b{$side}{$k})
    + v(vref) v(vrefmid) v(vdd)
    + v(xcore.xdrv{$side}{$k}.set_in) v(xcore.xdrv{$side}{$k}.bit_in)
    + v(xcore.xdrv{$side}{$k}.setb) v(xcore.xdrv{$side}{$k}.bitb)
    + v(xcore.xdrv{$side}{$k}.pgate) v(xcore.xdrv{$side}{$k}.gpm)
    + v(xcore.xdrv{$side}{$k}.ngate) v(xcore.xdrv{$side}{$k}.gnm)
  end
  foreach k 4 3 2 1
    wrdata driver_{$side}{$k}.txt v(set{$k}) v(bit{$side}{$k}) v(xcore.b{$side}{$k})
    + v(vref) v(vrefmid) v(vdd) v(xcore.tracking)
    + v(xcore.xdrv{$side}{$k}.set_in) v(xcore.xdrv{$side}{$k}.bit_in)
    + v(xcore.xdrv{$side}{$k}.setb) v(xcore.xdrv{$side}{$k}.bitb)
    + v(xcore.xdrv{$side}{$k}.pgate) v(xcore.xdrv{$side}{$k}.gpm)
    + v(xcore.xdrv{$side}{$k}.ngate) v(xcore.xdrv{$side}{$k}.gnm)
    + v(xcore.xdrv{$side}{$k}.held) v(xcore.xdrv{$side}{$k}.mm)
  end
end
wrdata plates.txt v(xcore.topp) v(xcore.topn) v(cmp_clk)
wrdata tracking.txt v(sample) v(xcore.tracking) v(xcore.xsampler.trkb) v(xcore.vdd_smp) v(vss)
+ v(vinp) v(vinn)
wrdata power.txt v(vdd) @r.xcore.rvdd_drv[i] i(vlogic) i(vpset8) i(vpset7)
+ i(vpset6) i(vpset5) i(vpset4) i(vpset3) i(vpset2) i(vpset1) i(vpset0)
+ i(vpbitp8) i(vpbitp7) i(vpbitp6) i(vpbitp5) i(vpbitp4) i(vpbitp3) i(vpbitp2)
+ i(vpbitp1) i(vpbitp0) i(vpbitn8) i(vpbitn7) i(vpbitn6) i(vpbitn5) i(vpbitn4)
+ i(vpbitn3) i(vpbitn2) i(vpbitn1) i(vpbitn0)
.endc

.end
