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

The usable input range is +-1.16 V differential. Full scale on the top plates
is about +-1.179 V at tt and +-1.175 V at ff because of their parasitic
capacitance, and a 3-sigma comparator offset takes 11 mV more, so a 0 dBFS
sine clips. No block needs a
stability or start-up row: there is no feedback amplifier, bias generator or
other self-biased circuit, the references come from outside, and every analog
block is clocked.

## 3 Results

The table gives each row of the specification with its worst figure over tt,
ss, ss_hot and ff. Every figure is from the `.ci/run` of a clean clone of
commit 628d05b on 2026-12-26, run with an empty HOME (`signoff run` on
signoff/snecta.toml, sampler.toml, cdac.toml and comparator.toml). The
datasheet, doc/datasheet.rst, gives every row with its source. Every bench
simulates the drawn comparator, sampler, arrays and drivers from their
extracted layouts (capacitance only), and the converter runs the IP top with
the routed logic's own cells on sar_core's pins.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| decision_time | at most 1.5 ns | 1.401 ns (1.403 ns in comparator.toml) | ss | comparator extracted |
| offset_sigma | at most 6 mV | 3.80 mV | tt, 30 samples | comparator extracted |
| noise (stretch, .noise estimate) | at most 0.5 mV rms | 0.382 mV rms | ff | comparator extracted |
| sampler_sfdr | at least 68 dB | 87.61 dB (87.60 dB in sampler.toml) | ss_hot | every block extracted |
| cdac_dnl (cdac.toml) | at most 0.5 LSB | 0.172 LSB | ff | every block extracted |
| converter_dc_tt, converter_dc | at most 3 LSB | 0.533 LSB at tt, 0.550 LSB at ss_hot | tt, ss_hot | IP top, every block extracted |
| power | at most 120 uW | 103.05 uW, every pin counted | tt | IP top, every block extracted |
| sndr | at least 56 dB | 60.10 dB | ff | model of the extracted blocks |
| model_agreement | at most 1 LSB | 1 LSB | every corner | model against the IP top |
| dnl (stretch) | at most 0.5 LSB | 0.288 LSB | ss | model of the extracted blocks |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | | RTL and synthesised netlist |
| logic_setup_slack, logic_hold_slack | at least 0 ns | 0.341 ns setup, 0.231 ns hold | slow and fast libraries, 5 % derate, 45 to 55 % duty | routed logic |
| logic_route_violations | 0 | 0 | | routed logic |
| logic_power (stretch) | | 98.6 uW | tt library, activity of 40 conversions | routed logic |

Every own row is met but two. The comparator's device voltage reads
1.9601 V at ff and 1.9762 V at ff, 1.9 V and -20 C with a buf_6 on its
clock, against 1.95 V, after three recorded attempts (doc/design_notes.rst,
section 10). Both rows stand in signoff/pending, so snecta.toml ends SIGNOFF
OPEN, and sampler.toml, cdac.toml and comparator.toml end SIGNOFF PASS. The
other device voltages hold: 1.9391 V for the sampler and 1.9475 V for the
drivers at ff and -20 C. The sampler's tracking time constant reads 1.49 ns
at ss_hot against 1.5 ns, and each control pin's measured load is at most
0.907 of the load that the flow times it against (pin_load_cover).

The drawn blocks cost the top plates more than the estimated wiring did:
the bit steps fall short of the ideal array by 1.72 % at tt and 2.08 % at ff
(attenuation_pct of the model bench), against 1.43 % and 1.74 % before, so
full scale on the top plates is about +-1.179 V at tt. model_dc prints the
difference between the model's decision levels and the transistors', at
most 0.494 LSB at ff (level_error_lsb). At tt the transistors take three of
the 80 decisions of its eight inputs against their residues, and one more
input lies 0.06 LSB from a level, so four of the eight codes differ by
1 LSB, the limit of model_agreement (doc/design_notes.rst 9.7,
signoff/pending).

### 3.1 Power

Power counts vdd, vref, vrefmid and the charge drawn into every control
input of sar_core at 1.8 V, 27 C and 5 MS/s, over eight conversions of the
converter bench (datasheet section 13). The table gives each block against
its goal, from the same run.

| Part | Measured | Goal |
|---|---|---|
| comparator with its clk pin | 48.0 uW, 0.961 pJ a decision (3.2 uW into clk) | at most 25 uW, 0.5 pJ |
| sampler with its sample pin | 11.5 uW (1.0 uW into sample) | at most 10 uW |
| DAC charge from vref and vrefmid | 16.3 uW | at most 15 uW |
| drivers with set, bitp and bitn | 27.3 uW (10.1 uW into the pins) | at most 10 uW |
| analog in all | 103.1 uW | at most 60 uW |
| logic, from 40 conversions' activity | 98.6 uW (clock 30.3, registers 42.2, port cells 20.2, other 17.3, less 11.5 of pin charge counted above) | at most 40 uW |

No block meets its goal now that every block is drawn, and each miss stands
in signoff/pending. The drivers' own wiring and the larger cells that the
flow now places on their pins took them from 17.9 to 27.3 uW, and the
sampler's wiring took it from 8.8 to 11.5 uW (the schematic figures of the
`.ci/run` of commit aba24a6).

### 3.2 Run times

The `.ci/run` above took 40 min 55 s and 280 CPU-minutes on 8 cores, which
misses the 30 minute aim (signoff/pending, ci_time). The drawn blocks' configurations run beside
snecta.toml, which takes 31.7 minutes for its benches and 7.7 for its three
planted faults. Each bench's longest run and the sum of its runs are given
below, from the run folders' times, with the four configurations sharing
the cores. Every run keeps signoff's 30 minute time-out, and cdac_steps 5
minutes, at least three times its longest run on an idle machine (about 40 s
for cdac_steps).

| Bench | Configuration | Runs | Longest run | Sum of runs |
|---|---|---|---|---|
| sampler_sfdr | sampler | 4 | 16.8 min | 55.0 min |
| sampler_sfdr | snecta | 5 | 12.8 min | 54.2 min |
| model_dc | snecta | 4 | 14.6 min | 54.1 min |
| model | snecta | 4 | 14.1 min | 51.9 min |
| converter | snecta | 4 | 8.6 min | 32.1 min |
| dac_drivers | snecta | 5 | 4.4 min | 19.8 min |
| comparator_offset | snecta | 30 | 37 s | 14.8 min |
| comparator_delay | snecta, comparator | 6, 4 | 1.7 min | 8.0, 6.1 min |
| cdac_steps | cdac | 4 | 2.0 min | 6.1 min |
| pin_loads | snecta | 4 | 1.3 min | 4.8 min |
| sampler_tracking | snecta | 4 | 1.5 min | 4.6 min |
| dac_settling | snecta | 4 | 41 s | 2.3 min |
| comparator_noise | snecta | 4 | 4 s | 12 s |
| logic_flow, logic_bench, logic_reset | snecta | 1 each | 7 s | under 1 min |

The array extracts in about 2 s, so the extraction that the plan feared
costs nothing. The cost is in every deck that holds sar_core, which the
drawn drivers made about 40 % slower, and in sampler.toml running the
sampler's deck again (doc/design_notes.rst 11.4). A deck that tied the
bottom plates to vrefmid in place of the parked drivers brought the run to
29 min 48 s, but put an ideal switch between blocks and was dropped. The
`.ci/run` of commit ee0b37b, whose benches and configurations are those of
628d05b, gave the same figures in every row and took 42 min 59 s and 292
CPU-minutes.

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
