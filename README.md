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
every corner, the conversion logic and its d_cosim wrapper, the benches and
their measurement code, and the comparator drawn with its SR latch. Every
bench that uses the comparator simulates its extracted layout, and the other
blocks are simulated from their schematics. The datasheet, doc/datasheet.rst,
gives the pins, the timing, each block and every result with the run that
made it.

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
clone of commit cdf2c97 on 2026-12-25 (`signoff run` on signoff/snecta.toml
and signoff/comparator.toml). Every bench that holds the comparator simulates
its extracted layout (capacitance only); the sampler, arrays and drivers are
simulated from their schematics. signoff labels the comparator benches of
snecta.toml "schematic" or "configured" in its tables, but each run folder's
cells.spice holds the comparator extracted by Magic. A row that is not met, or
whose bench is not built yet, stands in signoff/pending.

| Row | Limit | Worst figure | Where | Netlist |
|---|---|---|---|---|
| decision_time | at most 1.5 ns | 1.725 ns, not met | ss (ss_hot 1.583, tt 1.211, ff 0.953) | comparator extracted |
| offset_sigma | at most 6 mV | 6.45 mV, not met | tt, 30 samples | comparator extracted |
| noise (stretch, .noise estimate) | at most 0.5 mV rms | 0.391 mV rms | ff | comparator extracted |
| sampler_sfdr | at least 68 dB | 85.2 dB | ss_hot | schematic |
| converter_dc_tt | at most 3 LSB | 0.534 LSB | tt | comparator extracted, rest schematic |
| converter_dc | at most 3 LSB | 0.534 LSB | tt | comparator extracted, rest schematic |
| power | at most 120 uW | 82.8 uW | tt | comparator extracted, rest schematic |
| sndr | at least 56 dB | not built | | the model is not written |
| model_agreement | at most 1 LSB | not built | | the model is not written |
| dnl (stretch) | at most 0.5 LSB | not built | | the model is not written |
| logic rows | | not built | | logic bench, reset test and flow not written |
| device_voltage, device_voltage_cold (own) | at most 1.95 V | 1.933 V | ff | schematic |
| driver_voltage, driver_voltage_cold (own) | at most 1.95 V | 1.934 V | ff, -20 C | schematic |
| comparator_device_voltage, comparator_device_voltage_cold (own) | at most 1.95 V | 1.947 V | ff, -20 C | comparator extracted |
| tracking_tau (own) | at most 1.5 ns | 1.352 ns | ss_hot | schematic |
| dac_settling (own) | at most 0.59 mV | 0.109 mV | ss_hot | schematic |
| top_plate_cm (own) | at most 10 mV | 5.82 mV | ff | comparator extracted, rest schematic |
| sr_latch_hold (own) | 0 errors | 0 | every corner | comparator extracted |
| latch_reset_level (own) | at most 150 mV | 119 mV | ff | comparator extracted |
| comparator_missed, comparator_wrong (own) | 0 decisions | 0 | every corner | comparator extracted |
| width, height of the comparator (own) | at most 30 um | 29.77 by 29.91 um | | layout |

The comparator's layout passes DRC in KLayout and Magic and matches its
schematic in netgen. Its decision time misses 1.5 ns at ss and ss_hot once
extracted, and its offset sigma misses 6 mV; both stand on signoff/pending,
and doc/design_notes.rst (8.6 and 8.7) lists what was tried. The device
voltages hold with little margin: 1.947 V for the comparator and 1.934 V for
the drivers at ff and -20 C.

Power is the sum over the analog supply and the two reference pins of the
magnitude of each pin's average power (its source voltage times its current)
over eight whole conversions at 5 MS/s. The kit buffers that stand for the
logic's outputs sit on their own supply, which is not counted.

The runs outside CI are recorded in doc/crossings.md (every block at the six
crossings, made on commit 4c388e0 with the schematic comparator, every row
met), doc/crossings_comparator.md (the extracted comparator at the same
crossings, made on commit 9450620 with the mismatch script and pending list
still being edited; only
decision_time at ss with passives low is missed, at 1.724 ns) and
doc/mismatch.md (offset sigma of the extracted comparator, 5.63 mV at ss and
7.15 mV at ff).

The converter's eight codes at tt are given below, from `make
converter_reltol` on commit 300e5a8 with the schematic comparator (the deck's
own reltol, and 1e-5, gave the same codes).

| Input | Differential input (mV) | Code |
|---|---|---|
| 1 | +11.719 | 517 |
| 2 | -11.719 | 506 |
| 3 | +605.419 | 773 |
| 4 | -605.419 | 250 |
| 5 | +581.981 | 763 |
| 6 | -581.981 | 260 |
| 7 | +1050.000 | 965 |
| 8 | -1050.000 | 58 |

The pairs lie 5 LSB either side of the first two decisions' transitions (0 V
and the 593.7 mV step of the largest capacitor). After offset and gain are
removed the worst code is 0.438 LSB from ideal in that run.

## 4 Set-up

The project needs `signoff`, the sign-off command installed on this machine,
with ngspice 45 built with d_cosim, Icarus Verilog 13, Magic, Netgen and
KLayout with its Python module, the sky130A kit under PDK_ROOT and Python 3
with numpy, scipy and pytest. Only a last line of SIGNOFF PASS from `signoff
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

`make signoff` runs every check, and `.ci/run` does what CI does from a clean
clone: it installs what it uses, builds, runs the tests, runs `signoff run` on
each configuration in signoff/ and prints signoff/pending.

## 5 Source tree

The folders are listed below.

| Folder | Contents |
|---|---|
| analog/ | one subcircuit a file: comparator, sampler, cdac and its generator, dac_driver, sar_core |
| layout/ | klayout.db script of the comparator and the script of its picture |
| rtl/ | sar_logic.sv and its d_cosim wrapper |
| bench/ | ngspice decks, one a bench, and the scripts and configurations of the runs outside CI |
| measure/ | Python measurement code used by the benches' post scripts |
| tests/ | pytest of the measurement code, planted faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | design review table, design notes, records of the runs outside CI, figures |
