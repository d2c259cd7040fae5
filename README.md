# Snecta

Snecta is a 10-bit, 5 MS/s differential SAR ADC hard IP on SKY130 at 1.8 V.
It digitises the voltage and thermal telemetry of a processor's power manager.
Bootstrapped NMOS switches sample the input on the top plates of two binary
arrays of 512 MIM units a side. Each of the nine decisions after the first
moves one capacitor's bottom plates from the 0.6 V mid-reference to 1.2 V on
one side and to ground on the other, so the top plates converge on the 0.9 V
common mode. A double-tail dynamic comparator with shared-charge reset and a
NAND SR latch takes every decision. Synchronous logic on the 70 MHz clock runs
the 14-cycle conversion.

This tree holds every block on transistors with device voltages held at
every corner, the conversion logic synthesised on sky130_fd_sc_hd and routed
by the OpenROAD flow, the IP top that joins them, the real-number model with
its benches, the benches and their measurement code, and every analog block
drawn: the comparator with its SR latch, the sampler, one side of the array
and the driver in nine sizes. The IP top, snecta, is generated from the
routed logic: the cells that the flow placed on sar_core's control inputs
run at transistor level with their routed wire, and the rest of the logic
runs under d_cosim. Every bench simulates the drawn blocks' extracted
layouts. The wiring between the blocks is not drawn yet. The datasheet,
doc/datasheet.rst, gives the pins, the timing, each block and every result
with the run that made it.

## 1 Block diagram

```
             vref  vrefmid
               |      |
 vinp --+--------+  topp  +--------+   +------------+
        | sampler|------->| cdac P |<--| dac_driver |x9 <-- set, bitp
 vinn --+ boot-  |  topn  +--------+   +------------+
        | strap  |------->| cdac N |<--| dac_driver |x9 <-- set, bitn
        +--------+   |    +--------+   +------------+        ^
            ^        v                                       |
            |   comparator --------- cmp ---------> sar_logic
            |   (double tail,                      (clk 70 MHz, rst_n)
            |    SR latch) <-------- cmp_clk ------    |
            +------------------------ sample ----------+--> code[9:0], valid
```

## 2 Pins

The IP's pins are listed below.

| Pin | Direction | Level | Function |
|---|---|---|---|
| vinp, vinn | in | 0.3 to 1.5 V | differential input about 0.9 V |
| vref | in | 1.2 V | DAC reference |
| vrefmid | in | 0.6 V | DAC mid-reference |
| vdd, vss | supply | 1.7 to 1.9 V | analog and logic supply |
| clk | in | 70 MHz | conversion clock, 14 cycles a conversion |
| rst_n | in | | reset, asserted low |
| code[9:0] | out | | result, offset binary, 0 at negative full scale |
| valid | out | | high for one cycle when code is new |

Full scale is +-1.2 V differential, and the converter's end transitions lie at
-1.22147 and +1.22178 V at ff (range_low_v and range_high_v of the model
bench, .ci/run of commit 3cbb00c), so a full-scale sine converts without
clipping with a 3-sigma comparator offset. The results hold with a source of
100 ohm on each of vinp and vinn and of 10 ohm on each of vref and vrefmid,
the impedances of the converter bench; each input charges the sampled
capacitance of its array, 4.93 pF at tt (array_pf of the model bench, .ci/run
of commit 3cbb00c), within the 50 ns of tracking. No block needs a
stability or start-up row: there is no feedback amplifier, bias generator or
other self-biased circuit, the references come from outside, and every analog
block is clocked.

## 3 Results

The table gives each row of the specification with its worst figure over tt,
ss, ss_hot and ff, from the `.ci/run` of a clean clone of commit 3cbb00c
(2026-12-27) run with an empty HOME (`signoff run` on signoff/snecta.toml,
sampler.toml, cdac.toml and comparator.toml). The datasheet,
doc/datasheet.rst, gives the same rows with their source. Every bench
simulates the drawn comparator, sampler, arrays and drivers from their
extracted layouts (capacitance only), and the converter runs the IP top with
the routed logic's own cells on sar_core's pins.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| decision_time | at most 1.5 ns | 1.401 ns (1.403 ns in comparator.toml) | ss | comparator extracted |
| offset_sigma | at most 6 mV | 3.80 mV | tt, 30 samples | comparator extracted |
| noise (stretch, .noise estimate) | at most 0.5 mV rms | 0.382 mV rms | ff | comparator extracted |
| sampler_sfdr | at least 68 dB | 87.50 dB (87.49 dB in sampler.toml) | ss_hot | every block extracted |
| cdac_dnl (cdac.toml) | at most 0.5 LSB | 0.198 LSB | ff | array extracted |
| converter_dc_tt, converter_dc | at most 3 LSB | 0.478 LSB at tt, 0.493 LSB | ss_hot | IP top, every block extracted |
| converter_ends (own) | at most 3 LSB | 0.704 LSB; codes 1008 and 14 for +-1.1895 V at tt | ff | IP top, every block extracted |
| power | at most 120 uW | 111.95 uW, every pin counted | tt | IP top, every block extracted |
| sndr | at least 56 dB | 60.20 dB at 0 dBFS (59.71 dB at -0.5 dBFS) | ff | model of the extracted blocks |
| model_agreement | at most 1 LSB | 1 LSB | every corner | model against the IP top |
| dnl (stretch) | at most 0.5 LSB | 0.343 LSB | ss | model of the extracted blocks |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | | RTL and synthesised netlist |
| logic_setup_slack, logic_hold_slack | at least 0 ns | 0.298 ns setup, 0.224 ns hold | slow and fast libraries, 5 % derate, 45 to 55 % duty | routed logic |
| logic_route_violations | 0 | 0 | | routed logic |
| logic_power (stretch) | | 100.0 uW | tt library, activity of 40 conversions | routed logic |

sndr reads 60.63 dB at tt, 60.52 dB at ss and 60.32 dB at ss_hot, and the
model's end transitions lie 23.81 mV (ff) to 31.50 mV (ss_hot) outside
those of an ideal +-1.2 V quantiser (range_margin_mv).

The comparator's device voltage reads 1.9601 V at ff and 1.9762 V at ff,
1.9 V and -20 C with a buf_6 on its clock, against 1.95 V, after three
recorded attempts (doc/design_notes.rst, section 10); both rows stand in
signoff/pending. The drivers' device voltage reads 1.9495 V at ff and
1.9483 V at ff, 1.9 V and -20 C, over a forced conversion and the restart
of tracking after it, a margin of 0.5 to 1.7 mV. The sampler's reads
1.9337 V at ff and 1.9398 V at ff, 1.9 V and -20 C, and its tracking
inverter, kicked by the drivers' edges, 1.9398 V and 1.9356 V. The
sampler's tracking time constant reads 1.4655 ns at ss_hot against 1.5 ns,
and each control pin's measured load is at most 0.907 of the load that the
flow times it against (pin_load_cover).

The top plates' unswitched capacitance shortens each bit's step by
1.715 % at tt and 2.077 % at ff (attenuation_pct of the model bench),
and the plates of bits 4 and 2, which track the input while it is sampled,
take 3.835 % of it off the held difference at tt (tracked_share_pct), so
the model's end transitions lie 23.81 mV or more outside those of an ideal
+-1.2 V quantiser, against about 11 mV for a 3-sigma comparator offset.
model_dc prints the difference between the model's decision levels and the
transistors' (level_error_lsb): 0.52 LSB at ff and up to 6.1 LSB at ss,
where the tracked plates are still parking when D9 is taken, an error that
follows the input (doc/design_notes.rst 13.7); the codes agree within 1 LSB
at every corner. The model's DNL reads 0.343 LSB at ss, where the fitted
step of bit 1 is 4.516 mV against 4.610 mV at tt (model_steps).

### 3.1 Power

Power counts vdd, vref, vrefmid and the charge drawn into every control
input of sar_core at 1.8 V, 27 C and 5 MS/s, over eight conversions of the
converter bench (datasheet section 13). The table gives each block against
its goal, from the converter at tt and logic_flow in the `.ci/run` of commit
3cbb00c.

| Part | Measured | Goal |
|---|---|---|
| comparator with its clk pin | 48.7 uW, 0.975 pJ a decision (3.2 uW into clk) | at most 25 uW, 0.5 pJ |
| sampler with its sample pin | 14.0 uW (1.0 uW into sample) | at most 10 uW |
| DAC charge from vref and vrefmid | 16.4 uW | at most 15 uW |
| drivers with set, bitp and bitn | 32.9 uW (10.5 uW into the pins) | at most 10 uW |
| analog in all | 112.0 uW | at most 60 uW |
| logic, from 40 conversions' activity | 100.0 uW (clock 31.4, registers 42.3, port cells 20.5, other 17.3, less 11.5 of pin charge counted above) | at most 40 uW |

No block meets its goal now that every block is drawn, and each miss stands
in signoff/pending. The drivers' own wiring and the larger cells that the
flow now places on their pins took them from 17.9 to 27.3 uW, and the
sampler's wiring took it from 8.8 to 11.5 uW (the schematic figures of the
`.ci/run` of commit aba24a6). The tracking drivers, with their loads on held
and pgate, and the sampler's tracking switches and logic took them on to
32.9 and 14.0 uW.

### 3.2 Run times

The `.ci/run` of commit 3cbb00c took 85 min 49 s on 8 cores, alone, against
the 30 minute aim (signoff/pending, ci_time), and that of 509e46b 79 min 50 s
with `make figures` running beside it for its first 38 minutes. The table
below is of the `.ci/run` of commit f5da7b3, which ran alone: its benches
are those of 509e46b but for the model bench's handling of a ramp short of
the end codes. It took 70 min 16 s, 51 minutes for snecta.toml's benches
and 16 for its three planted faults, and then failed on the boost-capacitor
fault (doc/design_notes.rst 11.6). Each bench's longest run and the sum of
its runs are given from the run folders' times, with the four
configurations sharing the cores.

Every deck that holds sar_core solves with KLU, and sampler_sfdr and
converter take larger steps where nothing moves (doc/design_notes.rst
11.5). Every run keeps signoff's 30 minute time-out but sampler_sfdr,
converter, model and model_dc, which have 90 minutes, dac_drivers 60 and
cdac_steps 15: at least three times each one's run on an idle machine,
where sampler_sfdr took 13.5 minutes, converter 9.7, dac_drivers 6.5 and
cdac_steps about 40 s; model and model_dc took 18 and 25 minutes with Sparse
beside three other benches.

| Bench | Configuration | Runs | Longest run | Sum of runs |
|---|---|---|---|---|
| sampler_sfdr | snecta, sampler | 5, 4 | 23.0 min | 99.1 min, 87.1 min |
| converter | snecta | 4 | 18.5 min | 71.1 min |
| model_dc | snecta | 4 | 15.8 min | 59.9 min |
| model | snecta | 4 | 15.1 min | 58.8 min |
| dac_drivers | snecta | 5 | 12.3 min | 55.1 min |
| comparator_delay | snecta, comparator | 6, 4 | 3.6 min | 18.6 min, 12.6 min |
| comparator_offset | snecta | 30 | 1.3 min | 29.7 min |
| pin_loads | snecta | 4 | 3.8 min | 14.6 min |
| cdac_steps | cdac | 4 | 3.4 min | 11.9 min |
| sampler_tracking | snecta | 4 | 2.7 min | 9.6 min |
| dac_settling | snecta | 4 | 1.5 min | 5.5 min |
| comparator_noise | snecta | 4 | 6 s | 22 s |
| logic_bench | snecta | 1 | 10 s | 10 s |
| logic_flow | snecta | 1 | 9 s | 9 s |
| logic_reset | snecta | 1 | 3 s | 3 s |

The array extracts in about 2 s. The cost is in every deck that holds
sar_core, and in sampler.toml running the sampler's deck again
(doc/design_notes.rst 11.4 and 11.5).

### 3.3 Runs outside CI

The runs outside CI were made on earlier designs and have not been repeated
on this one: doc/crossings.md (every block at the six crossings, commit
2c67902), doc/crossings_comparator.md (the comparator delay bench at the
same crossings, commit 9aa0297) and doc/mismatch.md (offset sigma of the
extracted comparator at ss and ff). Each names its commit. The comparator's
clock input, the SR latch, the drivers' and the sampler's inputs and the
logic have changed since, and the sampler, the arrays and the drivers have
been drawn.

## 4 Set-up

The project needs `signoff`, the sign-off command installed on this machine,
with ngspice 45 built with d_cosim, Icarus Verilog 13, Yosys with read_slang,
OpenROAD with the OpenROAD flow scripts under FLOW_HOME, Magic, Netgen and
KLayout with its Python module, the sky130A kit under PDK_ROOT and Python 3
with numpy, scipy, matplotlib and pytest. Only a last line of SIGNOFF PASS from `signoff
run` is signed off. SIGNOFF OPEN means that every failing item is on
signoff/pending.

Two commands set the tree up and show that it works:

```
make converter CORNER=tt    # runs the whole converter at tt and prints its codes
make test                   # builds the logic, routes it, makes the IP top, the array netlist and the layout, runs pytest
```

`make flow` routes the logic with the kit's stock OpenROAD flow in
build/flow, and `make ip` writes the IP top, build/ip/snecta.spice, from its
results. Both are part of `make all`, which every bench needs.

The runs outside CI are make targets whose records are committed in doc/.

| Target | Runs | Record |
|---|---|---|
| `make crossings` | every block bench at the six crossings outside the corners | doc/crossings.md |
| `make crossings_comparator` | comparator_delay at the same crossings | doc/crossings_comparator.md |
| `make mismatch` | comparator offset, 30 samples at ss and ff | doc/mismatch.md |
| `make reltol` | sampler_sfdr at tt, reltol 1e-5 against 1e-6 | doc/design_notes.rst, 6.1 |
| `make converter_reltol` | converter at tt, default reltol against 1e-5 | doc/design_notes.rst, 6.3 |
| `make results RUN=FOLDER COMMIT=SHA` | the results table from a whole signoff run | doc/results.rst |
| `make figures RUN=FOLDER` | the datasheet plots, each bench at its row's worst corner in that run | doc/figures/, figures.md |

`make signoff` runs every check, and `.ci/run` does what CI does from a clean
clone: it installs what it uses, builds, runs the tests, runs `signoff run` on
each configuration in signoff/, the drawn blocks' beside snecta.toml, and prints
signoff/pending.

## 5 Source tree

The folders are listed below.

| Folder | Contents |
|---|---|
| analog/ | one subcircuit a file: comparator, sampler, cdac and its generator, dac_driver and the generator of its nine flat sizes, sar_core; the generator of the IP top |
| layout/ | klayout.db scripts of the comparator, sampler, array and drivers, and the script of their pictures |
| rtl/ | sar_logic.sv and the Yosys script |
| model/ | snecta_model.sv, the real-number model, and its Icarus testbench |
| flow/ | OpenROAD flow settings and constraints of sar_logic |
| bench/ | ngspice decks, the model and logic benches, and the scripts of the runs outside CI |
| measure/ | Python measurement code used by the benches' post scripts |
| tests/ | pytest of the measurement code, planted faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, its results table and the table's generator, design review table, design notes, records of the runs outside CI, figures and their generator |
