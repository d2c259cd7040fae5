cdac_steps bench
* ==============================================================================
* cdac_steps.sp : top-plate step of each bit, one at a time
* ==============================================================================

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
* Stimulus
* ------------------------------------------------------------------------------
* One sample of the common mode, then each bit in turn from bit 8: set rises
* and takes the P plate from vrefmid to vref, bitp rises 30 ns later and
* takes it to ground, and set falls 30 ns after that, parking it again. The
* step of a bit is the top plate's fall on bitp. bitn stays low, so the N
* plate goes to vref and back.

.param slot  = 90n
.param first = 100n
.param edge  = 0.2n

vcm     cm    0     {vincm}
rinp    cm    vinp  100
rinn    cm    vinn  100

vsample sample vss  pulse(0 {vdd} 2n {edge} {edge} 60n 1)

vset8   set8   vss  pulse(0 {vdd} {first+0*slot}      {edge} {edge} 60n 1)
vset7   set7   vss  pulse(0 {vdd} {first+1*slot}      {edge} {edge} 60n 1)
vset6   set6   vss  pulse(0 {vdd} {first+2*slot}      {edge} {edge} 60n 1)
vset5   set5   vss  pulse(0 {vdd} {first+3*slot}      {edge} {edge} 60n 1)
vset4   set4   vss  pulse(0 {vdd} {first+4*slot}      {edge} {edge} 60n 1)
vset3   set3   vss  pulse(0 {vdd} {first+5*slot}      {edge} {edge} 60n 1)
vset2   set2   vss  pulse(0 {vdd} {first+6*slot}      {edge} {edge} 60n 1)
vset1   set1   vss  pulse(0 {vdd} {first+7*slot}      {edge} {edge} 60n 1)
vset0   set0   vss  pulse(0 {vdd} {first+8*slot}      {edge} {edge} 60n 1)

vbitp8  bitp8  vss  pulse(0 {vdd} {first+0*slot+30n}  {edge} {edge} 45n 1)
vbitp7  bitp7  vss  pulse(0 {vdd} {first+1*slot+30n}  {edge} {edge} 45n 1)
vbitp6  bitp6  vss  pulse(0 {vdd} {first+2*slot+30n}  {edge} {edge} 45n 1)
vbitp5  bitp5  vss  pulse(0 {vdd} {first+3*slot+30n}  {edge} {edge} 45n 1)
vbitp4  bitp4  vss  pulse(0 {vdd} {first+4*slot+30n}  {edge} {edge} 45n 1)
vbitp3  bitp3  vss  pulse(0 {vdd} {first+5*slot+30n}  {edge} {edge} 45n 1)
vbitp2  bitp2  vss  pulse(0 {vdd} {first+6*slot+30n}  {edge} {edge} 45n 1)
vbitp1  bitp1  vss  pulse(0 {vdd} {first+7*slot+30n}  {edge} {edge} 45n 1)
vbitp0  bitp0  vss  pulse(0 {vdd} {first+8*slot+30n}  {edge} {edge} 45n 1)

* ------------------------------------------------------------------------------
* Analog top
* ------------------------------------------------------------------------------
* cmp_clk stays low, so the comparator sits in reset and loads the top
* plates as during a conversion.

.include $ROOT/analog/sar_core.spice

xcore vinp vinn vref vrefmid sample vss
+ set8 set7 set6 set5 set4 set3 set2 set1 set0
+ bitp8 bitp7 bitp6 bitp5 bitp4 bitp3 bitp2 bitp1 bitp0
+ vss vss vss vss vss vss vss vss vss
+ cmp vdd vss sar_core

* ------------------------------------------------------------------------------
* Top-plate parasitic
* ------------------------------------------------------------------------------
* A second array takes 1 V AC on its top plate with its bits and its dummy
* returned through their own sources. The bits' current over their 511 units
* gives the share of one unit, the dummy's included, and the rest of the top
* plate's current is its parasitic.

xprobe  ptop pbits pbits pbits pbits pbits pbits pbits pbits pbits pdum cdac
vptop   ptop   0    dc 0 ac 1
vpbits  pbits  0    0
vpdum   pdum   0    0

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* A step of bit 8 is about 600 mV and the DNL at mid-scale is the difference
* of two such steps, so reltol is 1e-5 as in dac_settling.

.option reltol=1e-5 method=gear
.options klu
.tran 0.1n 920n 0 1n

.save v(xcore.topp) v(sample)
+ v(set8) v(set7) v(set6) v(set5) v(set4) v(set3) v(set2) v(set1) v(set0)
+ v(bitp8) v(bitp7) v(bitp6) v(bitp5) v(bitp4) v(bitp3) v(bitp2) v(bitp1) v(bitp0)
+ i(vptop) i(vpbits)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
run
wrdata steps.txt v(xcore.topp) v(sample) v(set8) v(set7) v(set6) v(set5) v(set4) v(set3) v(set2) v(set1) v(set0) v(bitp8) v(bitp7) v(bitp6) v(bitp5) v(bitp4) v(bitp3) v(bitp2) v(bitp1) v(bitp0)

ac lin 1 1meg 1meg
let scale = 1e15/(2*pi*1e6)
let top_ff = scale*mag(i(vptop))
let bits_ff = scale*mag(i(vpbits))
let unit_ff = bits_ff/511
let array_ff = 512*unit_ff
let top_parasitic_ff = top_ff - array_ff
let top_parasitic_pct = 100*top_parasitic_ff/array_ff
print array_ff unit_ff top_parasitic_ff top_parasitic_pct
.endc

.end
