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
* Analog top with the DAC held
* ------------------------------------------------------------------------------
* set low parks every bottom plate at vrefmid through its driver, and
* cmp_clk low keeps the comparator in reset, as during tracking and hold of a
* conversion before D9. The held control lines are tied to ground: each
* reaches its gates through a poly resistor of kilohms, so a logic cell's
* output resistance would change nothing, and 28 kit buffers took 40 % of
* the run time. The references come through 10 ohm.

.include $ROOT/analog/sar_core.spice

vvref  vref_src  0  {vref}
vvrefm vrefm_src 0  {vrefmid}
rref   vref_src  vref     10
rrefm  vrefm_src vrefmid  10

xcore vinp vinn vref vrefmid sample 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ cmp vdd 0 sar_core

* empty boost capacitors
.ic v(xcore.xsampler.bootp)=0 v(xcore.xsampler.basep)=0 v(xcore.xsampler.bootn)=0 v(xcore.xsampler.basen)=0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* A 68 dB spur is 0.24 mV, below what the default reltol resolves. At tt,
* on the sampler of commit b1a89f1, the run again at reltol=1e-6 (make
* reltol) gave 89.91 dB and 1.8379 V against 89.87 dB and 1.8360 V at 1e-5.
*
* KLU and a 2 ns largest step: at tt, hand runs of this deck gave 91.64 dB,
* 1.8393 V and 18.2008 uW against 91.62 dB, 1.8393 V and 18.2003 uW with
* Sparse and 0.5 ns steps, in 13.5 minutes alone against 18.3 with KLU and
* 0.5 ns steps alone and 30 with Sparse beside four other benches. The
* edges still get the small steps that the truncation error asks for.
*
* Sampler devices (analog/sampler.spice, instance xcore.xsampler) and the
* inner nodes written for them:
*   clock    xck* xdl* xhd* xhb*     phib phi dly phid hold holdb off offm
*            xnr*
*   switch   xswp xswn               gatep gaten
*   tracking xtkp4 xtkp2 xtkn4 xtkn2 bottom plates of bits 4 and 2 (sar_core's bp4 bp2 bn4 bn2)
*            xrtd xtr* xtki*         hdl trm trkb tracking
*   boost    xchp xbop xinp xgrp     bootp basep pgp qp pdp pup, and the same on n
*            xpgp xpqp xpdp xpep
*            xpup xpwp xpfp
*   turn-off xofp1 xofp2 xmdp        midp, and the same on n

.options reltol=1e-5
.options klu
.tran 0.5n {stop} {window} 2n

.save v(vdd) v(sample) v(vinp) v(vinn) v(xcore.topp) v(xcore.topn) i(vsup)
.save v(xcore.bp4) v(xcore.bp2) v(xcore.bn4) v(xcore.bn2) v(xcore.tracking)
.save v(xcore.xsampler.sample_in) @r.xcore.rvdd_smp[i] i(vpin) i(vlogic)
.save v(xcore.xsampler.hdl) v(xcore.xsampler.trm) v(xcore.xsampler.trkb)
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
wrdata nodes.txt v(vinp) v(vinn) v(xcore.topp) v(xcore.topn) v(xcore.bp4) v(xcore.bp2) v(xcore.bn4) v(xcore.bn2) v(xcore.tracking) v(sample) v(vdd) v(xcore.xsampler.sample_in) v(xcore.xsampler.phib) v(xcore.xsampler.phi) v(xcore.xsampler.dly) v(xcore.xsampler.phid) v(xcore.xsampler.hold) v(xcore.xsampler.holdb) v(xcore.xsampler.off) v(xcore.xsampler.offm) v(xcore.xsampler.gatep) v(xcore.xsampler.bootp) v(xcore.xsampler.basep) v(xcore.xsampler.pgp) v(xcore.xsampler.midp) v(xcore.xsampler.qp) v(xcore.xsampler.pdp) v(xcore.xsampler.pup) v(xcore.xsampler.gaten) v(xcore.xsampler.bootn) v(xcore.xsampler.basen) v(xcore.xsampler.pgn) v(xcore.xsampler.midn) v(xcore.xsampler.qn) v(xcore.xsampler.pdn) v(xcore.xsampler.pun) v(xcore.xsampler.hdl) v(xcore.xsampler.trm) v(xcore.xsampler.trkb)
.endc

.end
