* ==============================================================================
* sar_core.spice : Snecta analog top, sampler to comparator
* ==============================================================================

.subckt sar_core vinp vinn vref vrefmid sample cmp_clk
+ set8 set7 set6 set5 set4 set3 set2 set1 set0
+ bitp8 bitp7 bitp6 bitp5 bitp4 bitp3 bitp2 bitp1 bitp0
+ bitn8 bitn7 bitn6 bitn5 bitn4 bitn3 bitn2 bitn1 bitn0
+ cmp vdd vss

* ------------------------------------------------------------------------------
* Supply straps
* ------------------------------------------------------------------------------
* Each block takes vdd through its own met4 strap, 0.1 ohm, so that a bench
* can read each block's supply current.

rvdd_smp  vdd  vdd_smp  sky130_fd_pr__res_generic_m4 w=2 l=4
rvdd_drv  vdd  vdd_drv  sky130_fd_pr__res_generic_m4 w=2 l=4
rvdd_cmp  vdd  vdd_cmp  sky130_fd_pr__res_generic_m4 w=2 l=4

* ------------------------------------------------------------------------------
* Sampler and arrays
* ------------------------------------------------------------------------------

* While tracking is high the sampler's tracking switches take the bottom
* plates of bits 4 and 2 to the input, and the drivers of bits 3 and 1
* ground theirs, which keeps the top plates' common mode where it was.

xsampler vinp vinn topp topn bp4 bp2 bn4 bn2 tracking sample vdd_smp vss sampler

xcdacp   topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vrefmid cdac
xcdacn   topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vrefmid cdac

* ------------------------------------------------------------------------------
* Bottom-plate drivers, P side
* ------------------------------------------------------------------------------

xdrvp8 set8 bitp8 bp8 vref vrefmid vdd_drv vss dac_driver_256
xdrvp7 set7 bitp7 bp7 vref vrefmid vdd_drv vss dac_driver_128
xdrvp6 set6 bitp6 bp6 vref vrefmid vdd_drv vss dac_driver_64
xdrvp5 set5 bitp5 bp5 vref vrefmid vdd_drv vss dac_driver_32
xdrvp4 set4 bitp4 tracking bp4 vref vrefmid vdd_drv vss dac_driver_track_16
xdrvp3 set3 bitp3 tracking bp3 vref vrefmid vdd_drv vss dac_driver_ground_8
xdrvp2 set2 bitp2 tracking bp2 vref vrefmid vdd_drv vss dac_driver_track_4
xdrvp1 set1 bitp1 tracking bp1 vref vrefmid vdd_drv vss dac_driver_ground_2
xdrvp0 set0 bitp0 bp0 vref vrefmid vdd_drv vss dac_driver_1

* ------------------------------------------------------------------------------
* Bottom-plate drivers, N side
* ------------------------------------------------------------------------------

xdrvn8 set8 bitn8 bn8 vref vrefmid vdd_drv vss dac_driver_256
xdrvn7 set7 bitn7 bn7 vref vrefmid vdd_drv vss dac_driver_128
xdrvn6 set6 bitn6 bn6 vref vrefmid vdd_drv vss dac_driver_64
xdrvn5 set5 bitn5 bn5 vref vrefmid vdd_drv vss dac_driver_32
xdrvn4 set4 bitn4 tracking bn4 vref vrefmid vdd_drv vss dac_driver_track_16
xdrvn3 set3 bitn3 tracking bn3 vref vrefmid vdd_drv vss dac_driver_ground_8
xdrvn2 set2 bitn2 tracking bn2 vref vrefmid vdd_drv vss dac_driver_track_4
xdrvn1 set1 bitn1 tracking bn1 vref vrefmid vdd_drv vss dac_driver_ground_2
xdrvn0 set0 bitn0 bn0 vref vrefmid vdd_drv vss dac_driver_1

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------

xcomparator topp topn cmp_clk cmp cmpb vdd_cmp vss comparator

.ends sar_core
