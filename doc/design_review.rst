.. ============================================================================
.. design_review.rst : faults found in the plan and their cover
.. ============================================================================

Design review
=============

1 Review of the plan
--------------------

The plan was reviewed before any design work in three passes, each given only
the specification and the plan. Each pass worked concrete cases by hand with
the PDK's numbers, without circuit simulation. Every fault that could be shown
with a failing case was fixed in the plan, and no requirement was eased.

The faults are listed below with their fix and the test or run that covers
each. Status gives the state of the cover in this tree, from the ``.ci/run``
of commit 511ef97 and the runs of ``signoff sim signoff/snecta.toml BENCH
--corner CORNER``, all made on 2026-12-25; R8's and P5's are from the
``.ci/run`` of commit 3cbb00c on 2026-12-27.

.. list-table::
   :header-rows: 1
   :widths: 4 34 6 26 18 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - One bit bus fed the inverting drivers of both sides, so for +0.3 V
       every decision after D9 was 1 and the top-plate common mode fell to
       0.3 V, where the NMOS pair is off.
     - high
     - sar_logic drives bitp and bitn from separate registers on one edge,
       and bitn is the complement of bitp while set is high.
     - converter at every corner, inputs of both signs, row top_plate_cm
       (10 mV after D9)
     - met at all four corners, worst 5.85 mV at ff
   * - R2
     - A tracking time constant of 6 ns was set by settling alone. The
       input-dependent on-resistance of a small switch gives 57 to 68 dB
       SFDR at ss.
     - high
     - Tracking tau, source included, at most 1.5 ns at ss_hot.
     - sampler_sfdr and sampler_tracking at every corner (row tracking_tau,
       1.5 ns)
     - met at all four corners, worst 85.2 dB and 1.35 ns at ss_hot
   * - R3
     - The slow corner was cold only. Hot, the switch resistance rises 30 %
       at the top of the swing against 7 % at the bottom, taking SFDR from
       about 70 dB to 65 dB.
     - high
     - Fourth corner ss_hot. The other crossings run outside CI as a
       recorded make target.
     - every row at ss_hot; make crossings
     - ss_hot runs in every bench; every row met at the six crossings of
       doc/crossings.md
   * - R4
     - Only the switching driver was counted in DAC settling. The 256 parked
       units hold the top plate through their vrefmid switches, giving tau
       near 2.2 ns and a 5 to 20 LSB residue at 5.5 ns, so D8 is wrong near
       ±0.6 V.
     - high
     - Tau at most 0.7 ns for driver, parked vrefmid switches and reference
       pins in series. Each vrefmid switch is matched to its driver at ss.
     - dac_settling at every corner (row dac_settling, 0.59 mV); converter
       inputs either side of ±0.6 V
     - met at every corner, worst 0.11 mV at ss_hot; D8 codes correct at every corner
   * - R5
     - The model carried no top-plate attenuation, so a +1.08 V input read
       461 in the model against 466 on transistors.
     - high
     - The model takes each bit's step measured on sar_core at the corner.
     - model_dc at every corner and a model test with 1 % attenuation
     - covered; agreement within 1 LSB at every corner (row model_agreement),
       and test_model moves the +1.08 V code by 4 to 5 LSB at 1 %
   * - R6
     - The 1.95 V rule failed on every bootstrapped gate against its bulk,
       and the usual turn-off stack holds 2.0 to 2.1 V across its upper
       device at ff, -20 C, 1.9 V. Nothing measured it.
     - medium
     - The rule covers \|Vgs\|, \|Vgd\| and \|Vds\| at every corner and
       crossing. Gate to bulk of a conducting bootstrapped switch is exempt.
     - sampler_sfdr device_v (row device_voltage, 1.95 V) at every corner and
       at the ff, -20 C, 1.9 V crossing; test_devices
     - met at all four corners and at ff, -20 C (row device_voltage_cold),
       worst 1.933 V at ff
   * - R7
     - With no reset state, sample stayed high in reset, the bootstrap
       capacitors never charged and the first code was stale yet valid.
     - medium
     - In reset sample, cmp_clk, set, bitp, bitn and valid are low, and the
       conversion starts at cycle 0 on release.
     - converter deck starts with empty bootstrap capacitors, holds rst_n
       low 100 ns and counts the first conversion; logic reset test
     - covered; converter at every corner, and logic_reset and logic_bench
       on the RTL and the synthesised netlist (0 unknown outputs, 0 failures)
   * - R8
     - Unswitched top-plate capacitance cut full scale below ±1.2 V; 0 dBFS
       sines clipped.
     - high
     - Bits 4 and 2 track the input, bits 3 and 1 ground, while sampling.
     - model sndr at 0 dBFS; converter_ends
     - met at all four corners, worst 60.20 dB and 0.704 LSB at ff
   * - R9
     - The delay bench loaded q with one flip-flop and held the input sign,
       so the slow case after an opposite decision never ran and the cmp
       net's 20 to 60 fF was missing.
     - medium
     - q and qb carry 50 fF each until the routed logic gives the real load,
       and the input sign alternates every cycle.
     - comparator_delay at every corner; cmp_load_ff from logic_flow
     - load checked: the routed cmp net inside the logic is 3.15 fF, so
       50 fF leaves 47 fF for the wire from the comparator; decision_time
       met on the extracted comparator with 50 fF on q and qb, 1.440 ns at
       ss (design notes 8.6)
   * - R10
     - A 68 dB spur is 0.24 mV on nodes near 1.5 V, below what the default
       reltol resolves, and a tighter tolerance in every model run pushed CI
       past an hour.
     - medium
     - The sampler deck sets its own reltol, checked once against a run ten
       times tighter. The model takes distortion from a 32-point run.
     - make reltol, recorded in doc/design_notes.rst; the model bench's
       32-point sampler run; model_dc with DC block figures alone
     - covered; 89.87 against 89.91 dB at tt, and the model reproduces the
       sampler's SFDR from the 32-point run (90.07 dB both at tt)

2 Second review of the plan
---------------------------

A second reading of the plan and the specification, again without
simulation, gave four more cases. Each was checked with the shortest run that
shows it, where the part exists: comparator_delay at the four corners for S1
and S2, and the converter at the four corners for S3.

.. list-table::
   :header-rows: 1
   :widths: 4 34 6 26 18 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - A NAND SR latch holds only with both inputs high. With the latch
       outputs shorted near mid-supply in reset, q and qb can both rise, or
       the NANDs draw static current, and routed logic that samples cmp late
       takes a lost decision.
     - high
     - The SR latch is driven through two NAND gates that clkd holds high in reset, so it never sees the mid-rail level. Their lvt pull-ups raise the gate thresholds above the reset level.
     - comparator_delay hold_errors (row sr_latch_hold) at every corner
     - already handled by the design; row holds at all four corners (0 errors)
   * - S2
     - In reset the latch PMOS pair is diode-connected from vdd and pulls
       the shorted outputs to vdd - \|Vtp\|, by an amount that depends on
       the reset length (7 ns between bits, 64 ns before D9).
     - high
     - A PMOS header, off in reset, cuts the latch PMOS from vdd, and a keeper of NMOS devices holds the shorted outputs near mid-supply through the long reset.
     - comparator_delay reset_level_mv after 7 ns and 64 ns resets (row
       latch_reset_level, 150 mV) at every corner
     - already handled by the design; row holds at all four corners, worst 125 mV at ff
   * - S3
     - DC inputs 2 LSB either side of 0.6 V both lie above the D8 transition
       at 594 mV, so a slow 256-unit step still reads within 3 LSB.
     - medium
     - The pairs sit 5 LSB either side of the transitions, the D8 one placed
       from the attenuation of the arrays, so a wrong D8 or D9 costs more than
       3 LSB.
     - converter inputs; test_dcfit
     - already handled by the bench; D8 edge at 593.7 mV as measured
   * - S4
     - A held-against-input transfer curve averages the slope-dependent
       sampling error of rising and falling edges to nearly zero, so the
       model loses the sampler's main distortion and can pass at 56.1 dB
       where the circuit gives 55.9 dB.
     - medium
     - The model must take the amplitude and phase of each harmonic from the
       2.42 MHz sampler run, or an error fitted against both input and slope,
       and must reproduce the sampler's SFDR.
     - model bench at every corner, and test_model_fit
     - covered; the model fits an error against input and slope from the
       32-point sampler run, reproduces its SFDR (90.07 dB both at tt), and a
       test keeps a slope-proportional error from averaging away

3 Review of the first cut
-------------------------

The first cut was read as a design review, and its blocks were run at ff and
at the crossings that the corners do not cover. Each case below was shown by
simulation and is mended in this tree. Status gives the worst figure over
tt, ss, ss_hot, ff and the ff, 1.9 V, -20 C crossing, from the ``.ci/run``
of a clean clone of commit 511ef97 made on 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 4 34 6 26 18 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - V1
     - Comparator at ff, clocked through a kit buffer: the clocked device at
       the bottom of the set and reset stacks let their inner node fall
       0.26 V below vss (2.18 V on xrstn3), and the latch tail and outputs
       were kicked past the rails (2.0 V on xmid1 and the latch devices).
       The device scan read only the sampler and found no MOSFET in a
       netlist commented with ``$``.
     - high
     - Clocked devices at the drain side of the set, reset and SR latch
       stacks, slow reset-start edges, a load on the clk pin, a 1.5 um latch
       tail. The scan reads ``$`` comments and fails on a line it cannot
       parse.
     - comparator_delay device_v at every corner (row
       comparator_device_voltage, 1.95 V) and at ff, -20 C (row
       comparator_device_voltage_cold); test_devices, test_comparator_post
     - met on the extracted comparator, worst 1.947 V at ff, -20 C
   * - V2
     - DAC drivers at ff: bit 7 switching after bit 8 on one side dragged
       the grounded bp8 to -77 mV (1.976 V on bit 8's output devices), and
       the kit buffer's kick put 1.979 V on the bit inverters.
     - medium
     - A wider pull-down with a slow gate, MIM loads on the driver inputs
       and inner nodes, a slow setb rise (design notes 1.4 to 1.7).
     - dac_drivers, one forced conversion with every driver scanned (rows
       driver_voltage and driver_voltage_cold, 1.95 V); test_drivers_post
     - met, worst 1.934 V at ff, -20 C
   * - V3
     - Sampler at ff, 1.9 V, -20 C: 1.954 V on xchp and xchn as the boost
       PMOS gates were lifted while the bottom plates floated.
     - medium
     - The boost PMOS gates are lifted on holdb, after the bottom plates are
       grounded (design notes 2.3).
     - sampler_sfdr device_v at ff, -20 C (row device_voltage_cold)
     - met, 1.932 V
   * - V4
     - comparator_delay timed the first of q and qb, but the logic reads q,
       which falls one NAND later on a 0 decision.
     - medium
     - q is timed for both polarities.
     - comparator_delay at every corner (row decision_time)
     - met on the extracted comparator at every corner, worst 1.440 ns at
       ss (1.288 ns at ss_hot)
   * - V5
     - comparator_noise started its integration window at the clk pin, 87 ps
       before clkd at ff, so the estimate read low.
     - low
     - The window starts at clkd; the input pair went from 10 to 14 um to
       keep the estimate under 0.5 mV.
     - comparator_noise at every corner (stretch row noise)
     - met on the extracted comparator, worst 0.38 mV at ff
   * - V6
     - No bench printed the sampler's tracking time constant.
     - low
     - sampler_tracking fits the step response at the top of the swing.
       The vrefmid switches are three times wider and the switch is 14 um.
     - sampler_tracking at every corner (row tracking_tau, 1.5 ns);
       test_tracking
     - met, worst 1.35 ns at ss_hot

4 Review of the built specification and of the second plan
----------------------------------------------------------

The tree that met every row was read as a design review (W1 to W5), and the
plan that followed it, section 8 of the architecture, was reviewed before
any work (P1 to P5). Status gives the figure from the ``.ci/run`` of a clean
clone of commit aba24a6 made on 2026-12-26, and the other runs that it
names. The statuses of sections 1 to 3 stand as they were on commit
511ef97. Since then the comparator's device-voltage rows of case V1 are
open again, because its bench now carries the IP's loads (W5).

.. list-table::
   :header-rows: 1
   :widths: 4 34 6 26 18 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - W1
     - The power row counted vdd, vref and vrefmid of sar_core only, and
       the kit buffers in front of every control input ran from their own
       supply, so the charge into the 35 fF pin loads and the 60 fF clk
       load, about 26 uW, was counted by no figure.
     - high
     - One IP top in which the routed logic's own cells drive sar_core. The
       converter bench reads each block's vdd strap and the charge through
       a link on every control pin. The pin loads were replaced by series
       poly resistors, and the comparator's clk capacitor by a resistor
       ahead of its clock buffer.
     - converter at every corner (row power, with every pin); pin_loads
       (row pin_load_cover); test_pin_post, test_snecta_gen
     - met, power 89.63 uW at tt with 9.76 uW of pin charge (was about 110 uW counted in full); pin loads within 0.907 of their constraints
   * - W2
     - The flow timed set, bitp and bitn against 20 fF and cmp_clk against
       10 fF, a fifth of their load.
     - high
     - The constraints take each port's load from the charge per edge that
       pin_loads measures, about 10 % over its worst corner, and the slow
       libraries check output transition and capacitance.
     - pin_loads at every corner (row pin_load_cover); logic_flow (rows
       logic_slew_violations and logic_cap_violations)
     - met; 0 transition and 0 capacitance violations at both slow libraries, setup slack 0.373 ns
   * - W3
     - Twelve clkbuf_16 in the clock tree and every register clocked every
       cycle: 463 uW of logic power from a default activity.
     - medium
     - Clock tree of clkbuf_1 and clkbuf_2 on the free clock alone, bit
       registers clocked through and2 gates only in their own cycle and at
       the clear, a Gray count, and power from the activity of 40
       conversions of the routed netlist.
     - logic_flow power at the typical library (stretch row logic_power)
     - logic_power 97.44 uW, of which 30.2 uW clock and 42.1 uW registers; the 40 uW goal is missed (signoff/pending, goal_logic_power)
   * - W4
     - The 1.64 ns from the fall of cmp_clk to the DAC controls held only at
       a 50 % duty cycle.
     - medium
     - The constraints give a 45 to 55 % duty cycle, and its spread is added
       to the uncertainty of every half-cycle path. The low phase is split
       at its shortest, 1.53 ns for the logic and 4.9 ns for settling.
     - logic_flow (rows logic_setup_slack, logic_hold_slack); dac_settling
       read at 4.9 ns at every corner
     - met; setup slack 0.373 ns and hold slack 0.225 ns, dac_settling 0.113 mV at 4.9 ns (ss_hot)
   * - W5
     - The delay bench loaded q and qb with 50 fF each, though qb has no load
       in the IP, and the inputs' wiring differs by 12.8 %.
     - low
     - The delay, offset and memory benches load q with one cell input and
       3.2 fF and leave qb unloaded. The input-track imbalance is stated
       with its effect on offset (0.04 to 0.08 mV).
     - comparator_delay at every corner (rows comparator_device_voltage and
       comparator_device_voltage_cold); comparator_memory
     - open: device voltage 1.9601 V at ff and 1.9762 V at ff, -20 C with the IP's loads (signoff/pending); the imbalance is stated in the datasheet
   * - P1
     - A 45 to 55 % duty cycle with the low phase still split 1.64 / 5.5 ns
       leaves the logic 0.45 ns short at the slow library.
     - high
     - As W4.
     - logic_flow; dac_settling at every corner
     - covered by the runs of W4
   * - P2
     - Eleven kit latch clock gates and a 4-bit count cost about 43 uW
       before wiring.
     - medium
     - Enables decoded from the count, which changes only while clk is low,
       applied with and2 gates. No latch gate was needed.
     - logic_flow power (stretch row logic_power); logic_bench and
       logic_reset on the RTL and the netlist
     - logic_bench and logic_reset pass on both; power as W3
   * - P3
     - The 60 uW analog goal named no block that gives up the difference.
     - medium
     - A budget per block, printed by the converter bench, each removed load
       rerun at ff, 1.9 V and -20 C.
     - converter at tt (power_comparator_uw, power_sampler_uw,
       power_drivers_uw, power_references_uw)
     - printed: comparator 48.01, sampler 8.81, drivers 17.89, references 14.93 uW at tt; the comparator and drivers miss their budgets (signoff/pending)
   * - P4
     - A raw start a setup time before an edge can split the count's step
       from 13 to 0.
     - medium
     - start and pd are each registered once, and only that register feeds
       the rest.
     - logic_bench sweeping start and pd across the cycle
     - open: the modes are not built (signoff/pending, review_P4)
   * - P5
     - CI with both arrays and the sampler drawn would take about
       50 minutes.
     - low
     - One array cell for both sides, extracted once, and its run timed
       before the CI budget is settled.
     - the CI time recorded in the README
     - open: the ``.ci/run`` of commit 3cbb00c took 85 min 49 s on 8 cores,
       alone, with every block drawn. The array extracts in about 2 s and its
       fault takes 4 s; the cost is the decks that hold sar_core with the
       drawn and tracking drivers (signoff/pending, ci_time).

The lesser remarks of that review that bear on the drawn array are covered
as follows. The ring dummies keep their top plates off the array's: each
ring unit's top plate is tied to its own bottom plate (layout/cdac.py), the
LVS of cdac.toml drops them as shorted dummies, and cdac_steps reads the
array's own top-plate parasitic as 41.9 fF, 0.85 % of the array at tt. The
met4 straps run over the unit columns, parallel to the met3 bottom-plate
routes, and cross none of them, and cdac_dnl reads at most 0.198 LSB at ff
(``.ci/run`` of commit 3cbb00c). The remarks on power-down (the boost
capacitors' charge and the comparator keeper's 0.7 uA) wait for the modes
(signoff/pending, modes).
