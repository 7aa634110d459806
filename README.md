# Doovik

Doovik is a 3-bit, 1 GS/s flash ADC hard macro on IHP SG13G2 for the receive channel of a
wearable impulse-radar patch. It takes a 600 mV peak-to-peak differential input at a 0.20 V
common mode from a 1.14 V to 1.26 V supply, and calibrates the offsets of its seven
comparators at start-up with a 5-bit trim DAC in each. It is built from sg13_lv MOS, rppd
resistors and cap_cmim capacitors only.

```
            clk ──► clock driver ──► clk_th, clk_latch, clkb_latch, clk_logic
                                          │
 vinp, vinn ──► T/H ──► buffer ──► outp, outn ──► 7 comparator slices ──► therm1..7 ──► logic ──► code[2:0]
                                                    ▲      ▲                             (ones count,
 vreft ──► ladder (2 kohm, shaped) ──► t1 .. t7 ────┘      │ vbp, vbtrim                  calibration)
 vrefb ──►         t4, t5 ──► bias (OTA, V(t4)/R_ref, trim reference)                        │
                                     cal_en, trim[34:0] ◄────────────────────────────────────┘
```

Each slice has a calibration input mux, a preamplifier of two PMOS pairs (vinp against
t_k, vinn against t_(8-k)) whose outputs are shorted while the master regenerates, a CML
master latch behind cascodes that isolate it during regeneration, a slave latch opened on a
local delayed clock, a CML-to-CMOS stage and a signed 5-bit current-steering trim DAC of 32
equal units. Every tail current is a local copy of V(t4)/R_ref and every load is rppd, so
every common mode is a resistor ratio times the ladder. clk_logic is a buffered copy of
clk_latch, and the logic captures therm in flip-flops on its rising edge before it counts.

At start-up the logic waits 1024 clk_logic cycles for the bias, ties every comparator to its
own taps and sets all seven trims by a binary search, each step decided by a majority of 15
decisions. It runs on clk_logic divided by four, and that clock stops once cal_done is set.
A real-number SystemVerilog model of the analog core (`model/adc_model.sv`) has the same
calibration pins, so the same RTL calibrates it. The model bench takes its parameters from
block simulations of the same corner and mismatch draw, with the drawn slice, and judges
SNDR, DNL and INL after calibration over 40 draws at every corner. The datasheet is
`doc/datasheet.rst`.

The slice is drawn in KLayout Python (`layout/comparator.py`, `make layout` writes
`build/layout/comparator.gds`). Magic extracts it with capacitance, and `make extracted`
merges the fingers of each schematic instance back into m copies
(`build/layout/comparator.spice`), which keeps every capacitor and the kit's full gate fringe
at a third of the simulation time. That netlist stands in every bench that holds a
comparator; the other blocks are simulated as schematics with estimated wire loads.

![Comparator slice layout](doc/layout_comparator.png)

## Results

Figures from the sign-off of commit a44e69a, `.ci/run` on a clean clone with an empty HOME on
2026-12-22 (29 minutes on 8 cores). Every bench that holds a comparator simulates the drawn
slice, extracted with capacitance and its fingers merged. The T/H, buffer, ladder, bias and
clock driver are schematics with estimated wire loads. The datasheet (`doc/datasheet.rst`)
has every row with its source; rows marked pending are in `signoff/pending` with their
reasons.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| SNDR near Nyquist after calibration, worst of 40 draws (model) | >= 17 dB | 19.21 dB | 18.92 dB | 19.33 dB |
| DNL after calibration, worst of 40 draws (model) | <= 0.15 LSB | 0.069 LSB | 0.067 LSB | 0.086 LSB |
| INL after calibration, worst of 40 draws (model) | <= 0.15 LSB | 0.063 LSB | 0.063 LSB | 0.083 LSB |
| DNL before calibration, worst of 40 draws (model) | printed | 0.186 LSB | 0.168 LSB | 0.222 LSB |
| Calibration time from reset release (model and logic) | <= 4096 cycles | 1505 | 1505 | 1505 |
| SFDR near Nyquist, worst of 40 draws (model) | >= 24 dBc, stretch | 25.42 dBc | 23.91 dBc (missed) | 26.17 dBc |
| SNDR near Nyquist at 1.25 GS/s, worst of 40 draws (model) | >= 16 dB, stretch | 19.29 dB | 19.04 dB | 19.36 dB |
| Model SNDR against transistors at 117 MHz | <= 1.5 dB | 0.03 dB | 0.58 dB | 0.07 dB |
| Wrong codes at code centres (function_tt) | 0 | 0 | | |
| SNDR, 117.1875 MHz, 128 conversions, trims at mid-code | >= 15 dB | 19.18 dB | 18.49 dB | 19.63 dB |
| Missing codes in the same record | 0 | 0 | 0 | 0 |
| Power, supply and references, 1 GS/s (logic adds 2.17 mW) | <= 26 mW | 19.10 mW | | |
| Buffer settling error 250 ps into hold | <= 7.5 mV | 2.82 mV | 1.44 mV | 2.54 mV |
| Slice offset sigma before trim, 40 draws | <= 12 mV | 7.49 mV | 5.49 mV | 10.65 mV |
| Trim reach, worst of comparators 1, 4, 7 | >= 48 mV | 56.9 mV | 52.7 mV | 61.8 mV |
| Trim reach under mismatch, worst of 14 draws of comparators 1, 4, 7 | >= 48 mV | 53.1 mV | 48.7 mV | 57.7 mV |
| Largest trim step, worst of comparators 1, 4, 7 | <= 5 mV | 3.87 mV | 3.59 mV | 4.23 mV |
| Bias start-up, worse of 100 ns and 10 us ramps | <= 1 us | 0.025 us | 0.045 us | 0.003 us |
| Bias loop phase margin | >= 60 deg | 77.5 deg | 78.0 deg | 79.4 deg |
| Calibration logic: bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | |
| Logic flow: violations, setup and hold slack at slow and fast | 0, >= 0, >= 0 | 0, 0.018 ns, 0.089 ns | | |
| Slice hysteresis after 20 mV decisions (pending) | <= 1.5 mV | 1.92 mV | 0.47 mV | 2.53 mV |
| Slice saturation margin (pending) | >= 50 mV | -177 mV | -129 mV | -243 mV |
| Converter full scale from the outer thresholds, against 600 mV peak-to-peak (pending) | the plan's -1 % to +4 % | 583 mV, -2.9 % (missed) | 563 mV, -6.2 % (missed) | 605 mV, +0.9 % |
| Input-referred gain error of T/H and buffer at ±300 mV, which does not set the full scale (pending) | the plan's -1 % to +4 % | +1.52 % | -0.78 % | +5.06 % (missed) |

The drawn slice alone (`signoff run signoff/comparator.toml`, same run) gives SIGNOFF PASS: no
DRC error, an LVS match and its own trim-step row met, on 5583 um2. Every planted fault (a
swapped tap, a crossed calibration mux, a ladder segment drawn twice as long, a search that
steps the wrong way, a search that skips its last step, and the latch gates on the drains in
the layout) was caught.

![Model spectrum near Nyquist after calibration](doc/spectrum_nyquist.png)

The spectrum is the model's tt draw 1 after calibration from the runs above
(`make datasheet`). `make sine` plots the transistors' 117.1875 MHz record.

## Use

Two commands set up everything they need on a fresh machine with the kit, ngspice, Icarus,
KLayout, Magic, Netgen, Yosys, OpenROAD with its flow scripts and signoff installed:

```
make sine    # builds the RTL, the slice layout and its merged netlist, converts the 117.1875 MHz sine at tt on transistors and writes build/sine/spectrum_tt.png
make test    # measurement tests and the logic link smoke test
```

On a fresh clone with an empty HOME on 8 cores, `make sine` took 10.5 minutes (10.6
CPU-minutes, one ngspice thread) and then `make test` 40 s. `make layout` alone takes about
7 s and `make extracted` about 5 s more.

After a sign-off run, `make datasheet` regenerates the datasheet's figure table and plots from
`build/signoff/doovik` (about 5 s), and `make sndr-sweep` converts sines from 59 MHz to 496 MHz
with the model of one draw and plots SNDR against input frequency (about 5 s of vvp a
frequency). Neither runs in CI.

The project needs the `signoff` tool, which judges every bench against the locked limits:
`signoff run signoff/doovik.toml` runs them all at every corner on the extracted slice, and
`signoff run signoff/comparator.toml` checks the slice's layout (DRC, LVS, extraction and its
trim step). Only a verdict of SIGNOFF PASS is signed off. `.ci/run` builds the RTL, the slice
layout and its merged netlist, runs `make test`, runs `signoff run` on every configuration in
`signoff/` and prints `signoff/pending`. On commit a44e69a it took 29 minutes on 8 cores and
186 CPU-minutes. `make crossings` runs each block's shortest bench at the crossings of the
specification's ranges, outside CI (doc/crossings.rst); it has not been timed since the
benches were changed.

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `adc_core.sp` is the analog top |
| `benches/` | ngspice decks, one a bench, and the link that runs the RTL through d_cosim |
| `rtl/` | SystemVerilog logic: reset synchroniser, ones count, start-up calibration |
| `model/` | real-number model of the analog core and the bench that calibrates and records it |
| `measure/` | Python SNDR, DNL, INL, missing-code and spectrum code, the model's post-processing, the plots and the datasheet table; its tests are in `tests/` |
| `layout/` | KLayout Python scripts that draw the comparator slice and its picture |
| `scripts/` | Tcl drivers for the model, converter, logic and flow benches, `make sine`, the crossing runs, the logic smoke test and the datasheet; the flow's constraints |
| `signoff/` | the locked limits, the project's configurations and the pending list |
| `tests/` | pytest tests, the calibration and reset testbenches (`tests/logic/`), their draws (`tests/cases/`) and the planted faults that the sign-off applies to a copy |
| `doc/` | datasheet, design notes, the review table, the crossing runs and the plots |
