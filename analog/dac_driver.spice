* ==============================================================================
* dac_driver.spice : bottom-plate driver, tri-state inverter and vrefmid switch
* ==============================================================================
* units is the weight of the capacitor that the driver serves: 256, 128, 64,
* 32, 16, 8, 4, 2 and 1 for bits 8 to 0 (the same on both sides). Widths scale
* with it and stop at the 0.42 um minimum, so bits 4 to 0 share one size.

.subckt dac_driver set bit out vref vrefmid vdd vss units=1

* ------------------------------------------------------------------------------
* Widths
* ------------------------------------------------------------------------------
* At 256 units the loop of the largest step is the driver, the parked vrefmid
* switches of bits 7 to 0 and the 10 ohm pin, against 128 units in series.
* At ss (1.7 V, -20 C) that is 200 + 150 + 10 ohm against 1.4 pF, so tau is
* about 0.5 ns.

.param wmin = 0.42
.param wpu  = {max(wmin, units*0.25)}   $ pull-up, 13 kohm um at ss with 1.2 V Vgs
.param wpd  = {max(wmin, units*0.03)}   $ pull-down, 0.74 kohm um at ss, cheap
.param wmid = {max(wmin, units*0.05)}   $ lvt, 2 kohm um at ss with 0.36 V overdrive
.param wgp  = {max(wmin, units*0.012)}  $ pull-up gate, fanout near 5
.param wgn  = {max(wmin, units*0.006)}  $ pull-down gate, fanout near 5
.param wsb  = {max(wmin, units*0.004)}  $ setb feeds the vrefmid switch and the nor
.param wbb  = {max(wmin, units*0.002)}  $ bitb feeds the two gate drivers

* ------------------------------------------------------------------------------
* Input inverters
* ------------------------------------------------------------------------------

xsbp   setb   set    vdd      vdd   sky130_fd_pr__pfet_01v8      w={2*wsb}  l=0.15  ad={0.58*wsb}   as={0.58*wsb}   pd={2*(2*wsb+0.29)}  ps={2*(2*wsb+0.29)}  $ 2x for equal edges
xsbn   setb   set    vss      vss   sky130_fd_pr__nfet_01v8      w={wsb}    l=0.15  ad={0.29*wsb}   as={0.29*wsb}   pd={2*(wsb+0.29)}    ps={2*(wsb+0.29)}    $ drives the vrefmid switch

xbbp   bitb   bit    vdd      vdd   sky130_fd_pr__pfet_01v8      w={2*wbb}  l=0.15  ad={0.58*wbb}   as={0.58*wbb}   pd={2*(2*wbb+0.29)}  ps={2*(2*wbb+0.29)}  $ 2x for equal edges
xbbn   bitb   bit    vss      vss   sky130_fd_pr__nfet_01v8      w={wbb}    l=0.15  ad={0.29*wbb}   as={0.29*wbb}   pd={2*(wbb+0.29)}    ps={2*(wbb+0.29)}    $ drives two gate inputs

* ------------------------------------------------------------------------------
* Pull-up gate, nand(set, bitb)
* ------------------------------------------------------------------------------
* The gate swings to vdd, above the 1.2 V source, so the pull-up is off hard.

xgpp1  pgate  set    vdd      vdd   sky130_fd_pr__pfet_01v8      w={wgp}    l=0.15  ad={0.29*wgp}   as={0.29*wgp}   pd={2*(wgp+0.29)}    ps={2*(wgp+0.29)}    $ turns the pull-up off
xgpp2  pgate  bitb   vdd      vdd   sky130_fd_pr__pfet_01v8      w={wgp}    l=0.15  ad={0.29*wgp}   as={0.29*wgp}   pd={2*(wgp+0.29)}    ps={2*(wgp+0.29)}    $ turns the pull-up off
xgpn1  pgate  set    gpm      vss   sky130_fd_pr__nfet_01v8      w={wgp}    l=0.15  ad={0.29*wgp}   as={0.29*wgp}   pd={2*(wgp+0.29)}    ps={2*(wgp+0.29)}    $ series pair, fanout near 5
xgpn2  gpm    bitb   vss      vss   sky130_fd_pr__nfet_01v8      w={wgp}    l=0.15  ad={0.29*wgp}   as={0.29*wgp}   pd={2*(wgp+0.29)}    ps={2*(wgp+0.29)}    $ series pair, fanout near 5

* ------------------------------------------------------------------------------
* Pull-down gate, nor(setb, bitb)
* ------------------------------------------------------------------------------

xgnp1  gnm    setb   vdd      vdd   sky130_fd_pr__pfet_01v8      w={2*wgn}  l=0.15  ad={0.58*wgn}   as={0.58*wgn}   pd={2*(2*wgn+0.29)}  ps={2*(2*wgn+0.29)}  $ series pair, fanout near 5
xgnp2  ngate  bitb   gnm      vdd   sky130_fd_pr__pfet_01v8      w={2*wgn}  l=0.15  ad={0.58*wgn}   as={0.58*wgn}   pd={2*(2*wgn+0.29)}  ps={2*(2*wgn+0.29)}  $ series pair, fanout near 5
xgnn1  ngate  setb   vss      vss   sky130_fd_pr__nfet_01v8      w={wmin}   l=0.15  ad={0.29*wmin}  as={0.29*wmin}  pd={2*(wmin+0.29)}   ps={2*(wmin+0.29)}   $ turns the pull-down off, minimum
xgnn2  ngate  bitb   vss      vss   sky130_fd_pr__nfet_01v8      w={wmin}   l=0.15  ad={0.29*wmin}  as={0.29*wmin}  pd={2*(wmin+0.29)}   ps={2*(wmin+0.29)}   $ turns the pull-down off, minimum

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* The pull-up sits in its own well at vref for the lower threshold. The
* vrefmid switch is a lone lvt NMOS. A PMOS beside it would see only 0.6 V of
* Vgs and is nearly off at ss, so a transmission gate adds gate charge and no
* conductance.

xpu    out    pgate  vref     vref  sky130_fd_pr__pfet_01v8      w={wpu}    l=0.15  ad={0.29*wpu}   as={0.29*wpu}   pd={2*(wpu+0.29)}    ps={2*(wpu+0.29)}    $ 200 ohm at ss for bit 8
xpd    out    ngate  vss      vss   sky130_fd_pr__nfet_01v8      w={wpd}    l=0.15  ad={0.29*wpd}   as={0.29*wpd}   pd={2*(wpd+0.29)}    ps={2*(wpd+0.29)}    $ 100 ohm at ss for bit 8
xmid   out    setb   vrefmid  vss   sky130_fd_pr__nfet_01v8_lvt  w={wmid}   l=0.15  ad={0.29*wmid}  as={0.29*wmid}  pd={2*(wmid+0.29)}   ps={2*(wmid+0.29)}   $ 150 ohm at ss for bit 8

.ends dac_driver
