dac_drivers : driver device voltages over one forced conversion
* ==============================================================================
* dac_drivers.sp : one conversion switched, every DAC driver scanned
* ==============================================================================

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* One conversion of a held +1.0 V input with its decisions forced: D9 to D1
* are 1 1 1 0 1 0 1 0 1, so bits 8, 7 and 6 ground their P-side plates in
* turn, each step pulling topp down past the plates grounded before it, and
* the later bits alternate sides. Decisions are taken on falling clock
* edges, and set and bit follow 0.3 ns later, as a flip-flop's clock to
* output. The edge after D0 parks every plate again.

.param period  = {1/fclk}
.param first   = 10n
.param clk2q   = 0.3n
.param release = {first + 9*period + clk2q}
.param stop    = {release + 5n}
.param vinheld = 1.0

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
* cmp_clk is high in the first half of each of the ten decision cycles. stepK
* is high from the edge that switches bit K to the release. Each line
* reaches sar_core through a kit buffer.

vcclk   cclk_in  vss  pulse(0 {vdd} {first-period/2} 100p 100p {period/2-100p} {period})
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

xbset8   step8    vss vss vdd vdd set8   sky130_fd_sc_hd__buf_2
xbset7   step7    vss vss vdd vdd set7   sky130_fd_sc_hd__buf_2
xbset6   step6    vss vss vdd vdd set6   sky130_fd_sc_hd__buf_2
xbset5   step5    vss vss vdd vdd set5   sky130_fd_sc_hd__buf_2
xbset4   step4    vss vss vdd vdd set4   sky130_fd_sc_hd__buf_2
xbset3   step3    vss vss vdd vdd set3   sky130_fd_sc_hd__buf_2
xbset2   step2    vss vss vdd vdd set2   sky130_fd_sc_hd__buf_2
xbset1   step1    vss vss vdd vdd set1   sky130_fd_sc_hd__buf_2
xbset0   step0    vss vss vdd vdd set0   sky130_fd_sc_hd__buf_2

xbbitp8  step8    vss vss vdd vdd bitp8  sky130_fd_sc_hd__buf_2
xbbitp7  step7    vss vss vdd vdd bitp7  sky130_fd_sc_hd__buf_2
xbbitp6  step6    vss vss vdd vdd bitp6  sky130_fd_sc_hd__buf_2
xbbitp5  vss      vss vss vdd vdd bitp5  sky130_fd_sc_hd__buf_2
xbbitp4  step4    vss vss vdd vdd bitp4  sky130_fd_sc_hd__buf_2
xbbitp3  vss      vss vss vdd vdd bitp3  sky130_fd_sc_hd__buf_2
xbbitp2  step2    vss vss vdd vdd bitp2  sky130_fd_sc_hd__buf_2
xbbitp1  vss      vss vss vdd vdd bitp1  sky130_fd_sc_hd__buf_2
xbbitp0  step0    vss vss vdd vdd bitp0  sky130_fd_sc_hd__buf_2

xbbitn8  vss      vss vss vdd vdd bitn8  sky130_fd_sc_hd__buf_2
xbbitn7  vss      vss vss vdd vdd bitn7  sky130_fd_sc_hd__buf_2
xbbitn6  vss      vss vss vdd vdd bitn6  sky130_fd_sc_hd__buf_2
xbbitn5  step5    vss vss vdd vdd bitn5  sky130_fd_sc_hd__buf_2
xbbitn4  vss      vss vss vdd vdd bitn4  sky130_fd_sc_hd__buf_2
xbbitn3  step3    vss vss vdd vdd bitn3  sky130_fd_sc_hd__buf_2
xbbitn2  vss      vss vss vdd vdd bitn2  sky130_fd_sc_hd__buf_2
xbbitn1  step1    vss vss vdd vdd bitn1  sky130_fd_sc_hd__buf_2
xbbitn0  vss      vss vss vdd vdd bitn0  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Analog top
* ------------------------------------------------------------------------------
* sample stays low, so the off switches hold the top plates at the input.
* The inputs sit at the common mode through 100 ohm.

.include $ROOT/analog/sar_core.spice

vcm     cm    0     {vincm}
rinp    cm    vinp  100
rinn    cm    vinn  100

xcore vinp vinn vref vrefmid vss cmp_clk
+ set8 set7 set6 set5 set4 set3 set2 set1 set0
+ bitp8 bitp7 bitp6 bitp5 bitp4 bitp3 bitp2 bitp1 bitp0
+ bitn8 bitn7 bitn6 bitn5 bitn4 bitn3 bitn2 bitn1 bitn0
+ cmp vdd vss sar_core

.ic v(xcore.topp)={vincm+vinheld/2} v(xcore.topn)={vincm-vinheld/2}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Plate dips and Miller kicks last a few hundred ps, so the step is held to
* 10 ps. Each driver gets its own table of its ports and inner nodes.

.tran 10p {stop} 0 10p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
run
foreach side p n
  foreach k 8 7 6 5 4 3 2 1 0
    wrdata driver_{$side}{$k}.txt v(set{$k}) v(bit{$side}{$k}) v(xcore.b{$side}{$k})
    + v(vref) v(vrefmid) v(vdd)
    + v(xcore.xdrv{$side}{$k}.setb) v(xcore.xdrv{$side}{$k}.bitb)
    + v(xcore.xdrv{$side}{$k}.pgate) v(xcore.xdrv{$side}{$k}.gpm)
    + v(xcore.xdrv{$side}{$k}.ngate) v(xcore.xdrv{$side}{$k}.gnm)
  end
end
wrdata plates.txt v(xcore.topp) v(xcore.topn) v(cmp_clk)
.endc

.end
