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

The usable input range is +-1.17 V differential. Full scale on the top plates
is about +-1.188 V because of their parasitic capacitance, and a 3-sigma
comparator offset takes 18 mV more, so a 0 dBFS sine clips. No block needs a
stability or start-up row: there is no feedback amplifier, bias generator or
other self-biased circuit, the references come from outside, and every analog
block is clocked.

## 3 Results

The table gives each row of the specification with its worst figure over tt,
ss, ss_hot and ff. Every figure is from the `.ci/run` of a clean clone of
commit aba24a6 on 2026-12-26, run with an empty HOME (`signoff run` on
signoff/snecta.toml and signoff/comparator.toml). The datasheet,
doc/datasheet.rst, gives every row with its source. Every bench that holds
the comparator simulates its extracted layout (capacitance only), the
converter runs the IP top with the routed logic's own cells on sar_core's
pins, and the sampler, arrays and drivers are simulated from their
schematics.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| decision_time | at most 1.5 ns | 1.401 ns (1.401 ns in comparator.toml) | ss | comparator extracted |
| offset_sigma | at most 6 mV | 3.80 mV | tt, 30 samples | comparator extracted |
| noise (stretch, .noise estimate) | at most 0.5 mV rms | 0.382 mV rms | ff | comparator extracted |
| sampler_sfdr | at least 68 dB | 85.7 dB | ss_hot | schematic |
| converter_dc_tt, converter_dc | at most 3 LSB | 0.417 LSB at tt, 0.575 LSB at ss | tt, ss | IP top |
| power | at most 120 uW | 89.6 uW, every pin counted | tt | IP top |
| sndr | at least 56 dB | 60.3 dB | ss_hot | model |
| model_agreement | at most 1 LSB | 1 LSB | tt | model against the IP top |
| dnl (stretch) | at most 0.5 LSB | 0.23 LSB | ss | model |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | | RTL and synthesised netlist |
| logic_setup_slack, logic_hold_slack | at least 0 ns | 0.373 ns setup, 0.225 ns hold | slow and fast libraries, 5 % derate, 45 to 55 % duty | routed logic |
| logic_route_violations | 0 | 0 | | routed logic |
| logic_power (stretch) | | 97.4 uW | tt library, activity of 40 conversions | routed logic |

Every own row is met but two. The comparator's device voltage reads
1.9601 V at ff and 1.9762 V at ff, 1.9 V and -20 C with a buf_6 on its
clock, against 1.95 V. The comparator that held 1.9469 V there did so only
with 50 fF on q and qb in its bench. With the IP's loads (q on one cell
input and 3 fF of wire, qb on nothing) it reads 2.084 V, and three attempts
since have come down to 1.96 V (doc/design_notes.rst, section 10). Both rows
stand in signoff/pending, so snecta.toml ends SIGNOFF OPEN and
comparator.toml SIGNOFF PASS. The other device voltages hold: 1.9412 V for
the sampler and 1.9357 V for the drivers at ff and -20 C. Each control pin's
measured load is at most 0.907 of the load that the flow times it against
(pin_load_cover), and the routed logic has no transition or capacitance
violation at the slow libraries.

### 3.1 Power

Power counts vdd, vref, vrefmid and the charge drawn into every control
input of sar_core at 1.8 V, 27 C and 5 MS/s, over eight conversions of the
converter bench (datasheet section 13). The table gives each block against
its goal, from the same run.

| Part | Measured | Goal |
|---|---|---|
| comparator with its clk pin | 48.0 uW, 0.960 pJ a decision (3.1 uW into clk) | at most 25 uW, 0.5 pJ |
| sampler with its sample pin | 8.8 uW (0.6 uW into sample) | at most 10 uW |
| DAC charge from vref and vrefmid | 14.9 uW | at most 15 uW |
| drivers with set, bitp and bitn | 17.9 uW (6.0 uW into the pins) | at most 10 uW |
| analog in all | 89.6 uW | at most 60 uW |
| logic, from 40 conversions' activity | 97.4 uW (clock 30.2, registers 42.1, port cells 16.2, other 17.2, less 8.2 of pin charge counted above) | at most 40 uW |

The sampler and the references meet their goals. The comparator, the
drivers and the logic do not, and each miss stands in signoff/pending with
its cause. Removing the 35 fF pin loads and the comparator's 60 fF clk
capacitor took the pin charge from about 26 uW to 9.8 uW, and the clock
gating and small clock buffers took the logic from 463 uW to 97.4 uW.

### 3.2 Run times

The `.ci/run` above took 22 min 13 s and 132 CPU-minutes on 8 cores, which
meets the 30 minute aim there. Three layout runs shared the machine with it,
so the times below are upper bounds. The build with the flow takes 1.5
minutes, comparator.toml 1 minute, the benches of snecta.toml 14.6 minutes
and its three planted faults 5.1 minutes. Each bench's longest run and the
sum of its runs in that CI run are given below, from the run folders' times.
Every run keeps signoff's 30 minute time-out, at least three times its
bench's longest run.

| Bench | Runs | Longest run | Sum of runs |
|---|---|---|---|
| model_dc | 4 | 6.3 min | 24 min |
| model | 4 | 5.2 min | 20 min |
| sampler_sfdr | 5 | 4.5 min | 20 min |
| converter | 4 | 3.8 min | 14 min |
| dac_drivers | 5 | 3.3 min | 16 min |
| comparator_offset | 30 | 22 s | 9.0 min |
| comparator_delay | 6 | 58 s | 5.2 min |
| pin_loads | 4 | 53 s | 3.4 min |
| sampler_tracking | 4 | 39 s | 1.9 min |
| dac_settling | 4 | 36 s | 2.0 min |
| comparator_noise | 4 | 2 s | 12 s |
| logic_flow, logic_bench, logic_reset | 1 each | 5 s | under 1 min |

The sampler deck's run fell from 13.6 to 4.5 minutes once its idle control
lines were tied to ground, and the offset ramp's from 52 to 22 s once it
spanned five sigma. A machine with two cores needs about 70 minutes for the
same 132 CPU-minutes, which misses the aim (signoff/pending, ci_time).

### 3.3 Runs outside CI

The runs outside CI were made on earlier designs and have not been repeated
on this one: doc/crossings.md (every block at the six crossings, commit
2c67902), doc/crossings_comparator.md (the comparator delay bench at the
same crossings, commit 9aa0297) and doc/mismatch.md (offset sigma of the
extracted comparator at ss and ff). Each names its commit. The comparator's
clock input, the SR latch, the drivers' and the sampler's inputs and the
logic have changed since.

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
