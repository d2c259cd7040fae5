comparator_noise : input-referred noise estimate of the comparator first stage
* ==============================================================================
* comparator_noise.sp : input-referred noise estimate, frozen first stage
* ==============================================================================
* This is an estimate. ngspice's devices make no noise in a transient and it
* has no periodic noise analysis, so the first stage is frozen at the point
* where the latch starts to regenerate and analysed with .noise. The input
* pair integrates its noise current on fp and fn for the time Tint from the
* rise of clkd, which turns the tail on, to that point. The clk pin is not
* the start, because the clock buffer delay passes before the tail conducts.
* The window passes noise up to 1/(2 Tint), so the input-referred noise is
* integrated from 10 kHz to 1/(2 Tint). Noise of the latch and the SR latch,
* divided by the first stage's gain, is not included.

* KLU breaks .noise
.options sparse

* ------------------------------------------------------------------------------
* Supply, clock and inputs
* ------------------------------------------------------------------------------
* vclkdc lifts the clock high for the .noise operating point after the
* transient. The array capacitors are left out so that the noise is referred
* to the comparator pins and not through the 340 MHz pole of 100 ohm and
* 4.7 pF. The source resistors are noiseless because the held array, not a
* resistor, drives the pins, and its kT/C is budgeted on its own.

vsup    vdd   0     {vdd}
vgnd    vss   0     0
vclk    clkp  vss   pulse(0 {vdd} 5n 100p 100p 10n 20n)
vclkdc  clk   clkp  0

vsigp   sigp  vss   dc {vincm+0.5m} ac 1
vsign   sign  vss   dc {vincm-0.5m}
rinp    sigp  inp   100  noisy=0
rinn    sign  inn   100  noisy=0

* ------------------------------------------------------------------------------
* Comparator and first-stage hold
* ------------------------------------------------------------------------------
* The 1 kH inductors hold fp and fn at their frozen levels for the operating
* point and are open at the frequencies that count. During the transient they
* carry no more than a few nA.

xdut    inp   inn   clk   q     qb    vdd   vss   comparator
cq      q     vss   50f
cqb     qb    vss   50f

vholdp  holdp vss   {vdd}
vholdn  holdn vss   {vdd}
lholdp  holdp xdut.fp  1k
lholdn  holdn xdut.fn  1k

.control
set num_threads=1
save v(clk) v(xdut.clkd) v(xdut.fp) v(xdut.fn) v(xdut.outp) v(xdut.outn) v(vdd)
tran 2p 7n

* ------------------------------------------------------------------------------
* Integration time and frozen levels
* ------------------------------------------------------------------------------
* Regeneration is taken to start when the latch outputs are 50 mV apart.

let vh = v(vdd)[0]/2
let ton = -1
meas tran ton when v(xdut.clkd)=$&vh rise=1
let treg = -1
let dout = abs(v(xdut.outp)-v(xdut.outn))
meas tran treg when dout=50m td=$&ton cross=1
let tint = treg - ton
if ton < 0 or treg < 0 or tint le 0
  echo error: regeneration start not found
  quit 1
end
let vfp = -1
meas tran vfp find v(xdut.fp) at=$&treg
let vfn = -1
meas tran vfn find v(xdut.fn) at=$&treg
if vfp < 0 or vfn < 0
  echo error: frozen levels not found
  quit 1
end

* ------------------------------------------------------------------------------
* Noise of the frozen stage
* ------------------------------------------------------------------------------

let vsupply = v(vdd)[0]
alter vclkdc dc = $&vsupply
alter vholdp dc = $&vfp
alter vholdn dc = $&vfn
let fmax = 1/(2*tint)
let tint_ns = 1e9*tint
print tint_ns vfp vfn
delete all
noise v(xdut.fp,xdut.fn) vsigp dec 20 1e4 $&fmax
setplot noise2
let noise_mv = 1e3*inoise_total
print noise_mv
.endc

.end
