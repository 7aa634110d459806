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
                                                    ▲      ▲                             (reset sync,
 vreft ──► ladder (8 x 250 ohm) ──► t1 .. t7 ───────┘      │ vbp, vbtrim                  ones count,
 vrefb ──►         t4, t5 ──► bias (OTA, V(t4)/R_ref, trim reference)                     registers)
                                     cal_en, trim[34:0] ──► slices
```

Each slice has a calibration input mux, a preamplifier of two PMOS pairs (vinp against
t_k, vinn against t_(8-k)) whose outputs are shorted while the master regenerates, a CML
master latch behind cascodes that isolate it during regeneration, a slave latch opened on a
local delayed clock, a CML-to-CMOS stage and a signed 5-bit current-steering trim DAC of 32
equal units. Every tail current is a local copy of V(t4)/R_ref and every load is rppd, so
every common mode is a resistor ratio times the ladder. clk_logic is a buffered copy of
clk_latch, and the logic captures therm in flip-flops on its rising edge before it counts.

The slice is drawn in KLayout Python (`layout/comparator.py`, `make layout` writes
`build/layout/comparator.gds`). It is extracted with capacitance and stands in every bench
that holds a comparator; the other blocks are simulated as schematics with estimated wire
loads.

![Comparator slice layout](doc/layout_comparator.png)

## Results

Figures from the sign-off run of commit 5014a44, `signoff run signoff/doovik.toml` as `.ci/run`
calls it on a clean clone on 2026-12-21 (report in `build/signoff/doovik/`). The run of b75c637,
with the earlier calibration-mux bench, gave the same figures. Every bench that
holds a comparator simulates the drawn slice, extracted with capacitance. The T/H, buffer,
ladder, bias and clock driver are schematics with estimated wire loads. Rows marked pending
are in `signoff/pending` with their reasons.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Wrong codes at code centres (function_tt) | 0 | 0 | | |
| SNDR, 117.1875 MHz, 128 conversions, trims at mid-code | >= 15 dB | 19.10 dB | 18.39 dB | 19.55 dB |
| Missing codes in the same record | 0 | 0 | 0 | 0 |
| Power, supply and references, 1 GS/s | <= 26 mW | 19.10 mW | | |
| Buffer settling error 250 ps into hold | <= 7.5 mV | 2.72 mV | 1.43 mV | 2.60 mV |
| Slice offset sigma before trim, 40 samples | <= 12 mV | 7.12 mV | 7.30 mV | 8.19 mV |
| Slice offset mean, same samples | printed | -1.06 mV | -0.63 mV | -1.60 mV |
| Trim reach, worst of comparators 1, 4, 7 | >= 48 mV | 58.0 mV | 53.7 mV | 63.0 mV |
| Largest trim step, worst of comparators 1, 4, 7 | <= 5 mV | 3.94 mV | 3.66 mV | 4.32 mV |
| Trim reach under mismatch, 14 samples | >= 48 mV | 54.5 mV | 49.9 mV | 59.4 mV |
| Largest carry step under mismatch, 14 samples | <= 5 mV | 4.44 mV | 4.19 mV | 4.73 mV |
| Bias start-up, worse of 100 ns and 10 us ramps | <= 1 us | 0.026 us | 0.045 us | 0.003 us |
| Bias loop phase margin | >= 60 deg | 77.5 deg | 78.0 deg | 79.4 deg |
| Calibration mux flip-code gap, seven slices | <= 1 | 0 | 0 | 0 |
| Slice hysteresis after 20 mV decisions (pending) | <= 1.5 mV | 1.97 mV | 0.47 mV | 2.48 mV |
| Slice memory after full-scale decisions | 0.5 mV, stretch | 0.94 mV | 4.13 mV | 0.19 mV |
| Smallest overdrive that reaches the logic in time | <= 1 mV | 0.055 mV | 0.296 mV | 0.055 mV |
| Slice saturation margin (pending) | >= 50 mV | -184 mV | -134 mV | -236 mV |
| Input-referred full scale of T/H and buffer (pending) | -1 % to +4 % | +1.53 % | -0.78 % | +5.05 % |
| Buffer saturation margin | >= 50 mV | 166 mV | 96 mV | 64 mV |

The drawn slice alone (`signoff run signoff/comparator.toml`, same run) gives SIGNOFF PASS:
no DRC error, an LVS match, and a largest trim step of 4.31 mV on comparator 7's taps against
5 mV, on 5583 um2.

![Output spectrum at tt](doc/spectrum_tt.png)

The spectrum above is the tt record of the same bench, written by `make sine`
(`scripts/sine.tcl`, which plots with `measure/plot_spectrum.py`) on 2026-12-20.

The power excludes the logic, which the ngspice runs simulate as RTL. The model, the
calibration state machine and the flow are not built yet; their rows stand in
`signoff/pending`.

## Use

Two commands set up everything they need on a fresh machine with the kit, ngspice, Icarus,
KLayout, Magic, Netgen and signoff installed:

```
make sine    # converts the 117.1875 MHz sine at tt on transistors, writes build/sine/spectrum_tt.png (about 15 CPU-minutes)
make test    # measurement tests and the logic link smoke test
```

The project needs the `signoff` tool, which judges every bench against the locked limits:
`signoff run signoff/doovik.toml` runs them all at every corner on the extracted slice, and
`signoff run signoff/comparator.toml` checks the slice's layout (DRC, LVS, extraction and its
trim step). Only a verdict of SIGNOFF PASS is signed off. `.ci/run` builds the RTL and the
slice layout, runs `make test`, runs `signoff run` on every configuration in `signoff/` and
prints `signoff/pending`. `make crossings` runs each block's shortest bench at the crossings
of the specification's ranges, outside CI (doc/crossings.rst).

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `adc_core.sp` is the analog top |
| `benches/` | ngspice decks, one a bench, and the link that runs the RTL through d_cosim |
| `rtl/` | SystemVerilog logic |
| `measure/` | Python SNDR, missing-code and spectrum code; its tests are in `tests/` |
| `layout/` | KLayout Python scripts that draw the comparator slice and its picture |
| `scripts/` | Tcl drivers for `make sine`, the crossing runs and the logic smoke test |
| `signoff/` | the locked limits, the project's configurations and the pending list |
| `tests/` | pytest tests and the planted faults that the sign-off applies to a copy |
| `doc/` | design notes, the review table, the crossing runs and the plots |
