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
--corner CORNER``, all made on 2026-12-25.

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
     - Full scale is about ±1.188 V, so a ±1.2 V sine or DC input clips by
       about 5 LSB and the -0.5 dBFS row cannot see it.
     - medium
     - Usable range ±1.17 V stated. The model prints SNDR at 0 dBFS without
       claiming it. DC inputs lie within ±1.1 V.
     - model sndr_0dbfs_db; converter inputs
     - covered; range in the datasheet, DC inputs within ±1.05 V, and
       sndr_0dbfs_db printed by the model bench at every corner (46.7 dB at
       tt, clipped by the 1.45 % attenuation measured on the analog top)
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
