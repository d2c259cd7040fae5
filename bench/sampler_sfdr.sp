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

* sample comes from buf_6, the strongest cell the flow places on it, through
* 1 fF of wire, and a zero-volt source reads the charge into the pin.

vclk   clock   0       pulse(0 {vdd} {first} 100p 100p {track-100p} {period})
xbuf   clock   0       0       vlogic  vlogic  sample_out  sky130_fd_sc_hd__buf_6
cwire  sample_out  0   1f
vpin   sample_out  sample  0

* ------------------------------------------------------------------------------
* Sampler and its load
* ------------------------------------------------------------------------------
* The sampler drives both arrays and the comparator as in sar_core, with
* every bottom plate parked at vrefmid as set low parks it, and the
* comparator in reset, as during tracking and hold of a conversion before
* D9. The drivers are left out: parked, each is only a switch to vrefmid,
* and with them drawn the run took four times as long for spurs about
* 0.5 dB apart near 90 dB. The references come through 10 ohm, and vdd
* reaches the sampler through its own strap as in sar_core.

.subckt core vinp vinn vref vrefmid sample cmp vdd vss
rvdd_smp    vdd  vdd_smp  sky130_fd_pr__res_generic_m4 w=2 l=4
rvdd_cmp    vdd  vdd_cmp  sky130_fd_pr__res_generic_m4 w=2 l=4
xsampler    vinp vinn topp topn sample vdd_smp vss sampler
xcdacp      topp vrefmid vrefmid vrefmid vrefmid vrefmid vrefmid vrefmid vrefmid vrefmid vrefmid cdac
xcdacn      topn vrefmid vrefmid vrefmid vrefmid vrefmid vrefmid vrefmid vrefmid vrefmid vrefmid cdac
xcomparator topp topn vss cmp cmpb vdd_cmp vss comparator
.ends core

vvref  vref_src  0  {vref}
vvrefm vrefm_src 0  {vrefmid}
rref   vref_src  vref     10
rrefm  vrefm_src vrefmid  10

xcore vinp vinn vref vrefmid sample cmp vdd 0 core

* empty boost capacitors
.ic v(xcore.xsampler.bootp)=0 v(xcore.xsampler.basep)=0 v(xcore.xsampler.bootn)=0 v(xcore.xsampler.basen)=0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* A 68 dB spur is 0.24 mV, below what the default reltol resolves, so
* reltol is 1e-5. make reltol reruns the tt run at 1e-6.
*
* Sampler devices (analog/sampler.spice, instance xcore.xsampler) and the
* inner nodes written for them:
*   clock    xck* xdl* xhd* xhb*     phib phi dly phid hold holdb off offm
*            xnr*
*   switch   xswp xswn               gatep gaten
*   boost    xchp xbop xinp xgrp     bootp basep pgp qp pdp pup, and the same on n
*            xpgp xpqp xpdp xpep
*            xpup xpwp xpfp
*   turn-off xofp1 xofp2 xmdp        midp, and the same on n

.options reltol=1e-5
.tran 0.5n {stop} {window}

.save v(vdd) v(sample) v(vinp) v(vinn) v(xcore.topp) v(xcore.topn) i(vsup)
.save v(xcore.xsampler.sample_in) @r.xcore.rvdd_smp[i] i(vpin) i(vlogic)
.save v(xcore.xsampler.phib) v(xcore.xsampler.phi) v(xcore.xsampler.dly) v(xcore.xsampler.phid) v(xcore.xsampler.hold) v(xcore.xsampler.holdb) v(xcore.xsampler.off) v(xcore.xsampler.offm)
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

* sampler power: its own strap, and the charge that the cell drives into sample
let strap = @r.xcore.rvdd_smp[i]
let into_pin = (i(vpin) + abs(i(vpin)))/2
meas tran strap_a avg strap from=450n to=13.25u
meas tran pin_a avg into_pin from=450n to=13.25u
meas tran cell_a avg i(vlogic) from=450n to=13.25u
let sampler_uw = strap_a * v(vdd)[0] * 1e6
let sample_pin_uw = pin_a * v(vdd)[0] * 1e6
let sample_cell_uw = -cell_a * v(vdd)[0] * 1e6
let sampler_total_uw = sampler_uw + sample_pin_uw
print sampler_uw sample_pin_uw sampler_total_uw sample_cell_uw
wrdata nodes.txt v(vinp) v(vinn) v(xcore.topp) v(xcore.topn) v(sample) v(vdd) v(xcore.xsampler.sample_in) v(xcore.xsampler.phib) v(xcore.xsampler.phi) v(xcore.xsampler.dly) v(xcore.xsampler.phid) v(xcore.xsampler.hold) v(xcore.xsampler.holdb) v(xcore.xsampler.off) v(xcore.xsampler.offm) v(xcore.xsampler.gatep) v(xcore.xsampler.bootp) v(xcore.xsampler.basep) v(xcore.xsampler.pgp) v(xcore.xsampler.midp) v(xcore.xsampler.qp) v(xcore.xsampler.pdp) v(xcore.xsampler.pup) v(xcore.xsampler.gaten) v(xcore.xsampler.bootn) v(xcore.xsampler.basen) v(xcore.xsampler.pgn) v(xcore.xsampler.midn) v(xcore.xsampler.qn) v(xcore.xsampler.pdn) v(xcore.xsampler.pun)
.endc

.end
