sampler_sfdr bench
* ==============================================================================
* sampler_sfdr.sp : sampler SFDR and device voltages at full scale
* ==============================================================================

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* 31 cycles in 64 samples at 5 MS/s. The first hold charges the empty boost
* capacitors, two conversions settle, and the next 64 are written.

.param fin     = 2.421875e6
.param period  = 200n
.param track   = 50n
.param first   = 150n
.param window  = 450n
.param stop    = 13.25u

vsup   vdd     0       {vdd}
vlogic vlogic  0       {vdd}

vsrcp  srcp    0       sin({vincm} 0.6 {fin} 0 0 0)
vsrcn  srcn    0       sin({vincm} 0.6 {fin} 0 0 180)
rsrcp  srcp    vinp    100
rsrcn  srcn    vinn    100

vclk   clock   0       pulse(0 {vdd} {first} 100p 100p {track-100p} {period})
xbuf   clock   0       0       vlogic  vlogic  sample  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Analog top with the DAC held
* ------------------------------------------------------------------------------
* set low parks every bottom plate at vrefmid through its driver, and
* cmp_clk low keeps the comparator in reset, as during tracking and hold of a
* conversion before D9. The references come through 10 ohm.

.include $ROOT/analog/sar_core.spice

vvref  vref_src  0  {vref}
vvrefm vrefm_src 0  {vrefmid}
rref   vref_src  vref     10
rrefm  vrefm_src vrefmid  10
vhold  held      0  0

xcore vinp vinn vref vrefmid sample held
+ held held held held held held held held held
+ held held held held held held held held held
+ held held held held held held held held held
+ cmp vdd 0 sar_core

* empty boost capacitors
.ic v(xcore.xsampler.bootp)=0 v(xcore.xsampler.basep)=0 v(xcore.xsampler.bootn)=0 v(xcore.xsampler.basen)=0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* A 68 dB spur is 0.24 mV, below what the default reltol resolves. At tt,
* reltol=1e-6 gave 88.42 dB and 1.8475 V against 88.37 dB and 1.8471 V here
* (make reltol).
*
* Sampler devices (analog/sampler.spice, instance xcore.xsampler) and the
* inner nodes written for them:
*   clock    xck*, xdl*, xhd*, xnr*  phib phi dly phid hold off offm
*   switch   xswp xswn               gatep gaten
*   boost    xchp xbop xinp xgrp     bootp basep pgp qp pdp pup, and the same on n
*            xpgp xpqp xpdp xpep
*            xpup xpwp xpfp
*   turn-off xofp1 xofp2 xmdp        midp, and the same on n

.options reltol=1e-5
.tran 0.5n {stop} {window}

.save v(vdd) v(sample) v(vinp) v(vinn) v(xcore.topp) v(xcore.topn) i(vsup)
.save v(xcore.xsampler.phib) v(xcore.xsampler.phi) v(xcore.xsampler.dly) v(xcore.xsampler.phid) v(xcore.xsampler.hold) v(xcore.xsampler.off) v(xcore.xsampler.offm)
.save v(xcore.xsampler.gatep) v(xcore.xsampler.bootp) v(xcore.xsampler.basep) v(xcore.xsampler.pgp) v(xcore.xsampler.midp) v(xcore.xsampler.qp) v(xcore.xsampler.pdp) v(xcore.xsampler.pup)
.save v(xcore.xsampler.gaten) v(xcore.xsampler.bootn) v(xcore.xsampler.basen) v(xcore.xsampler.pgn) v(xcore.xsampler.midn) v(xcore.xsampler.qn) v(xcore.xsampler.pdn) v(xcore.xsampler.pun)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
run
wrdata held.txt v(sample) v(xcore.topp) v(xcore.topn) v(vinp) v(vinn)
* the window and stop of the stimulus
meas tran supply_a avg i(vsup) from=450n to=13.25u
let power_uw = -supply_a * v(vdd)[0] * 1e6
print power_uw
wrdata nodes.txt v(vinp) v(vinn) v(xcore.topp) v(xcore.topn) v(sample) v(vdd) v(xcore.xsampler.phib) v(xcore.xsampler.phi) v(xcore.xsampler.dly) v(xcore.xsampler.phid) v(xcore.xsampler.hold) v(xcore.xsampler.off) v(xcore.xsampler.offm) v(xcore.xsampler.gatep) v(xcore.xsampler.bootp) v(xcore.xsampler.basep) v(xcore.xsampler.pgp) v(xcore.xsampler.midp) v(xcore.xsampler.qp) v(xcore.xsampler.pdp) v(xcore.xsampler.pup) v(xcore.xsampler.gaten) v(xcore.xsampler.bootn) v(xcore.xsampler.basen) v(xcore.xsampler.pgn) v(xcore.xsampler.midn) v(xcore.xsampler.qn) v(xcore.xsampler.pdn) v(xcore.xsampler.pun)
.endc

.end
