* ==============================================================================
* sampler.spice : bootstrapped top-plate sampling switches
* ==============================================================================

.subckt sampler vinp vinn topp topn sample vdd vss

* ------------------------------------------------------------------------------
* Clock phases
* ------------------------------------------------------------------------------
* Every logic node carries a MIM load of ten or more times its driver's width
* in fF/um. Miller kicks then stay near 30 mV, which the 1.95 V limit needs at
* 1.9 V. The 35 fF on sample does the same for the kit buffer that drives it.
* hold rises with sample, so the bottoms are grounded as the gates fall, but
* it falls only after phi and the dly RC, once the gates have charged to the
* boost level, so a bottom never floats while its boost PMOS is sourcing.

xckn1  phib   sample vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; phib drives 2 off stacks
xckp1  phib   sample vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; 2x for equal edges
xckn2  phi    phib   vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; phi drives the boost PMOS gate switches
xckp2  phi    phib   vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; 2x for equal edges
xdln1  dly    phi    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; minimum, with xlddly sets the hold delay
xdlp1  dly    phi    vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; 2x for equal edges
xdln2  phid   dly    vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; restores the slow dly edge
xdlp2  phid   dly    vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; 2x for equal edges
xhdn1  hold   phid   hmid   vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; nand(sample, phid), phid on top so hmid never floats low
xhdn2  hmid   sample vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; series pair
xhdp1  hold   sample vdd    vdd    sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; slow rise, so bottoms fall no faster than gates
xhdp2  hold   phid   vdd    vdd    sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; parallel pull-up
xldsam sample vss    sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                                                 ; 35 fF, kit buffer overshoot under 30 mV
xldphb phib   vss    sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                                 ; 10 fF Miller load
xldphi phi    vss    sky130_fd_pr__cap_mim_m3_1 w=3 l=3                                                                 ; 20 fF Miller load
xlddly dly    vss    sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                                                 ; 35 fF, about 100 ps hold delay at tt
xldphd phid   vss    sky130_fd_pr__cap_mim_m3_1 w=3 l=3                                                                 ; 20 fF Miller load

* ------------------------------------------------------------------------------
* Positive side
* ------------------------------------------------------------------------------
* xofp1 sits in its own p-well in deep n-well, tied to midp: with no body
* effect and a low threshold it conducts before its Vds passes 1.95 V when
* the gate falls from vin + boost (up to 3.2 V at 1.9 V). midp is held at vdd
* while tracking for the same reason.

xswp   topp   gatep  vinp   vss    sky130_fd_pr__nfet_01v8     w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58  ; signal-dependent charge injection against Ron, tau 1.23 ns at ss_hot
xinp   basep  gatep  vinp   vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; weak, slows the boost edge so topp keeps up (Vgd)
xgrp   basep  hold   vss    vss    sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; holds basep at 0 while the gate charges
xchp   vdd    gatep  bootp  bootp  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; recharges xcbp in hold, clamps bootp at turn-off
xbop   gatep  pgp    bootp  bootp  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; keeps the gate with bootp as both fall
xpgp   pgp    gatep  basep  vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; keeps xbop on for inputs above vdd - Vth
xpdp   pgp    phi    basep  vss    sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; turns xbop on
xpup   pgp    phi    vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; turns xbop off in hold
xofp1  gatep  vdd    midp   midp   sky130_fd_pr__nfet_01v8_lvt w=16   l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  ; 4x xofp2, so midp falls slowly
xofp2  midp   phib   vss    vss    sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; gate fall in about 100 ps
xmdp   midp   phib   vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; midp at vdd while tracking
xldmdp midp   vss    sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                                 ; 10 fF, slows midp against xofp1 Vds
xcbp   bootp  basep  sky130_fd_pr__cap_mim_m3_1 w=13 l=13                                                               ; 0.35 pF, about 10x the xswp gate

* ------------------------------------------------------------------------------
* Negative side
* ------------------------------------------------------------------------------

xswn   topn   gaten  vinn   vss    sky130_fd_pr__nfet_01v8     w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58  ; as xswp
xinn   basen  gaten  vinn   vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; as xinp
xgrn   basen  hold   vss    vss    sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; as xgrp
xchn   vdd    gaten  bootn  bootn  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; as xchp
xbon   gaten  pgn    bootn  bootn  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; as xbop
xpgn   pgn    gaten  basen  vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as xpgp
xpdn   pgn    phi    basen  vss    sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; as xpdp
xpun   pgn    phi    vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; as xpup
xofn1  gaten  vdd    midn   midn   sky130_fd_pr__nfet_01v8_lvt w=16   l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  ; as xofp1, own p-well in deep n-well
xofn2  midn   phib   vss    vss    sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; as xofp2
xmdn   midn   phib   vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; as xmdp
xldmdn midn   vss    sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                                 ; as xldmdp
xcbn   bootn  basen  sky130_fd_pr__cap_mim_m3_1 w=13 l=13                                                               ; as xcbp

.ends sampler
