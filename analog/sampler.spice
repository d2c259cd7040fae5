* ==============================================================================
* sampler.spice : bootstrapped top-plate sampling switches
* ==============================================================================

.subckt sampler vinp vinn topp topn trackp4 trackp2 trackn4 trackn2 tracking sample vdd vss

* ------------------------------------------------------------------------------
* Clock phases
* ------------------------------------------------------------------------------
* Every logic node carries a MIM load of ten or more times its NMOS width in
* fF/um. Miller kicks then stay near 30 mV, which the 1.95 V limit needs at
* 1.9 V. The logic cell on sample kicks its light pin about 100 mV past the
* rail as its own inner node switches, so the pin reaches the clock gates
* through a poly resistor that, with their 8 um of gate, filters the kick.
* xpep and xpen stay on the pin itself: basep and basen rise with the input
* while tracking and lift a resistive sample_in through their gates.
* At turn-off the boost PMOS gates are lifted first (phib), the switch gates
* are pulled down only after phi has fallen (off), the bottoms are grounded
* after phid (hold), and the boost PMOS gates are taken to vdd last (holdb).
* At turn-on off falls with sample, so the gates are free before phi closes
* the boost PMOS, and hold falls only after phid, so a bottom never floats
* while its boost PMOS is sourcing.

xrsam  sample sample_in vss        sky130_fd_pr__res_high_po   w=0.35 l=7.5                                          ; 9 kohm, about 80 ps with the gates at ff

xckn1  phib   sample_in vss vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; drives the pg followers and xpq
xckp1  phib   sample_in vdd vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; 2x for equal edges
xckn2  phi    phib   vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; phi drives the boost PMOS gate switches
xckp2  phi    phib   vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; 2x for equal edges
xdln1  dly    phi    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; minimum, with xlddly sets the hold delay
xdlp1  dly    phi    vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; 2x for equal edges
xdln2  phid   dly    vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; holds phid against the xpw kicks as pg falls
xdlp2  phid   dly    vdd    vdd    sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; 2x for equal edges
xhdn1  hold   phid   vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; holds hold low against the xgr kicks as the bottoms fall
xhdp2  hold   phid   vdd    vdd    sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; 2x for equal edges
xhbn1  holdb  hold   vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; holds holdb against the xpw kicks as pg falls
xhbp2  holdb  hold   vdd    vdd    sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; 2x for equal edges
xnrn1  off    sample_in vss vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; nor(sample, phi) drives the 2 off stacks
xnrn2  off    phi    vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; parallel pull-down
xnrp1  offm   sample_in vdd vdd    sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; series pair, 4x for equal edges
xnrp2  off    phi    offm   vdd    sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; series pair
xldphb phib   vss    sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                                 ; 10 fF Miller load
xldphi phi    vss    sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                                                 ; 35 fF, pg edges kick phi through xpd and xhd
xlddly dly    vss    sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                                                 ; 35 fF, about 100 ps hold delay at tt
xldphd phid   vss    sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                                                 ; 35 fF, with xlddly sets the hold delay
xldhld hold   vss    sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                                                 ; 35 fF, falling bottoms kick hold through xgr
xldhlb holdb  vss    sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                                                 ; 35 fF, pg edges kick holdb through xpw
xldoff off    vss    sky130_fd_pr__cap_mim_m3_1 w=3 l=3                                                                 ; 20 fF Miller load

* tracking tells the drivers of bits 4 to 1 when their plates belong to the
* sampler: nor(sample, holdb delayed) inverted. It rises two gates after
* sample, before the gates boost, and falls slowly after holdb: in hand
* runs the drivers park the plates 3.9 ns after sample falls at tt and 5.9
* ns at ss, so no plate is parked while a switch still conducts.

xrtd   holdb  hdl    vss           sky130_fd_pr__res_high_po   w=0.35 l=25                                           ; about 26 kohm
xldtd  hdl    vss    sky130_fd_pr__cap_mim_m3_1 w=3 l=3                                                                 ; 20 fF, with xrtd about 0.55 ns
xtrp1  trm    sample_in vdd vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; series pair, minimum: trkb rises slowly, so tracking falls slowly and kicks the drivers' bit_in less
xtrp2  trkb   hdl    trm    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; series pair, as xtrp1
xtrn1  trkb   sample_in vss vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; the fast edge, ahead of the boost
xtrn2  trkb   hdl    vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as xtrn1
xtkip  tracking trkb vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; eight inverters, four xgnd and their wire
xtkin  tracking trkb vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; as xtkip, holds tracking low against the edges of set and bit in the drivers
xldtkb trkb   vss    sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                                 ; 10 fF Miller load

* ------------------------------------------------------------------------------
* Positive side
* ------------------------------------------------------------------------------
* xtkp4 and xtkp2 share the switch's gate and take the bottom plates of bits
* 4 and 2 to vinp while tracking, so those plates hold none of the sampled
* charge. They open with the switch, and their drivers park the plates at
* vrefmid when tracking falls, which takes 20 units' share of the input off
* the top plate while the DAC still spans all 511. Their charge injection
* lands on vinp and on plates that are driven afterwards, so it never
* reaches topp.
* xofp1 sits in its own p-well in deep n-well, tied to midp: with no body
* effect and a low threshold it conducts before its Vds passes 1.95 V when
* the gate falls from vin + boost (up to 3.2 V at 1.9 V). midp is held at vdd
* while tracking for the same reason.
* At turn-off xpfp lifts pgp to about vdd - Vtn before off rises. xbop then
* drags bootp down with the gate only until bootp nears vdd and opens there,
* so basep is left just above ground instead of being coupled below it, and
* xchp clamps bootp at vdd while the gate finishes falling. pgp is cut from
* basep first (xpep on sample, xpqp on phib), and xpup and xpwp take it to
* vdd only after hold has grounded basep (holdb). Lifted while basep still
* floats, pgp kicks the boost capacitor up through xbop, and bootp passes
* vdd + 50 mV against the grounded gate (xchp Vgs) at ff and -20 C.

xswp   topp   gatep  vinp   vss    sky130_fd_pr__nfet_01v8     w=14   l=0.15 ad=4.06   as=4.06   pd=28.58  ps=28.58  ; tracking tau 1.35 ns at ss_hot, wider injects more charge
xtkp4  trackp4 gatep vinp   vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; bit 4 plates, 0.2 pF, follow vinp faster than topp
xtkp2  trackp2 gatep vinp   vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; bit 2 plates, a quarter of bit 4's
xinp   basep  gatep  vinp   vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; weak, slows the boost edge so topp keeps up (Vgd)
xgrp   basep  hold   vss    vss    sky130_fd_pr__nfet_01v8     w=8    l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58  ; basep dip near 35 mV while the gate charges at ff
xchp   vdd    gatep  bootp  bootp  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; recharges xcbp in hold, clamps bootp at turn-off
xbop   gatep  pgp    bootp  bootp  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; keeps the gate with bootp as both fall
xpgp   pgp    gatep  qp     vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; keeps xbop on for inputs above vdd - Vth
xpqp   qp     phib   basep  vdd    sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as xpgp, passes the high inputs xpgp carries
xpdp   pgp    phi    pdp    vss    sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; turns xbop on
xpep   pdp    sample basep  vss    sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; as xpdp, series pair
xpfp   vdd    phib   pgp    vss    sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; lifts pgp within one phib edge, low Vt for the vdd - Vtn level
xpup   pup    phi    vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; turns xbop fully off in hold
xpwp   pgp    holdb  pup    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; as xpup, series pair
xofp1  gatep  vdd    midp   midp   sky130_fd_pr__nfet_01v8_lvt w=16   l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  ; 4x xofp2, so midp falls slowly
xofp2  midp   off    vss    vss    sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; gate fall in about 100 ps
xmdp   midp   off    vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; midp at vdd while tracking
xldmdp midp   vss    sky130_fd_pr__cap_mim_m3_1 w=3 l=3                                                                 ; 20 fF, slows midp against xofp1 Vds
xcbp   bootp  basep  sky130_fd_pr__cap_mim_m3_1 w=13 l=13                                                               ; 0.35 pF, about 10x the xswp gate

* ------------------------------------------------------------------------------
* Negative side
* ------------------------------------------------------------------------------

xswn   topn   gaten  vinn   vss    sky130_fd_pr__nfet_01v8     w=14   l=0.15 ad=4.06   as=4.06   pd=28.58  ps=28.58  ; as xswp
xtkn4  trackn4 gaten vinn   vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as xtkp4
xtkn2  trackn2 gaten vinn   vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; as xtkp2
xinn   basen  gaten  vinn   vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; as xinp
xgrn   basen  hold   vss    vss    sky130_fd_pr__nfet_01v8     w=8    l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58  ; as xgrp
xchn   vdd    gaten  bootn  bootn  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; as xchp
xbon   gaten  pgn    bootn  bootn  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; as xbop
xpgn   pgn    gaten  qn     vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as xpgp
xpqn   qn     phib   basen  vdd    sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as xpqp
xpdn   pgn    phi    pdn    vss    sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; as xpdp
xpen   pdn    sample basen  vss    sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; as xpep
xpfn   vdd    phib   pgn    vss    sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; as xpfp
xpun   pun    phi    vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; as xpup
xpwn   pgn    holdb  pun    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; as xpwp
xofn1  gaten  vdd    midn   midn   sky130_fd_pr__nfet_01v8_lvt w=16   l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  ; as xofp1, own p-well in deep n-well
xofn2  midn   off    vss    vss    sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; as xofp2
xmdn   midn   off    vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; as xmdp
xldmdn midn   vss    sky130_fd_pr__cap_mim_m3_1 w=3 l=3                                                                 ; as xldmdp
xcbn   bootn  basen  sky130_fd_pr__cap_mim_m3_1 w=13 l=13                                                               ; as xcbp

.ends sampler
