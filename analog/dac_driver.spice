* ==============================================================================
* dac_driver.spice : bottom-plate driver, tri-state inverter and vrefmid switch
* ==============================================================================
* units is the weight of the capacitor that the driver serves: 256, 128, 64,
* 32, 16, 8, 4, 2 and 1 for bits 8 to 0 (the same on both sides). Widths scale
* with it and stop at the 0.42 um minimum, so the gate drivers of bits 4 to 0
* share one size.
*
* mode sets what the plate does while the sampler's tracking output is
* high, from the rise of sample until its switches are open. In mode 0 the
* plate stays parked at vrefmid. Bits 4 and 2 run in mode 1: the driver
* lets go of the plate, and the sampler's tracking switches take it to the
* input. Bits 3 and 1 run in mode 2: the plate is grounded. A mode 1 plate
* takes its share of the sampled charge off the top plate, so the DAC's
* steps span more than the sampled input, and the mode 2 plates lift the
* top plates' common mode by what the mode 1 plates take from it (twice the
* units at 0.6 V against 0.3 V).
*
* Modes 1 and 2 keep the logic of mode 0 whole and open the vrefmid path
* with a second lvt switch in series, xpark, whose gate held is tracking
* inverted in the cell. set_in, setb, pgate and ngate then switch as in mode
* 0 at every step, and tracking reaches no gate of that logic. The
* generator evaluates the .if blocks for each flat cell, and leaves out the
* tracking port where no device uses it.

.subckt dac_driver set bit tracking out vref vrefmid vdd vss units=1 mode=0

* ------------------------------------------------------------------------------
* Widths
* ------------------------------------------------------------------------------
* At 256 units the loop of the largest step is the driver, the parked vrefmid
* switches of bits 7 to 0 and the 10 ohm pin, against 128 units in series.
* At ss (1.7 V, -20 C) that is 200 + 50 + 10 ohm against 1.4 pF, so tau is
* about 0.4 ns.
*
* A plate held at ground is dragged below it whenever a later bit pulls its
* top plate down, by the pull-down resistance times the top plate's slope,
* and Vgd of that driver's pull-up and pull-down grows by as much. The
* pull-down is four times the width that settling needs and its gate rises
* slowly (wgnp), which holds the dip near 30 mV at ff. A plate held at vref
* is only pushed above vref, which no device minds.
*
* At the end of a conversion setb rises slowly through a minimum PMOS. The
* vrefmid switch of a grounded plate conducts from setb = Vt, well before
* those of the plates at vref (vrefmid + Vt), so the grounded plates are on
* their way up before the top plate starts to fall.

.param wmin = 0.42
.param wpu  = {max(wmin, units*0.25)}   $ pull-up, 13 kohm um at ss with 1.2 V Vgs
.param wpd  = {max(wmin, units*0.12)}   $ pull-down, 0.74 kohm um at ss, four times the settling need
.param wmid = {max(wmin, units*0.15)}   $ lvt, 2 kohm um at ss, part of the tracking loop
.param wgp  = {max(wmin, units*0.012)}  $ pull-up gate, fanout near 5
.param wgnp = {max(wmin, units*0.0015)} $ pull-down gate rise, 1.5 ns at ff for bit 7
.param wgnn = {max(wmin, units*0.006)}  $ pull-down gate fall, holds ngate as the plate moves
.param wsb  = {max(wmin, units*0.012)}  $ setb fall, vrefmid switch off before the pull-down is on
.param wbb  = {max(wmin, units*0.002)}  $ bitb feeds the two gate drivers
.param wset = {wmin + wsb + 2*wgp}          $ gate width on set_in
.param wbit = {3*wbb}                       $ gate width on bit_in
.param lset = {120/wset}                    $ resistor lengths, a time constant set per gate width
.param lbit = {60/wbit}

* ------------------------------------------------------------------------------
* Input inverters
* ------------------------------------------------------------------------------
* The logic cell on each input kicks a lightly loaded pin about 100 mV past
* the rail as its own inner node switches. A poly resistor in series with
* the inverters' gates filters the kick at the cost of their own gate
* charge alone. set_in is slowed twice as much as bit_in, so bitb falls
* before pgate can glitch on the grounded side, and the nand's input
* feedthrough stays under 40 mV at ff.

xrset  set    set_in vss      sky130_fd_pr__res_high_po    w=0.35     l={lset}  $ 14 to 75 kohm
xrbit  bit    bit_in vss      sky130_fd_pr__res_high_po    w=0.35     l={lbit}  $ 41 to 50 kohm

xsbp   setb   set_in vdd      vdd   sky130_fd_pr__pfet_01v8      w={wmin}   l=0.15  ad={0.29*wmin}  as={0.29*wmin}  pd={2*(wmin+0.29)}   ps={2*(wmin+0.29)}   $ minimum, slow setb rise
xsbn   setb   set_in vss      vss   sky130_fd_pr__nfet_01v8      w={wsb}    l=0.15  ad={0.29*wsb}   as={0.29*wsb}   pd={2*(wsb+0.29)}    ps={2*(wsb+0.29)}    $ drives the vrefmid switch

xbbp   bitb   bit_in vdd      vdd   sky130_fd_pr__pfet_01v8      w={2*wbb}  l=0.15  ad={0.58*wbb}   as={0.58*wbb}   pd={2*(2*wbb+0.29)}  ps={2*(2*wbb+0.29)}  $ 2x for equal edges
xbbn   bitb   bit_in vss      vss   sky130_fd_pr__nfet_01v8      w={wbb}    l=0.15  ad={0.29*wbb}   as={0.29*wbb}   pd={2*(wbb+0.29)}    ps={2*(wbb+0.29)}    $ drives two gate inputs

.if (mode > 0)
xhp    held   tracking vdd    vdd   sky130_fd_pr__pfet_01v8      w={2*wmin} l=0.15  ad={0.58*wmin}  as={0.58*wmin}  pd={2*(2*wmin+0.29)} ps={2*(2*wmin+0.29)} $ 2x min, xpark on after the sampler's switches open, not timed
xhn    held   tracking vss    vss   sky130_fd_pr__nfet_01v8      w={2*wmin} l=0.15  ad={0.58*wmin}  as={0.58*wmin}  pd={2*(2*wmin+0.29)} ps={2*(2*wmin+0.29)} $ 2x min, xpark off before the sampler's gates boost
.endif

* ------------------------------------------------------------------------------
* Pull-up gate, nand(set, bitb)
* ------------------------------------------------------------------------------
* The gate swings to vdd, above the 1.2 V source, so the pull-up is off hard.

xgpp1  pgate  set_in vdd      vdd   sky130_fd_pr__pfet_01v8      w={wgp}    l=0.15  ad={0.29*wgp}   as={0.29*wgp}   pd={2*(wgp+0.29)}    ps={2*(wgp+0.29)}    $ turns the pull-up off
xgpp2  pgate  bitb   vdd      vdd   sky130_fd_pr__pfet_01v8      w={wgp}    l=0.15  ad={0.29*wgp}   as={0.29*wgp}   pd={2*(wgp+0.29)}    ps={2*(wgp+0.29)}    $ turns the pull-up off
xgpn1  pgate  set_in gpm      vss   sky130_fd_pr__nfet_01v8      w={wgp}    l=0.15  ad={0.29*wgp}   as={0.29*wgp}   pd={2*(wgp+0.29)}    ps={2*(wgp+0.29)}    $ series pair, fanout near 5
xgpn2  gpm    bitb   vss      vss   sky130_fd_pr__nfet_01v8      w={wgp}    l=0.15  ad={0.29*wgp}   as={0.29*wgp}   pd={2*(wgp+0.29)}    ps={2*(wgp+0.29)}    $ series pair, fanout near 5

* ------------------------------------------------------------------------------
* Pull-down gate, nor(setb, bitb)
* ------------------------------------------------------------------------------

xgnp1  gnm    setb   vdd      vdd   sky130_fd_pr__pfet_01v8      w={wgnp}   l=0.15  ad={0.29*wgnp}  as={0.29*wgnp}  pd={2*(wgnp+0.29)}   ps={2*(wgnp+0.29)}   $ series pair, slow pull-down turn-on
xgnp2  ngate  bitb   gnm      vdd   sky130_fd_pr__pfet_01v8      w={wgnp}   l=0.15  ad={0.29*wgnp}  as={0.29*wgnp}  pd={2*(wgnp+0.29)}   ps={2*(wgnp+0.29)}   $ series pair, slow pull-down turn-on
xgnn1  ngate  setb   vss      vss   sky130_fd_pr__nfet_01v8      w={wgnn}   l=0.15  ad={0.29*wgnn}  as={0.29*wgnn}  pd={2*(wgnn+0.29)}   ps={2*(wgnn+0.29)}   $ turns the pull-down off
xgnn2  ngate  bitb   vss      vss   sky130_fd_pr__nfet_01v8      w={wgnn}   l=0.15  ad={0.29*wgnn}  as={0.29*wgnn}  pd={2*(wgnn+0.29)}   ps={2*(wgnn+0.29)}   $ turns the pull-down off

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* The pull-up sits in its own well at vref for the lower threshold. The
* vrefmid switch is a lone lvt NMOS. A PMOS beside it would see only 0.6 V of
* Vgs and is nearly off at ss, so a transmission gate adds gate charge and no
* conductance.

xpu    out    pgate  vref     vref  sky130_fd_pr__pfet_01v8      w={wpu}    l=0.15  ad={0.29*wpu}   as={0.29*wpu}   pd={2*(wpu+0.29)}    ps={2*(wpu+0.29)}    $ 200 ohm at ss for bit 8
xpd    out    ngate  vss      vss   sky130_fd_pr__nfet_01v8      w={wpd}    l=0.15  ad={0.29*wpd}   as={0.29*wpd}   pd={2*(wpd+0.29)}    ps={2*(wpd+0.29)}    $ 25 ohm at ss for bit 8
.if (mode == 0)
xmid   out    setb   vrefmid  vss   sky130_fd_pr__nfet_01v8_lvt  w={wmid}   l=0.15  ad={0.29*wmid}  as={0.29*wmid}  pd={2*(wmid+0.29)}   ps={2*(wmid+0.29)}   $ 50 ohm at ss for bit 8
.else
xmid   mm     setb   vrefmid  vss   sky130_fd_pr__nfet_01v8_lvt  w={wmid}   l=0.15  ad={0.29*wmid}  as={0.29*wmid}  pd={2*(wmid+0.29)}   ps={2*(wmid+0.29)}   $ as in mode 0, so the plate rises at the end of a conversion as fast as there
xpark  out    held   mm       vss   sky130_fd_pr__nfet_01v8_lvt  w={2*wmid} l=0.15  ad={0.58*wmid}  as={0.58*wmid}  pd={2*(2*wmid+0.29)} ps={2*(2*wmid+0.29)} $ 2x, open while tracking; the path is 1.5 times mode 0's, and settling has room
.endif
.if (mode == 2)
xgnd   out    tracking vss vss   sky130_fd_pr__nfet_01v8      w={2*wpd}  l=0.15  ad={0.58*wpd}   as={0.58*wpd}   pd={2*(2*wpd+0.29)}  ps={2*(2*wpd+0.29)}  $ grounds the plate while tracking, 2x xpd against the top plates' kick
.endif

* ------------------------------------------------------------------------------
* Node loads
* ------------------------------------------------------------------------------
* Fast input edges kick bitb, and on the small bits ngate, past the rails.
* gnm floats once both PMOS above it are off at the end of a conversion, and
* their channel charge lifts it over vdd.

xldbb  bitb   vss    sky130_fd_pr__cap_mim_m3_1 w=2 l=2    $ 10 fF Miller load
xldgn  gnm    vss    sky130_fd_pr__cap_mim_m3_1 w=3 l=3    $ 20 fF, absorbs the channel charge
xldng  ngate  vss    sky130_fd_pr__cap_mim_m3_1 w=2 l=2    $ 10 fF, small bits' Miller load
.if (mode > 0)
xldhd  held   vss    sky130_fd_pr__cap_mim_m3_1 w=3 l=3    $ 20 fF, tracking's rise through xhp and xhn and the plate's rise through xpark kick held over vdd
xldpg  pgate  vss    sky130_fd_pr__cap_mim_m3_1 w=2 l=2    $ 10 fF, bitb's rise and the plate's rise at the end of a conversion kick pgate over vdd
.endif

.ends dac_driver
