* ==============================================================================
* comparator.spice : double-tail comparator with shared-charge reset
* ==============================================================================

.subckt comparator inp inn clk q qb vdd vss

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------
* clkd runs both tails and the precharge devices. rst is high only while clk
* and clkd are both low, so the shorting switch closes after the latch tail
* has opened and opens again before the tail closes.

xbuf1n  clkb  clk   vss   vss   sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ light load on clk
xbuf1p  clkb  clk   vdd   vdd   sky130_fd_pr__pfet_01v8      w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ 2x n for mobility
xbuf2n  clkd  clkb  vss   vss   sky130_fd_pr__nfet_01v8      w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ drives tails and precharge gates
xbuf2p  clkd  clkb  vdd   vdd   sky130_fd_pr__pfet_01v8      w=4     l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ 2x n for mobility

xrstn1  rst   clk   vss   vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ opens the short soon after clk rises
xrstn2  rst   clkd  vss   vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ second NOR input
xrstp1  rstm  clk   vdd   vdd   sky130_fd_pr__pfet_01v8      w=4     l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ series pull-up, slow edge is harmless
xrstp2  rst   clkd  rstm  vdd   sky130_fd_pr__pfet_01v8      w=4     l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ series pull-up

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------

xin1    fp    inp   tail1 vss   sky130_fd_pr__nfet_01v8      w=10    l=0.5  ad=2.9    as=2.9    pd=20.58 ps=20.58 $ 5 um2 a side for offset
xin2    fn    inn   tail1 vss   sky130_fd_pr__nfet_01v8      w=10    l=0.5  ad=2.9    as=2.9    pd=20.58 ps=20.58 $ matches xin1
xtail1  tail1 clkd  vss   vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ small current, long integration for noise
xpre1   fp    clkd  vdd   vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ recharges fp within 1 ns
xpre2   fn    clkd  vdd   vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ matches xpre1

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------
* The header opens in reset so that the latch PMOS cannot pull the shorted
* outputs to vdd-|Vtp|. The level is then set by charge sharing.

xmid1   outp  fp    tail2 vss   sky130_fd_pr__nfet_01v8      w=2     l=0.3  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ 2x0.3 for latch-side offset
xmid2   outn  fn    tail2 vss   sky130_fd_pr__nfet_01v8      w=2     l=0.3  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ matches xmid1
xlatn1  outp  outn  tail2 vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ regeneration gm
xlatn2  outn  outp  tail2 vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ matches xlatn1
xlatp1  outp  outn  head  vdd   sky130_fd_pr__pfet_01v8      w=3     l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ regeneration gm
xlatp2  outn  outp  head  vdd   sky130_fd_pr__pfet_01v8      w=3     l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ matches xlatp1
xtail2  tail2 clkd  vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ latch tail, wide for speed
xhead   head  rst   vdd   vdd   sky130_fd_pr__pfet_01v8      w=4     l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ header, off in reset
xshare  outp  rst   outn  vss   sky130_fd_pr__nfet_01v8      w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ shared-charge switch, 2 um against reset memory

* Reset level keeper. In reset an NMOS gated by rst and a diode-connected
* NMOS in series hold the shorted outputs near vdd/2, so leakage cannot walk
* them to a rail in the 64 ns reset before a conversion. Both are NMOS, so
* the level does not follow the N to P skew. It draws about 0.3 uA in reset
* at tt and nothing in evaluation.

xkeepu  vdd   rst   keep  vss   sky130_fd_pr__nfet_01v8      w=0.42  l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ upper half, wider against its body effect
xkeepd  keep  keep  keepn vss   sky130_fd_pr__nfet_01v8      w=0.42  l=11.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ lower half, long for low current
xkeepe  keepn rst   vss   vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ enable, off in evaluation
xkeeps1 outp  rst   keep  vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ connects keeper in reset
xkeeps2 outn  rst   keep  vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ matches xkeeps1

* ------------------------------------------------------------------------------
* Set and reset gates
* ------------------------------------------------------------------------------
* Both gate outputs are held high in reset, so the SR latch never sees the
* mid-rail outputs. A standard pfet cannot hold a gate threshold above
* vdd-|Vtp|, which is mid-rail at ss and -20 C, so the pull-ups are lvt. The
* thresholds are then 1.05, 0.99, 1.05 and 1.12 V at tt, ss, ss_hot and ff,
* clear of the reset level, and the losing output, which stays below 0.7 V,
* cannot set or reset the SR latch.

xsetp1  setb  outp  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ lvt and 2 um raise the threshold
xsetp2  setb  clkd  vdd   vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ holds setb high in reset
xsetn1  setb  outp  setm  vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ narrow, raises the threshold
xsetn2  setm  clkd  vss   vss   sky130_fd_pr__nfet_01v8      w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ enable, wide so the stack stays fast
xrstp3  rstb  outn  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ matches xsetp1
xrstp4  rstb  clkd  vdd   vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ matches xsetp2
xrstn3  rstb  outn  rstn  vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ matches xsetn1
xrstn4  rstn  clkd  vss   vss   sky130_fd_pr__nfet_01v8      w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ matches xsetn2

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------

xqp1    q     setb  vdd   vdd   sky130_fd_pr__pfet_01v8      w=4     l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ drives the 50 fF cmp net
xqp2    q     qb    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ cross-coupled side
xqn1    q     setb  qm    vss   sky130_fd_pr__nfet_01v8      w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ series pull-down, 50 fF
xqn2    qm    qb    vss   vss   sky130_fd_pr__nfet_01v8      w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ series pull-down
xqbp1   qb    rstb  vdd   vdd   sky130_fd_pr__pfet_01v8      w=4     l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ matches xqp1
xqbp2   qb    q     vdd   vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ matches xqp2
xqbn1   qb    rstb  qbm   vss   sky130_fd_pr__nfet_01v8      w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ matches xqn1
xqbn2   qbm   q     vss   vss   sky130_fd_pr__nfet_01v8      w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ matches xqn2

.ends comparator
