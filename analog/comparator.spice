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
*
* Every 1.8 V device must stay within 1.95 V, which leaves 50 mV for coupled
* spikes at 1.9 V. The edges that start a decision are fast. The edges that
* start the reset are slow, because a weak pull-down on clkd and weak
* pull-ups on clkb and rst let the tails, fp, fn and the latch settle
* without being kicked past the rails.
*
* The kit buffer that drives clk, a buf_2 or a buf_6, lifts the pin 60 to
* 100 mV over vdd through its own Miller coupling at the start of each fall,
* and more the lighter its load. The pin therefore reaches only a poly
* resistor, and the spike is filtered by it and the gates on clki. clki lags
* the pin by about 60 ps at ss. A load capacitor on the pin did the same for
* 0.19 pJ a decision.

xrclk1  clk   clkr  sky130_fd_pr__res_generic_po w=0.33 l=10    $ two legs in series, about 2.8 kohm
xrclk2  clkr  clki  sky130_fd_pr__res_generic_po w=0.33 l=9.3

xbuf1n  clkb  clki  vss   vss   sky130_fd_pr__nfet_01v8      w=1.3   l=0.15 ad=0.377  as=0.377  pd=3.18  ps=3.18  $ sets the clkb fall
xbuf1p  clkb  clki  vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ short, holds clkb against the rising clki
xbuf2n  clkd  clkb  vss   vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ slow clkd fall, spares the tails, sized for the drawn clkd
xbuf2p  clkd  clkb  vdd   vdd   sky130_fd_pr__pfet_01v8      w=8     l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58 $ fast clkd rise starts the decision

xrstn1  rst   clki  vss   vss   sky130_fd_pr__nfet_01v8      w=1.3   l=0.15 ad=0.377  as=0.377  pd=3.18  ps=3.18  $ opens the short soon after clk rises, drawn rst load
xrstn2  rst   clkd  vss   vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ second NOR input
xrstp1  rstm  clki  vdd   vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ series pull-up, rst up within 0.6 ns at ss when drawn
xrstp2  rst   clkd  rstm  vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ series pull-up

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------

xin1    fp    inp   tail1 vss   sky130_fd_pr__nfet_01v8      w=14    l=0.5  ad=4.06   as=4.06   pd=28.58 ps=28.58 $ 7 um2 a side for offset and noise
xin2    fn    inn   tail1 vss   sky130_fd_pr__nfet_01v8      w=14    l=0.5  ad=4.06   as=4.06   pd=28.58 ps=28.58 $ matches xin1
xtail1  tail1 clkd  vss   vss   sky130_fd_pr__nfet_01v8      w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ fp, fn at 1.2 V 0.2 ns after clkd at ss; the pair still sets the noise
xpre1   fp    clkd  vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.5   l=0.25 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ recharges fp within 1 ns, slow enough not to lift outp
xpre2   fn    clkd  vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.5   l=0.25 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ matches xpre1

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------
* The header opens in reset so that the latch PMOS cannot pull the shorted
* outputs to vdd-|Vtp|. The level is then set by charge sharing.
*
* A standard shorting switch is nearly off once the outputs near mid-rail at
* ss and -20 C. With the drawn wiring on head and the outputs the last
* 0.2 V then stayed over the 7 ns reset, and every 1 mV decision repeated
* the one before. The lvt switch equalizes them within 0.1 mV.

xmid1   outp  fp    tail2 vss   sky130_fd_pr__nfet_01v8      w=4     l=0.3  ad=1.16   as=1.16   pd=8.58  ps=8.58  $ 4x0.3, outweighs the latch PMOS mismatch
xmid2   outn  fn    tail2 vss   sky130_fd_pr__nfet_01v8      w=4     l=0.3  ad=1.16   as=1.16   pd=8.58  ps=8.58  $ matches xmid1
xlatn1  outp  outn  tail2 vss   sky130_fd_pr__nfet_01v8      w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ regeneration gm, wide for the drawn output load
xlatn2  outn  outp  tail2 vss   sky130_fd_pr__nfet_01v8      w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ matches xlatn1
xlatp1  outp  outn  head  vdd   sky130_fd_pr__pfet_01v8      w=4.5   l=0.15 ad=1.305  as=1.305  pd=9.58  ps=9.58  $ regeneration gm, wide for the drawn output load
xlatp2  outn  outp  head  vdd   sky130_fd_pr__pfet_01v8      w=4.5   l=0.15 ad=1.305  as=1.305  pd=9.58  ps=9.58  $ matches xlatp1
xtail2  tail2 clkd  vss   vss   sky130_fd_pr__nfet_01v8      w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ latch tail, narrow so clkd does not pull tail2 below vss
xhead   head  rst   vdd   vdd   sky130_fd_pr__pfet_01v8      w=5     l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58 $ header, off in reset, wide for regeneration
xshare  outp  rst   outn  vss   sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ shared-charge switch, lvt to equalize near mid-rail

* Reset level keeper. In reset an NMOS gated by rst and a diode-connected
* NMOS in series hold the shorted outputs near vdd/2, so leakage cannot walk
* them to a rail in the 64 ns reset before a conversion. Both are NMOS, so
* the level does not follow the N to P skew. Its devices are 0.65 um wide so
* that it pulls the kick of the rising fp and fn through xmid back within a
* 7 ns reset. It draws about 0.7 uA in reset at tt and nothing in evaluation.

xkeepu  vdd   rst   keep  vss   sky130_fd_pr__nfet_01v8      w=0.65  l=4    ad=0.1885 as=0.1885 pd=1.88  ps=1.88  $ upper half, wider against its body effect
xkeepd  keep  keep  keepn vss   sky130_fd_pr__nfet_01v8      w=0.65  l=11.5 ad=0.1885 as=0.1885 pd=1.88  ps=1.88  $ lower half, long for low current
xkeepe  keepn rst   vss   vss   sky130_fd_pr__nfet_01v8      w=0.65  l=0.15 ad=0.1885 as=0.1885 pd=1.88  ps=1.88  $ enable, off in evaluation
xkeeps1 outp  rst   keep  vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ connects keeper in reset
xkeeps2 outn  rst   keep  vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ matches xkeeps1

* ------------------------------------------------------------------------------
* Set and reset gates
* ------------------------------------------------------------------------------
* Both gate outputs are held high in reset, so the SR latch never sees the
* mid-rail outputs. The clocked device sits at the drain side of each stack.
* At the bottom it left setm floating when clkd fell, and the node was
* pulled 0.26 V below vss under a high setb.
*
* A standard pfet cannot hold a gate threshold near mid-rail at ss and
* -20 C, so the pull-ups are lvt. Their gate charge kicks setb over vdd as
* outp rises, which keeps them small. The thresholds are 0.91, 0.88, 0.89
* and 0.94 V at tt, ss, ss_hot and ff, 0.02 to 0.11 V under the reset level,
* but both latch outputs fall through them within 30 ps of clkd. The losing
* output then stays at least 0.1 V under the threshold (0.84 V at ff) and
* its gate output dips by at most 0.12 V, so it cannot set or reset the SR
* latch.

xsetp1  setb  outp  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ lvt holds the threshold, small against the setb kick
xsetp2  setb  clkd  vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ holds setb high in reset, slow rise spares q
xsetn1  setm  outp  vss   vss   sky130_fd_pr__nfet_01v8      w=0.8   l=0.15 ad=0.232  as=0.232  pd=2.18  ps=2.18  $ sets the threshold with xsetp1
xsetn2  setb  clkd  setm  vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ enable, at the drain side, 1 um for a fast setb fall
xrstp3  rstb  outn  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ matches xsetp1
xrstp4  rstb  clkd  vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ matches xsetp2
xrstn3  rstn  outn  vss   vss   sky130_fd_pr__nfet_01v8      w=0.8   l=0.15 ad=0.232  as=0.232  pd=2.18  ps=2.18  $ matches xsetn1
xrstn4  rstb  clkd  rstn  vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ matches xsetn2

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------
* A NAND SR latch holds the decision. q drives the cmp net, one kit buf_2
* input and about 3 fF of routed wire, and qb drives nothing outside the
* cell. xqa pulls q down as soon as rstb falls, through rsti, rstb
* inverted, and xqba does the same for qb; q still rises from setb directly.
* xqa overrides the NAND's 1 um pull-up until qb has risen.
*
* The unloaded qb takes the Miller kick of xqba's gate as seti rises, about
* 65 mV over vdd at ff, 1.9 V and -20 C.
*
* The cross-coupled input of each NAND stack sits at its drain side. At the
* bottom it left qm floating when qb fell, about 0.18 V below vss under a
* high q. setb is high in every reset, so the bottom device grounds qm then.
*
* The rising clkd kicks setb and rstb over vdd through the enables. The
* gates of xqn1 and xsin, on in reset, load setb against it; the 0.3 um
* xsin also lets seti fall slowly at the start of the reset, so that xqba
* turning off does not kick qb far below vss.

xqp1    q     setb  vdd   vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ drives the cmp net, sized for its 6 fF
xqp2    q     qb    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ cross-coupled side
xqn1    qm    setb  vss   vss   sky130_fd_pr__nfet_01v8      w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ series pull-down, on in reset, loads setb against the clkd kick
xqn2    q     qb    qm    vss   sky130_fd_pr__nfet_01v8      w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ series pull-down, drain side
xqa     q     rsti  vss   vss   sky130_fd_pr__nfet_01v8      w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ pulls q down as soon as rsti rises, overrides xqp2
xrip    rsti  rstb  vdd   vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ fast rsti rise, loads only xqa
xrin    rsti  rstb  vss   vss   sky130_fd_pr__nfet_01v8      w=1.5   l=0.3  ad=0.435  as=0.435  pd=3.58  ps=3.58  $ holds rsti low; long, so its gate loads rstb and rsti falls slowly
xqbp1   qb    rstb  vdd   vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ matches xqp1
xqbp2   qb    q     vdd   vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ matches xqp2
xqbn1   qbm   rstb  vss   vss   sky130_fd_pr__nfet_01v8      w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ matches xqn1
xqbn2   qb    q     qbm   vss   sky130_fd_pr__nfet_01v8      w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ matches xqn2
xqba    qb    seti  vss   vss   sky130_fd_pr__nfet_01v8      w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ matches xqa
xsip    seti  setb  vdd   vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ matches xrip
xsin    seti  setb  vss   vss   sky130_fd_pr__nfet_01v8      w=1.5   l=0.3  ad=0.435  as=0.435  pd=3.58  ps=3.58  $ matches xrin

.ends comparator
