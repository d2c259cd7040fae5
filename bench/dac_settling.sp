dac_settling : top-plate settling after the largest DAC step
* ==============================================================================
* dac_settling.sp : both arrays, bit 8 switched alone and held 100 ns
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
* Logic inputs
* ------------------------------------------------------------------------------
* set8 rises at 2 ns with bitp8 high and bitn8 low; every other bit stays
* parked. Each line reaches its drivers through a kit buffer.

vset8   set8_in    vss  pulse(0 {vdd} 2n 100p 100p 200n 400n)
vhigh   high       vss  {vdd}

xbset8   set8_in  vss vss vdd vdd set8   sky130_fd_sc_hd__buf_2
xbset7   vss      vss vss vdd vdd set7   sky130_fd_sc_hd__buf_2
xbset6   vss      vss vss vdd vdd set6   sky130_fd_sc_hd__buf_2
xbset5   vss      vss vss vdd vdd set5   sky130_fd_sc_hd__buf_2
xbset4   vss      vss vss vdd vdd set4   sky130_fd_sc_hd__buf_2
xbset3   vss      vss vss vdd vdd set3   sky130_fd_sc_hd__buf_2
xbset2   vss      vss vss vdd vdd set2   sky130_fd_sc_hd__buf_2
xbset1   vss      vss vss vdd vdd set1   sky130_fd_sc_hd__buf_2
xbset0   vss      vss vss vdd vdd set0   sky130_fd_sc_hd__buf_2

xbbitp8  high     vss vss vdd vdd bitp8  sky130_fd_sc_hd__buf_2
xbbitp7  vss      vss vss vdd vdd bitp7  sky130_fd_sc_hd__buf_2
xbbitp6  vss      vss vss vdd vdd bitp6  sky130_fd_sc_hd__buf_2
xbbitp5  vss      vss vss vdd vdd bitp5  sky130_fd_sc_hd__buf_2
xbbitp4  vss      vss vss vdd vdd bitp4  sky130_fd_sc_hd__buf_2
xbbitp3  vss      vss vss vdd vdd bitp3  sky130_fd_sc_hd__buf_2
xbbitp2  vss      vss vss vdd vdd bitp2  sky130_fd_sc_hd__buf_2
xbbitp1  vss      vss vss vdd vdd bitp1  sky130_fd_sc_hd__buf_2
xbbitp0  vss      vss vss vdd vdd bitp0  sky130_fd_sc_hd__buf_2

xbbitn8  vss      vss vss vdd vdd bitn8  sky130_fd_sc_hd__buf_2
xbbitn7  vss      vss vss vdd vdd bitn7  sky130_fd_sc_hd__buf_2
xbbitn6  vss      vss vss vdd vdd bitn6  sky130_fd_sc_hd__buf_2
xbbitn5  vss      vss vss vdd vdd bitn5  sky130_fd_sc_hd__buf_2
xbbitn4  vss      vss vss vdd vdd bitn4  sky130_fd_sc_hd__buf_2
xbbitn3  vss      vss vss vdd vdd bitn3  sky130_fd_sc_hd__buf_2
xbbitn2  vss      vss vss vdd vdd bitn2  sky130_fd_sc_hd__buf_2
xbbitn1  vss      vss vss vdd vdd bitn1  sky130_fd_sc_hd__buf_2
xbbitn0  vss      vss vss vdd vdd bitn0  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* P side
* ------------------------------------------------------------------------------

xcdacp  topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vrefmid cdac

xdrvp8  set8 bitp8 bp8 vref vrefmid vdd vss dac_driver units=256
xdrvp7  set7 bitp7 bp7 vref vrefmid vdd vss dac_driver units=128
xdrvp6  set6 bitp6 bp6 vref vrefmid vdd vss dac_driver units=64
xdrvp5  set5 bitp5 bp5 vref vrefmid vdd vss dac_driver units=32
xdrvp4  set4 bitp4 bp4 vref vrefmid vdd vss dac_driver units=16
xdrvp3  set3 bitp3 bp3 vref vrefmid vdd vss dac_driver units=8
xdrvp2  set2 bitp2 bp2 vref vrefmid vdd vss dac_driver units=4
xdrvp1  set1 bitp1 bp1 vref vrefmid vdd vss dac_driver units=2
xdrvp0  set0 bitp0 bp0 vref vrefmid vdd vss dac_driver units=1

* ------------------------------------------------------------------------------
* N side
* ------------------------------------------------------------------------------

xcdacn  topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vrefmid cdac

xdrvn8  set8 bitn8 bn8 vref vrefmid vdd vss dac_driver units=256
xdrvn7  set7 bitn7 bn7 vref vrefmid vdd vss dac_driver units=128
xdrvn6  set6 bitn6 bn6 vref vrefmid vdd vss dac_driver units=64
xdrvn5  set5 bitn5 bn5 vref vrefmid vdd vss dac_driver units=32
xdrvn4  set4 bitn4 bn4 vref vrefmid vdd vss dac_driver units=16
xdrvn3  set3 bitn3 bn3 vref vrefmid vdd vss dac_driver units=8
xdrvn2  set2 bitn2 bn2 vref vrefmid vdd vss dac_driver units=4
xdrvn1  set1 bitn1 bn1 vref vrefmid vdd vss dac_driver units=2
xdrvn0  set0 bitn0 bn0 vref vrefmid vdd vss dac_driver units=1

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Bottom plates carry 5 % of their capacitance plus 10 fF of wiring, top
* plates 30 fF. These move into sar_core with the rest of the wiring.

cbp8    bp8    vss  130f
cbp7    bp7    vss  70f
cbp6    bp6    vss  40f
cbp5    bp5    vss  25f
cbp4    bp4    vss  17f
cbp3    bp3    vss  14f
cbp2    bp2    vss  12f
cbp1    bp1    vss  11f
cbp0    bp0    vss  11f
ctopp   topp   vss  30f

cbn8    bn8    vss  130f
cbn7    bn7    vss  70f
cbn6    bn6    vss  40f
cbn5    bn5    vss  25f
cbn4    bn4    vss  17f
cbn3    bn3    vss  14f
cbn2    bn2    vss  12f
cbn1    bn1    vss  11f
cbn0    bn0    vss  11f
ctopn   topn   vss  30f

* ------------------------------------------------------------------------------
* Sampler stand-in
* ------------------------------------------------------------------------------
* The sampler's off switch holds the top plates in sar_core. Here 100 Gohm
* to the input common mode sets them to 0.9 V. Its drift over the 100 ns hold
* is about 0.1 uV, where 1 Gohm would add 12 uV to settle_mv.

vcm     cm         0    {vincm}
rholdp  topp       cm   100g
rholdn  topn       cm   100g

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* A quarter LSB is 0.07 % of the top-plate voltage, under the default reltol,
* so reltol is 1e-5. A run at 1e-6 gave the same settle_mv at ss_hot.

.option reltol=1e-5 method=gear
.tran 5p 103n 0 20p
.save v(set8_in) v(topp) v(topn) v(vdd)

.control
set num_threads=1
run
let vhalf = v(vdd)[0]/2
meas tran t0 when v(set8_in)=$&vhalf rise=1
let ta = t0 - 0.5n
let tb = t0 + 5.5n
let tc = t0 + 100n
let vd = v(topp) - v(topn)
meas tran vd_before find vd at=$&ta
meas tran vd_final  find vd at=$&tc

* meas keeps seven digits, so the error is taken from a vector near zero
let error = vd - vd_final
meas tran error_settle find error at=$&tb
meas tran error_final  find error at=$&tc
let settle_mv = 1000*abs(error_settle - error_final)
let step_mv   = 1000*abs(vd_final - vd_before)
if t0 < 1.9n or t0 > 2.3n
  echo ERROR: set8 crossing not found
else
  print settle_mv step_mv
end
.endc

.end
