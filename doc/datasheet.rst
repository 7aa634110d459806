Doovik datasheet
================

Doovik is a 3-bit flash ADC hard macro that converts at 1 GS/s on IHP SG13G2. It is meant
for the receive channel of a wearable impulse-radar patch, and it is built from sg13_lv MOS,
rppd resistors and cap_cmim capacitors only. The seven comparators carry a 5-bit signed trim
DAC each, and the logic sets every trim at start-up by a binary search against the
comparator's own ladder taps, so the converter needs no trim data from outside.

Unless a figure says otherwise it comes from the runs named in `Figures`_, at the three
locked corners: tt (1.20 V, 27 C), ss_cold (ss devices, wcs passives, 1.14 V, -20 C) and
ff_hot (ff devices, bcs passives, 1.26 V, 85 C).

Architecture
------------

::

              clk ──► clock driver ──► clk_th, clk_latch, clkb_latch, clk_logic
                                            │
   vinp, vinn ──► T/H ──► buffer ──► outp, outn ──► 7 comparator slices ──► therm[6:0] ──► logic ──► code[2:0]
                                                      ▲      ▲                              (ones count,
   vreft ──► ladder (2 kohm, shaped) ──► t1 .. t7 ────┘      │ vbp, vbtrim                   calibration)
   vrefb ──►        t4, t5 ──► bias (OTA, V(t4)/R_ref, trim reference)                        │
                                        cal_en, trim[34:0] ◄──────────────────────────────────┘

* The track-and-hold is an NMOS switch with cross-coupled dummies and cap_cmim hold
  capacitors. The buffer is a degenerated PMOS pair with rppd loads and a cap_cmim
  pole-zero. Input, buffer output and ladder all sit at a 0.20 V common mode.
* Comparator k compares vinp with t_k and vinn with t_(8-k) in a preamplifier of two PMOS
  pairs, then decides in a CML master latch, a slave latch and a CML-to-CMOS stage. With
  cal_en high a mux puts the slice's own taps on both inputs.
* Every tail current is a copy of V(t4)/R_ref from an OTA loop, and every load is rppd, so
  common modes and swings are resistor ratios times the ladder voltage.
* The trim unit is the output difference of a replica preamplifier pair across the ladder's
  middle segment, so the input-referred trim step is a share of a ladder segment at every
  corner (3.7 to 4.3 mV).
* The ladder's inner segments are longer than its outer ones, so that the thresholds lie
  evenly at the converter input behind the buffer's compression.
* The logic counts the ones of the thermometer code in two registered stages. The
  calibration runs on clk_logic divided by four, and that clock stops once calibration is
  done.

The comparator slice is drawn (5583 um2) and every figure of a bench that holds a
comparator comes from the extracted slice. The other blocks are schematics with estimated
wire loads.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - vinp, vinn
     - in
     - differential input, 0.20 V common mode, 600 mV peak-to-peak differential full scale
   * - vreft, vrefb
     - in
     - ladder ends, 0.35 V and 0.05 V, through at most 10 ohm and 1 nH
   * - clk
     - in
     - 1 GHz CMOS clock, high in track; a sample is taken at each falling edge
   * - rst_n
     - in
     - asynchronous reset, active low; calibration starts on its release
   * - code[2:0]
     - out
     - output code, offset binary, two clk_logic cycles after capture
   * - cal_done
     - out
     - high once every trim is set and code[2:0] comes from conversions with the final trims,
       16 clk_logic cycles after cal_en falls, until the next reset
   * - cal_range[6:0]
     - out
     - one bit per comparator, comparator 1 in bit 0; set at the end of calibration when the
       comparator's offset lies beyond the trim reach (it still decides low at trim -16 or high
       at +15); valid while cal_done is high
   * - trim[34:0]
     - out
     - seven 5-bit two's complement trim codes, comparator 1 in bits 4:0; raising a code
       raises that comparator's threshold by one step
   * - vdd, vss
     - supply
     - 1.14 V to 1.26 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Value
     - Note
   * - Supply
     - 1.14 V to 1.26 V
     -
   * - Temperature
     - -20 C to 85 C
     -
   * - Input common mode
     - 0.20 V
     - also the buffer output and the ladder midpoint
   * - Full scale
     - 600 mV peak-to-peak differential
     - the specification's; 1 LSB is 75 mV
   * - Converter full scale, from the outer thresholds
     - 583, 563 and 605 mV peak-to-peak differential at tt, ss_cold and ff_hot
     - -2.9, -6.2 and +0.9 %. Below 600 mV at tt and ss_cold, where it misses the plan's
       -1 % to +4 % window (Doovik architecture, Budgets), so a 600 mV input over-ranges the
       converter there. The specification sets no tolerance. See `Open items`_
   * - Sampling rate
     - 1 GS/s
     - the model also converts at 1.25 GS/s

Calibration
-----------

After rst_n is released the logic waits 1024 clk_logic cycles, so that the bias has started
under every supply ramp (the start-up row allows it 1 us). It then raises cal_en, and every
comparator sees its own taps. The seven trims are searched in parallel, most significant
bit first, starting from code 0. The search runs on clk_logic divided by four. Each step
drops the first two samples after the trim changes, eight clk_logic cycles that cover the
three cycles from a trim change to the therm bit in the logic's capture register, and then
counts 15 decisions of each comparator. A majority of ones means the threshold is still too low, so the bit on trial is
kept. The search never tries code -16, so a sixth step holds every trim at its result and votes
once more. A comparator that still decides low at -16, or high at +15, has an offset beyond the
trim reach and sets its bit of cal_range. cal_en then falls, and cal_done rises 16 clk_logic
cycles later, once the code path carries conversions with the final trims (in the model the code
follows cal_en by five cycles). The calibration clock then stops. The cycle counts are those of
the logic bench, which checks them exactly on every case.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Phase
     - clk_logic cycles
     - Ends at cycle
   * - Reset synchronisers and bias wait, then cal_en rises
     - 1032
     - 1032
   * - Five search steps and the end-code check, 19 calibration-clock cycles each, then cal_en
       falls
     - 456
     - 1488
   * - Code path drained, then cal_done rises
     - 16
     - 1504
   * - Specification limit
     -
     - 4096

We took 15 votes for the comparator's noise, estimated from .noise at 0.33 to 0.50 mV rms
(model bench). With a trim step of 3.6 to 4.3 mV, noise alone leaves a vote wrong only
within about a tenth of a step of the threshold. The slice's hysteresis (0.17 to 2.4 mV in
the model bench, the threshold rising after a high decision) makes decisions near the
threshold alternate rather than repeat, and no number of votes removes it, so the search
ends within one code of the best one.

While rst_n is low every output reads zero (trim at mid-code, code 0, cal_en, cal_done and
cal_range low), from the moment it goes low and with no clock edge needed. A reset during calibration
restarts it.

Figures
-------

The table is generated by ``measure/datasheet_table.py`` (``make datasheet``). Every row
comes from the sign-off of commit a44e69a, ``.ci/run`` on a clean clone with an empty HOME on
2026-12-22. Worst is over the corners and draws, typical is tt (the median of the
draws for rows with draws). "Drawn slice" means the extracted layout of the comparator.

.. include:: datasheet_figures.rst

Power
-----

Power at tt and 1 GS/s. The analog blocks are from the settling bench of the same sign-off
(each block on its own supply source), and the total from the converter bench, which adds
the ladder and reference currents. The logic is the flow's estimate in the typical library
with therm activity 0.7.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Block
     - Power
     - Source
   * - Clock driver
     - 2.61 mW
     - settling bench
   * - Bias, with the trim reference
     - 1.20 mW
     - settling bench
   * - Buffer
     - 3.36 mW
     - settling bench
   * - Seven comparator slices
     - 11.74 mW
     - settling bench, drawn slices
   * - Ladder and references
     - 0.19 mW
     - converter total less the blocks above
   * - Analog total
     - 19.10 mW
     - converter bench (the power row)
   * - Logic after calibration
     - 2.17 mW
     - OpenROAD flow, calibration clock stopped
   * - Total
     - 21.3 mW
     - against 26 mW

During calibration the logic takes about 3.75 mW (flow estimate with the calibration clock
running, a scratch run). The power row on transistors excludes the logic, which the
converter bench runs as RTL.

Comparator noise
----------------

ngspice has no periodic noise analysis, so the comparator noise is an estimate. The model
bench runs .noise on comparator 7 with its master transparent at its threshold, integrates
the noise at the master output from 1 MHz to 100 GHz and refers it to the input by the DC
slope. It reads 0.33 to 0.50 mV rms over the corners and draws, and the model adds it to
every decision as a seeded Gaussian.

The model
---------

``model/adc_model.sv`` is a real-number model of the analog core with the same pins as the
transistors (clk, cal_en, trim in; clk_logic, therm out), so the same RTL calibrates both. For
each corner and mismatch draw the model bench first simulates the blocks with the drawn
slice, then runs the model under the calibration logic in Icarus.

* Track: the hold node follows the input with the measured track bandwidth while clk is
  high (equation 3 of the reference paper sets the minimum).
* Buffer: the output follows the held value's DC transfer (offset, gain and cubic term, from
  six held levels read at the end of hold) with the measured buffer bandwidth (equation 11).
* Thresholds: each slice's conversion threshold and calibration threshold from one DC sweep
  of the seven drawn slices, so the shift between calibration and conversion is in the
  model slice by slice.
* Trim: each slice's step from its sign bit.
* Decisions: comparator 7's hysteresis, a seeded noise from .noise, and a coin toss below a
  metastable overdrive derived from the latch time constant.

The model's offsets are DC offsets with the master transparent. Their spread is about half
the offset row's, because the latch pair's own offset and the kick of each decision are not in
them, so the model's figures before calibration are optimistic. Its metastable window is
wider than the regeneration row's figure, so its figures after calibration are, if anything,
pessimistic there.

Curves
------

.. image:: spectrum_nyquist.png

Output spectrum of the model near Nyquist after calibration (496.09375 MHz, 256 points).

.. image:: linearity.png

DNL and INL before and after calibration, from a ramp in 0.01 LSB steps.

.. image:: sndr_frequency.png

SNDR against input frequency after calibration, from ``make sndr-sweep`` outside CI.

.. image:: trim_transfer.png

Threshold shift against trim code of comparators 1, 4 and 7 on the extracted slice.

.. image:: layout_comparator.png

The drawn comparator slice.

Open items
----------

These stand in ``signoff/pending`` with their best figures.

* Converter full scale: 583, 563 and 605 mV at tt, ss_cold and ff_hot, against 600 mV
  peak-to-peak and the plan's -1 % to +4 % window (-2.9, -6.2 and +0.9 %). It is set where
  comparators 1 and 7 switch: (8/3)(t7 - t1)/g, with g the gain of T/H and buffer in hold at
  ±225 mV (1.019, 1.056 and 0.980, hold bench) and t7 - t1 the outer tap difference (222.8,
  222.9 and 222.5 mV, mean of the model bench's 40 draws at each corner). It is an estimate,
  because g is read at ±225 mV and the comparators switch at ±211 to ±227 mV. The
  transistor SNDR and missing-code rows, whose 117.1875 MHz sine is 600 mV peak-to-peak, are
  met with it.
* The full_scale row reads the gain error of T/H and buffer at ±300 mV, beyond the outer
  thresholds, where the buffer compresses, so it does not set the converter's full scale. It
  reads +1.52, -0.78 and +5.06 % and misses the plan's window at ff_hot. The gain spreads
  with Id/gm over temperature, and three recorded attempts did not close it.
* Comparator hysteresis on the drawn slice: 1.92 mV at tt and 2.53 mV at ff_hot against
  1.5 mV (0.47 mV at ss_cold). Calibration and the model carry it, and the model rows are
  met with it.
* Saturation margin of the slice: the master input pair is in triode in hold, and on the
  drawn slice the bench also counts devices while they switch (-129 to -243 mV).

Stretch rows that are printed and missed: the comparator's memory of a full-scale sample
(4.1 mV at ss_cold against 0.5 mV) and the SFDR near Nyquist (23.91 dBc on draw 22 at
ss_cold against 24 dBc, 25.42 and 26.17 dBc worst at tt and ff_hot). The SNDR at 1.25 GS/s
(19.04 dB worst) is met.

The crossings of the specification's ranges (slow and cold, fast and hot at low supply) were
run on the drawn slice for the codes, calibration-mux and trim benches before the ladder was
shaped, and have not been run again since (doc/crossings.rst).
