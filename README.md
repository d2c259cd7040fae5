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
its benches, the benches and their measurement code, and the comparator
drawn with its SR latch. The IP top, snecta, is generated from the routed
logic: the cells that the flow placed on sar_core's control inputs run at
transistor level with their routed wire, and the rest of the logic runs
under d_cosim. Every bench that uses the comparator simulates its extracted
layout, and the other blocks are simulated from their schematics. The
datasheet, doc/datasheet.rst, gives the pins, the timing, each block and
every result with the run that made it.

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

The table gives each row of the specification and the project's own rows with
the worst figure over tt, ss, ss_hot and ff, and over the ff, 1.9 V, -20 C
crossing where a row holds it. Every figure is from the `.ci/run` of a clean
clone of commit 511ef97 on 2026-12-25 (`signoff run` on
signoff/snecta.toml and signoff/comparator.toml). The datasheet,
doc/datasheet.rst, gives every row at every corner with its source. Every
bench that holds the comparator simulates its extracted layout (capacitance
only); the sampler, arrays and drivers are simulated from their schematics.
signoff labels these benches "schematic" or "configured" in its own tables,
but each run folder's cells.spice holds the comparator extracted by Magic.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| decision_time | at most 1.5 ns | 1.440 ns (1.443 ns in comparator.toml) | ss (ss_hot 1.288) | comparator extracted |
| offset_sigma | at most 6 mV | 3.37 mV | tt, 30 samples | comparator extracted |
| noise (stretch, .noise estimate) | at most 0.5 mV rms | 0.382 mV rms | ff | comparator extracted |
| sampler_sfdr | at least 68 dB | 85.2 dB | ss_hot | schematic |
| converter_dc_tt, converter_dc | at most 3 LSB | 0.417 LSB at tt, 0.56 LSB at ss_hot | tt, ss_hot | comparator extracted, rest schematic |
| power | at most 120 uW | 84.5 uW | tt | comparator extracted, rest schematic |
| sndr | at least 56 dB | 60.3 dB | ss_hot | model |
| model_agreement | at most 1 LSB | 1 LSB | tt | model against transistors |
| dnl (stretch) | at most 0.5 LSB | 0.10 LSB | ss | model |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | | RTL and synthesised netlist |
| logic_setup_slack, logic_hold_slack | at least 0 ns | 0.262 ns setup, 0.151 ns hold | slow and fast libraries, 5 % derate | routed logic |
| logic_route_violations | 0 | 0 | | routed logic |
| logic_power (stretch) | | 463 uW | tt library, 70 MHz | routed logic |

The own rows (device voltages at 1.95 V, tracking time constant, DAC settling,
top-plate common mode, SR latch hold, latch reset level, missed and wrong
decisions, and the comparator's size) are all met and are listed in the
datasheet.

Both configurations end SIGNOFF PASS, and signoff/pending holds no item.
The comparator's layout passes DRC in KLayout and Magic and matches its
schematic in netgen, and its decision time is met extracted at every corner.
The design notes (section "Decision time on the extracted netlist") give
the attempts that led there. The device voltages hold with little margin:
1.9469 V for the comparator and 1.934 V for the drivers at ff and -20 C.

Power is the sum over the analog supply and the two reference pins of the
magnitude of each pin's average power (its source voltage times its current)
over eight whole conversions at 5 MS/s. The kit buffers that stand for the
logic's outputs sit on their own supply, which is not counted. The logic's
own power is the OpenROAD figure above.

The runs outside CI are recorded in doc/crossings.md (every block at the six
crossings, with the extracted comparator, made on commit 2c67902 while only
documents were being edited in the tree: every row met),
doc/crossings_comparator.md (the comparator delay bench alone at the same
crossings, made on commit 9aa0297: every row met, worst decision time
1.440 ns at ss with passives low) and doc/mismatch.md (offset sigma of the
extracted comparator, 3.28 mV at ss and 3.62 mV at ff).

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
make test                   # builds the logic, the array netlist and the layout, runs pytest
```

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
each configuration in signoff/ and prints signoff/pending.

## 5 Source tree

The folders are listed below.

| Folder | Contents |
|---|---|
| analog/ | one subcircuit a file: comparator, sampler, cdac and its generator, dac_driver, sar_core |
| layout/ | klayout.db script of the comparator and the script of its picture |
| rtl/ | sar_logic.sv, its d_cosim wrapper and the Yosys script |
| model/ | snecta_model.sv, the real-number model, and its Icarus testbench |
| flow/ | OpenROAD flow settings and constraints of sar_logic |
| bench/ | ngspice decks, the model and logic benches, and the scripts of the runs outside CI, the results table and the datasheet plots |
| measure/ | Python measurement code used by the benches' post scripts |
| tests/ | pytest of the measurement code, planted faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet and its generated results table, design review table, design notes, records of the runs outside CI, figures |
