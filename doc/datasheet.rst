.. ============================================================================
.. datasheet.rst : Snecta 10-bit SAR ADC datasheet
.. ============================================================================

Snecta datasheet
================

1 Design
--------

Snecta is a 10-bit differential successive-approximation ADC for SKY130 at
1.8 V. It converts at 5 MS/s from a 70 MHz clock, 14 cycles a conversion, and
digitises the voltage and thermal telemetry of a processor's power manager
over a 1.7 to 1.9 V supply and -20 to 105 C.

The input is sampled on the top plates of two binary arrays of 512
cap_mim_m3_1 units each, one a side, through bootstrapped NMOS switches. The
first decision is taken on the held input itself. Each of the nine decisions
after it moves the bottom plates of one capacitor from the 0.6 V
mid-reference to the 1.2 V reference on one side and to ground on the other.
This Vcm-based switching brings both top plates back towards the 0.9 V input
common mode, so the comparator always decides at that common mode. While the
input is sampled, the bottom plates of bits 4 and 2 follow it and those of
bits 3 and 1 are grounded, which lets the DAC span a little more than the
held input, so the range covers the full +-1.2 V. The
comparator is a double-tail dynamic latch whose outputs are shorted in reset
and settle near mid-supply by charge sharing, followed by a NAND SR latch.
Synchronous SystemVerilog logic runs the conversion and drives the arrays
through one bottom-plate driver for each capacitor.

Every analog block is a hand-written SPICE subcircuit on the kit's 1.8 V
devices. The whole converter is simulated in ngspice with each analog block as
transistors and the logic under d_cosim. Every analog block is drawn: the
comparator with its SR latch, the sampler, one side of the array, placed
twice, and the driver in nine cells. Every bench simulates their extracted
layouts with capacitance only. The wiring between the blocks is not drawn
yet. A real-number SystemVerilog model takes its figures from block runs at
each corner and carries the long records.

The source of every figure in this datasheet is one of three. Model figures
come from the real-number model, logic figures from the logic's own benches
and flow, and extracted figures from benches whose netlist holds the
extracted blocks.

2 Pins
------

The pins of the IP are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 10 16 58

   * - Pin
     - Direction
     - Level
     - Function
   * - vinp, vinn
     - in
     - 0.3 to 1.5 V
     - differential input, 2.4 V peak to peak about 0.9 V
   * - vref
     - in
     - 1.2 V
     - DAC reference
   * - vrefmid
     - in
     - 0.6 V
     - DAC mid-reference
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
     - analog and logic supply
   * - clk
     - in
     - 70 MHz
     - conversion clock
   * - rst_n
     - in
     -
     - reset, asserted low
   * - code[9:0]
     - out
     -
     - result in offset binary, 0 at negative full scale
   * - valid
     - out
     -
     - high for one cycle when code is new

Full scale is +-1.2 V differential, so one LSB is 2.34 mV. The converter's
end transitions lie at -1.22147 and +1.22178 V at ff (range_low_v and
range_high_v of the model bench, ``.ci/run`` of commit 3cbb00c), so a
full-scale sine converts without clipping even with a comparator offset of
three times its sigma (section 9). The results
hold with a source of 100 ohm on each of vinp and vinn and of 10 ohm on each
of vref and vrefmid, the impedances of the converter bench. Each input charges
the sampled capacitance of its array, 4.93 pF at tt (array_pf of the
model bench, ``.ci/run`` of commit 3cbb00c), within the 50 ns of tracking.

The IP holds no feedback amplifier, bias generator or other self-biased
circuit. The references come from outside and every analog block is clocked,
so no stability or start-up figure applies.

3 Timing
--------

The comparator evaluates while its clock is high and is reset while it is
low. The logic takes each decision on the falling clock edge and switches the
next capacitor at once, so the arrays settle and the comparator resets in the
low half of the same cycle. One conversion is given below, with a clock
period of 14.29 ns.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Cycle
     - Clock high
     - Clock low
   * - 0
     - sample rises, the bottom plates of bits 4 and 2 follow the input and
       those of bits 3 and 1 are grounded, the rest stay at vrefmid, D0 read
       from cmp, code and valid updated
     - tracking
   * - 1, 2
     - tracking
     - tracking
   * - 3
     - tracking
     - sample falls and the top plates hold, and the plates of bits 4 to 1
       return to vrefmid once the switches are open
   * - 4
     - decision D9 on the held input
     - D9 taken, capacitor of 256 units switched, comparator reset
   * - 5 to 12
     - decisions D8 to D1
     - each taken, capacitors of 128 to 2 units switched in turn
   * - 13
     - decision D0
     - every capacitor back to vrefmid, D9 to D1 kept

Tracking lasts 3.5 cycles (50 ns), and the bootstrap capacitors recharge
during the 10.5 cycles of hold. The comparator clock runs only in cycles 4 to
13, so the comparator neither disturbs tracking nor draws current then. While
rst_n is low, sample, the comparator clock, set, bitp, bitn and valid are all
low, so the bootstrap capacitors charge during reset. The first conversion
starts at cycle 0 after the release, and the first valid marks a code from a
whole conversion.

4 Comparator
------------

The input stage is an NMOS pair of 14 by 0.5 um a side on a clocked NMOS
tail, with PMOS precharge of its outputs. It integrates the input difference
onto the gates of a second pair that feeds the latch. The latch is a
cross-coupled NMOS and PMOS pair with its own clocked tail and a PMOS header
that is off in reset. In reset an lvt NMOS switch shorts the two latch outputs,
and they settle near mid-supply by charge sharing, with a small NMOS keeper
holding them there through long resets. Regeneration therefore starts from
mid-rail at every decision. Two gates hold setb and rstb high through each
reset, and a NAND SR latch keeps the decision on q and qb through the next
reset. A pull-down on each output, driven from the other side's gate output
through an inverter, takes a falling output down without waiting for the
other output to rise through its load: q follows setb by 0.206 ns and rstb
by 0.215 ns at ss, read from the waveforms of the delay bench in the
``.ci/run`` of commit 01f0ae3, with the 50 fF loads that the bench then put
on q and qb. q drives the cmp net, one cell input of the logic and about
3 fF of wire, and qb drives nothing outside the cell. The clk pin reaches
only a poly resistor of about 2.8 kohm, and its other end (clki) drives the
local buffer of the tails and precharge devices, so the overshoot of the
logic cell on the pin does not reach a gate. The latch keeps a trace of
its last decision through the reset, so comparator_memory reads the offset
after a 1 and after a 0 apart, and the model takes both.

The layout is drawn by a klayout.db script. The input pair is 8 + 8 fingers
of 1.75 by 0.5 um in a common-centroid row with tied dummies at both ends.
Its gate tracks are routed first, between the spare tracks and tail1. In
the extraction by ``signoff extract signoff/comparator.toml comparator`` on
commit fbb25b9, clkd couples 0.041 fF to inp and 0.035 fF to inn, but tail1,
which moves by a few tenths of a volt in each decision, couples 2.74 fF to
inp against 1.25 fF to inn. With nominal devices at tt that imbalance shifts
the offset by 0.04 to 0.08 mV (design notes 10.5), small against the offset
sigma. ``make layout`` on that commit reports a cell of 29.86 by 29.07 um.
The layout is checked by DRC in KLayout and Magic and by LVS in netgen in
the comparator's own sign-off configuration.

The decision delay is fitted to t = t0 + tau ln(Vx/dVin) over inputs from 1
to 200 mV. The delay bench alternates the sign of its input, so q rises and
falls on alternate decisions, and each edge gets a line of its own, with t0
taken at Vx = 1 V. The plot below and its fitted t0 and tau per edge are
listed in the record of the datasheet figures with the bench, corner, commit
and date of the run.

.. image:: figures/comparator_delay.png
   :width: 640

The .noise estimate integrates the input stage's noise up to the moment
the latch takes over and leaves out the latch stage. Referred to the input
through the first stage's gain at that moment, 3.8 to 4.7 in the delay
bench at tt on commit 0a99777, whose first stage is the present one (the
difference of fp and fn over that of the inputs when their common mode
falls to 1.2 V), the kT/C noise of the latch outputs (about
20 fF a side of extracted wiring and devices, an estimate) adds about
0.15 mV in quadrature. The estimate therefore reads low by about 8 %, a hand
calculation that no bench checks.

The decision time at 1 mV (decision_time), the offset sigma (offset_sigma),
the .noise estimate of the input-referred noise (noise) and the comparator's
own rows for device voltages, SR latch hold, reset level and missed or wrong
decisions are given in the results table of section 9.

5 Sampler
---------

Each side has one bootstrapped NMOS switch of 14 by 0.15 um between the input
and its array's top plate. A boost capacitor of 13 by 13 um MIM, about ten
times the switch gate, is charged to vdd during hold and placed between the
input and the gate during tracking. The top device of the turn-off stack is
an lvt NMOS in its own p-well in deep n-well, tied to its source, so that it
conducts before its drain-source voltage passes 1.95 V while the gate falls
from up to 3.2 V. A chain of clock phases orders the turn-on and turn-off of
the boost switches. The first gates of that chain take sample through a poly
resistor of about 9 kohm, which filters the kick of the logic cell that
drives the pin, and only the gates of the two boost PMOS switches sit on the
pin itself.

Two small NMOS a side (1 and 0.42 um) share the switch's boosted gate and
take the bottom plates of bits 4 and 2 to the input while the sampler
tracks. They open with the switch, and their injected charge lands on the
input and on plates that are driven afterwards, never on the top plate. The
sampler also drives one line, tracking, to the drivers of bits 4 to 1. It
rises two gates after sample, before the gates boost, and falls after holdb
delayed by about 26 kohm and 20 fF, once the switches are open. A 2 um
NMOS holds it low through a conversion against the edges of set and bit,
which the drivers' wiring couples into it.

The sampler is drawn by a klayout.db script in a cell of 74.81 by 15.87 um.
The P half is routed first and mirrored about the centre line into the N
half, so the two halves see the same wiring to topp and topn. Extracted by
``signoff extract signoff/sampler.toml sampler`` on commit 04671f3, topp and
topn carry 2.29 and 2.28 fF of wiring, gatep and gaten 12.18 and 12.41 fF,
and bootp and bootn 19.67 fF each. Each boost capacitor sits at the outer
end of its half, beside its switch, and the tracking switches sit just above
the switch. topp, topn and the four tracked plates leave at the bottom edge
toward the arrays, vinp and vinn arrive at the top edge, and the clock
phases, the tracking logic, the sample resistor and their loads sit on the
centre line. One deep n-well, tied to vdd, holds the two p-wells of xofp1
and xofn1, tied to midp and midn. The turn-off devices are drawn in finger
pairs about a shared source, so each drain is a column of its own and keeps
the junction that the schematic gives. The sampler's own configuration,
signoff/sampler.toml, checks DRC in KLayout and Magic, LVS in netgen and
sampler_sfdr on the extracted sampler with every other block extracted. The
kit's rule licon.15, npc around poly contacts, is not in the KLayout deck
that sign-off runs; the drawing script checks it (design notes 12.7). A
planted layout fault that leaves the deep n-well out under the N half fails
its LVS.

.. image:: figures/sampler_layout.png
   :width: 640

The spectrum below is of 64 held samples of a 2.42 MHz full-scale sine, taken
on the analog top with the DAC held. The record of the datasheet figures names
its run.

.. image:: figures/sampler_spectrum.png
   :width: 640

The sampler's SFDR (sampler_sfdr), its tracking time constant (tracking_tau)
and its worst device voltage (device_voltage and device_voltage_cold) are
given in section 9.

6 DAC
-----

Each side is a binary array of 256, 128, 64, 32, 16, 8, 4, 2 and 1 units of
2 by 2 um cap_mim_m3_1, 512 units in all, plus a dummy unit. A short script
types out the array netlist, and the build checks that it gives the committed
netlist back. Each capacitor has its own driver, a tri-state inverter between
vref and ground and an lvt switch to vrefmid. The driver widths scale with
the capacitor down to the 0.42 um minimum, and the vrefmid switches are sized
so that the whole loop of the largest step, parked capacitors and reference
pins included, settles within the low half of the clock. Each driver takes
set and bit through a poly resistor in series with its input gates, 14 to
75 kohm on set and 41 to 50 kohm on bit, scaled to the gate width behind it.
The resistor filters the kick of the logic cell that drives the pin, and set
is slowed twice as much as bit, so that bitb falls before the pull-up gate
can glitch on the grounded side.

One side of the array is one cell of 32 columns of 16 units at a 3.5 um
pitch, placed twice. Bits 8 to 5 own whole columns in mirror pairs about the
centre, and bit 4 and the small bits fill the two centre columns, the second
being the first turned by 180 degrees, so the centroid of every bit is the
array's centre. A ring of 100 dummy units surrounds the array. Each ring
unit has its top plate tied to its own bottom plate, on bdum or on the bit of
its column, so the ring adds nothing to the top plate. Each column has one
met4 top-plate strap over its axis, and the straps join a met4 bus at the top
edge. The met3 bottom-plate routes run down their own columns, or in
channels beside the two centre columns, to met2 buses at the bottom edge, so
no strap crosses a bottom-plate route. The array's configuration,
signoff/cdac.toml, checks DRC and LVS and the row cdac_dnl, the DNL that the
extracted array's bit steps give with nominal devices. A planted layout
fault that wires the bit 0 unit to bit 3's channel fails its LVS.

.. image:: figures/cdac_layout.png
   :width: 640

The drivers are drawn too, one cell per bit, each from a flat netlist that
a script writes from the parametric driver, with every size a number. In each
cell the two input resistors run as serpentines at the bottom, the gate
logic sits in one row between the vdd and vss rails, and the pull-down, the
vrefmid switch and the pull-up in its n-well at vref are stacked above it, so
out leaves on met3 at the top edge, toward the array. The cell of 256 units
is shown below.

.. image:: figures/dac_driver_layout.png
   :width: 320

While tracking is high, the drivers of bits 4 and 2 let go of their plates,
which the sampler takes to the input, and those of bits 3 and 1 ground theirs
through an NMOS of their own. Those four drivers keep the logic of the
others whole and open the vrefmid path with a second lvt switch in series,
xpark, whose gate is tracking inverted in the cell, so tracking reaches no
gate of the logic that switches at each step. The plates of bits 4 and 2 hold none of the sampled charge,
so the held difference is the input times one less their share of the
capacitance on the top plate (tracked_share_pct, 3.835 % at tt), while the
DAC still spans all 511 units. Full scale on the top plates is therefore the
bits' span over one less that share, and it exceeds the top plates' parasitic
loss (attenuation_pct) by about 2 %. The grounded plates of bits 3 and 1 rise
by 0.6 V at the hold, half as many units as the tracked plates at twice their
0.3 V fall, so the top plates' common mode does not move.

The drivers invert, and the two sides are driven apart. A decision of 1 (topp
above topn) takes the P-side bottom plate to ground and the N-side one to
vref. bitp and bitn come from separate flip-flops on one edge, so the
top-plate common mode does not jump, and set low parks both plates of a bit at
vrefmid. The top-plate error after the largest step (dac_settling), the
driver device voltages (driver_voltage and driver_voltage_cold) and the
top-plate common mode after D9 (top_plate_cm) are given in section 9.

7 Logic
-------

The conversion control is SystemVerilog, synthesised by Yosys on
sky130_fd_sc_hd and placed and routed by the kit's stock OpenROAD flow. A
4-bit count steps on the falling clock edge and is held in a Gray code, so
that every step changes one register. Only the count and the kit and2 gates
that clock every other register see the free-running clock. Each gate passes
clk in the cycles that its
enable names, and every enable is decoded from the count, which changes only
while clk is low, so no gated clock can glitch. The bit registers are clocked
twice a conversion, in their own cycle and at the clear, the result once, and
the comparator clock is clk ANDed with hold. D9 to D1 are kept from bitp as
the clear takes it, and D0 is read from cmp on the rising edge of cycle 0,
where code is loaded, because the SR latch holds the last decision while
cmp_clk is low.

The flow's clock tree is built of clkbuf_1 and clkbuf_2 on the free clock
alone. The cells that drive sample, cmp_clk, set, bitp and bitn, and the cell
that cmp feeds, are chosen and sized by the flow, and the IP top simulates
exactly those cells (section 8).

The constraints give a clock of 45 to 55 % duty cycle. The spread of the
falling edge is added to the uncertainty of every half-cycle path, so the
low phase is timed at its shortest, 6.43 ns. Of this, 4.9 ns before cmp_clk
rises again is kept for the arrays to settle (dac_settling), which leaves the
logic 1.53 ns from the falling edge to its DAC controls. Each analog output
is timed against the measured charge per edge of its sar_core pin over vdd
(pin_loads, row pin_load_cover), and the transition and capacitance limits
are checked at the slow libraries.

The logic has three benches. logic_bench checks every control line each half
cycle and every code against a cycle-level reference and against the
real-number model, on the RTL and on the netlist, with random comparator
decisions, known inputs and resets in mid-conversion. logic_reset releases
reset at several phases of the clock in Icarus and counts unknown outputs.
logic_flow reads the routed block that ``make flow`` leaves in build/flow and
times it at the slow (ss_n40C_1v60, ss_100C_1v60) and fast (ff_n40C_1v95,
ff_100C_1v95) libraries, each in a session of its own, with a 5 % derate
early and late. It takes the logic's power at the typical library from the
switching activity of 40 conversions of the routed netlist with random
decisions, simulated in Icarus, and leaves out the charge into the analog
pins, which the converter's power counts. Its figures are rows of section 9.

8 Whole converter
-----------------

The IP top is one subcircuit, snecta, with the pins of section 2. It is
generated from the routed logic by analog/snecta_gen.py (``make ip``): the
cells that the flow placed on sample, cmp_clk, set, bitp and bitn, and the
cell that cmp feeds, run at transistor level from the kit's netlists with
the routed wire of each net, and the rest of the logic runs under d_cosim.
No bench adds a buffer between the logic and sar_core. The drawn comparator
takes its clock through a poly resistor and the drivers and sampler take
their control inputs through poly resistors, so the fast edges of the
flow's cells do not kick any device past 1.95 V.

The converter bench runs the IP top from empty bootstrap capacitors, holds
rst_n low for 100 ns and converts ten DC inputs. Eight lie within +-1.05 V
and sit on either side of the first two decisions' transitions. Their error
after offset and gain are removed (converter_dc_tt and converter_dc) and the
power over their conversions (power, section 13) are given in section 9. The
last two, +-1.1895 V, have the ideal codes 1019 and 4, and the row
converter_ends holds their distance from the line of the eight, which a range
short of full scale would clip. The pin_loads
bench drives each control input of sar_core from its own source and prints
the charge of each edge over vdd, which the flow's constraints take as the
pin's load.

9 Results
---------

.. include:: results.rst
   :end-before: .. model figures

10 Figures taken by the model
-----------------------------

The model takes its figures from block runs at the same corner. They are the
comparator's offset, its delay fitted to t = t0 + tau ln(Vx/dVin) from 1 to
200 mV, its .noise estimate, the step of each bit measured on the analog top
(so the top-plate attenuation is carried), a fixed-seed draw of the capacitor
mismatch, and the harmonics of the sampler from a 2.42 MHz run. The model's
SNDR, DNL and agreement with the transistor codes are rows of section 9. The
sndr row is taken from a 0 dBFS sine, +-1.2 V differential, near 2.4 MHz.
Beside it the bench prints the SNDR of a -0.5 dBFS sine (sndr_m05dbfs_db)
and, from a ramp past both ends, the model's end transitions (range_low_v
and range_high_v) and how far they lie outside those of an ideal +-1.2 V
quantiser (range_margin_mv).

The bit steps are measured with cmp_clk running and read in the comparator's
reset, as in a conversion, because a comparator held in reset loads the top
plates about 11 fF less, and steps measured that way were 0.2 to 0.25 %
larger than those within a conversion. The load on the top plates also falls
as the plates part, so the model takes each step as a fixed charge
q = x + a |x| x of the plates' difference x. The coefficient a
(top_load_per_v) comes from bit 7 stepped once from zero and once on plates
that bit 8 holds near -0.6 V. model_dc prints, beside its agreement, the
largest difference between the model's decision levels and the transistors'
over its inputs (level_error_lsb), taken from the top-plate difference
before each decision, so the margin of the agreement row shows. The part of
it at the first decision is the hold's gain (hold_gain_pct), which the model
carries in its sampler fit and model_dc leaves out. The model holds the input
times one less the tracked bits' share, which it takes from the measured
steps of bits 4 and 2 as the charge equation gives it (tracked_share_pct),
so its sampler fit carries only the sampler's own error.

.. include:: results.rst
   :start-after: .. model figures
   :end-before: .. open items

The model's output spectrum and its DNL below are each from the worst of the
bench's mismatch draws at the corner named in the record of the datasheet
figures.

.. image:: figures/model_spectrum.png
   :width: 640

.. image:: figures/model_dnl.png
   :width: 640

11 Records outside CI
---------------------

Three records hold runs that are too long for CI or lie outside its corners,
each made by a make target and committed with the date and commit of its
run. "Crossings outside CI" runs every block's shortest bench at the six
crossings that the corners leave out (ff at 1.9 V and -20 C, ff at 1.7 V and
105 C, ss with passives low, tt with passives high, sf and fs), with the
extracted comparator, made on commit 2c67902; every row is met there. The
second record of that name holds the comparator delay bench alone at the
same crossings, made on commit 9aa0297: every row is met, with a worst
decision time of 1.440 ns at ss with passives low and a worst device
voltage of 1.9469 V at ff, 1.9 V and -20 C. "Comparator offset Monte Carlo"
gives the offset sigma of the present extracted comparator from 30 samples
at ss and at ff, 3.28 mV and 3.62 mV.

12 Open rows and parts
----------------------

.. include:: results.rst
   :start-after: .. open items

13 Power
--------

The power row counts every pin of sar_core at 5 MS/s, 1.8 V and 27 C over
eight whole conversions of the converter bench. Each block of sar_core takes
vdd through its own strap, and each control pin takes its charge through a
0.1 ohm link from the logic cell that drives it, so both currents can be
read. A block's figure is its vdd strap's average power plus vdd times the
average current into each of its control pins while that current is
positive, which is the energy that the logic's supply gives to charge the
pin. The two reference pins count with the magnitude of their average power,
because vrefmid both sources and sinks charge. The power row is the sum of
the comparator (with cmp_clk), the sampler (with sample), the drivers (with
set, bitp and bitn) and the references.

The cells of the logic that drive the pins are the logic's own, and their
inner power is in the logic's figure (logic_power). That figure comes from
the switching activity of 40 conversions of the routed netlist at the
typical library, and leaves out the charge into the analog pins, which the
power row already counts.

14 Layout
---------

Every analog block is drawn with klayout.db and checked by DRC in KLayout and
Magic and by LVS in netgen, in the configurations signoff/comparator.toml,
signoff/sampler.toml and signoff/cdac.toml. The table below gives each
cell's size as ``make layout`` reports it, and its area and extracted wiring
capacitance (capacitance only) from signoff/cdac.toml in the ``.ci/run`` of
commit 3cbb00c, whose layouts are those of this tree. The wiring between the
blocks is not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 22 20 16 16

   * - Cell
     - Size
     - Area
     - Wiring
   * - comparator
     - 29.86 by 29.07 um
     - 868 um2
     - 153.7 fF
   * - sampler
     - 74.81 by 15.87 um
     - 1187 um2
     - 224.0 fF
   * - cdac, one side, placed twice
     - 128.00 by 80.55 um
     - 10310 um2
     - 550.7 fF
   * - dac_driver_256
     - 11.39 by 34.46 um
     - 392 um2
     - 89.3 fF
   * - dac_driver_128
     - 10.82 by 35.59 um
     - 385 um2
     - 62.9 fF
   * - dac_driver_64
     - 10.82 by 34.13 um
     - 369 um2
     - 51.1 fF
   * - dac_driver_32
     - 10.82 by 34.28 um
     - 371 um2
     - 46.3 fF
   * - dac_driver_track_16
     - 17.50 by 32.14 um
     - 562 um2
     - 66.9 fF
   * - dac_driver_ground_8
     - 17.50 by 30.56 um
     - 535 um2
     - 65.1 fF
   * - dac_driver_track_4
     - 17.50 by 27.94 um
     - 489 um2
     - 57.3 fF
   * - dac_driver_ground_2
     - 17.50 by 27.50 um
     - 481 um2
     - 59.1 fF
   * - dac_driver_1
     - 10.82 by 27.28 um
     - 295 um2
     - 35.2 fF

The array's own top-plate parasitic, read by cdac_steps from the extracted
cell alone, is 41.9 fF, 0.85 % of the array at tt and 1.04 % at ff. With the
sampler and the comparator on the top plates, the bit steps fall short of
the ideal array by 1.715 % at tt and 2.077 % at ff (attenuation_pct of
the model bench in the same run). The tracked plates of bits 4 and 2 take
3.835 % of the input off the held difference at tt (tracked_share_pct),
which more than makes up for that loss: the model's end transitions lie
23.81 mV or more outside those of an ideal +-1.2 V quantiser at ff and
ss_hot (range_margin_mv, ``.ci/run`` of commit 3cbb00c).
