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
* Sampler and DAC stand-in
* ------------------------------------------------------------------------------
* The stand-in is one 4.7 pF capacitor a side with its bottom plate on vrefmid;
* swap these lines for the two cdac arrays.

xdut   vinp    vinn    topp    topn    sample  vdd     0       sampler

xdacp  topp    bottom  sky130_fd_pr__cap_mim_m3_1 w=48.4 l=48.4
xdacn  topn    bottom  sky130_fd_pr__cap_mim_m3_1 w=48.4 l=48.4
vmid   mid     0       {vrefmid}
rmid   mid     bottom  10

* estimated top-plate wiring
cwirep topp    0       30f
cwiren topn    0       30f

* empty boost capacitors
.ic v(xdut.bootp)=0 v(xdut.basep)=0 v(xdut.bootn)=0 v(xdut.basen)=0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* reltol=1e-5 keeps the held values within 10 uV of a run at reltol=1e-6,
* so SFDR moves by under 0.1 dB (tt).
* Sampler devices (analog/sampler.spice) and the inner nodes written for them:
*   clock    xck*, xdl*, xhd*        phib phi dly phid hold hmid
*   switch   xswp xswn               gatep gaten
*   boost    xchp xbop xinp xgrp     bootp basep pgp, and the same on n
*            xpgp xpdp xpup
*   turn-off xofp1 xofp2 xmdp        midp, and the same on n

.options reltol=1e-5
.tran 0.5n {stop} {window}

.save v(vdd) v(sample) v(vinp) v(vinn) v(topp) v(topn) i(vsup)
.save v(xdut.phib) v(xdut.phi) v(xdut.dly) v(xdut.phid) v(xdut.hold) v(xdut.hmid)
.save v(xdut.gatep) v(xdut.bootp) v(xdut.basep) v(xdut.pgp) v(xdut.midp)
.save v(xdut.gaten) v(xdut.bootn) v(xdut.basen) v(xdut.pgn) v(xdut.midn)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
run
wrdata held.txt v(sample) v(topp) v(topn) v(vinp) v(vinn)
* the window and stop of the stimulus
meas tran supply_a avg i(vsup) from=450n to=13.25u
let power_uw = -supply_a * v(vdd)[0] * 1e6
print power_uw
wrdata nodes.txt v(vinp) v(vinn) v(topp) v(topn) v(sample) v(vdd) v(xdut.phib) v(xdut.phi) v(xdut.dly) v(xdut.phid) v(xdut.hold) v(xdut.hmid) v(xdut.gatep) v(xdut.bootp) v(xdut.basep) v(xdut.pgp) v(xdut.midp) v(xdut.gaten) v(xdut.bootn) v(xdut.basen) v(xdut.pgn) v(xdut.midn)
.endc

.end
