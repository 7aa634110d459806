Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the
plan, and the first circuit was reviewed again as netlists and waveforms once it converted
at every corner. The tables give each failing case, its severity, the fix, and the test or
run in this project that covers it. A finding marked "not covered yet" has no run behind it
in this project so far.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - T/H switch at ss_cold, 1.14 V, with a 0.30 V input common mode: at the top of the
       swing the drive is 0.05 V and the track bandwidth falls under the 0.88 GHz that the
       track bandwidth equation needs.
     - serious
     - Input, buffer output and ladder at 0.20 V, leaving about 0.15 V of drive at the top
       of the swing.
     - settle bench at every corner prints ``track_bw_ghz`` with the input at 0.35 V:
       2.83 GHz at ss_cold, 3.72 at tt, 4.29 at ff_hot, against 0.88 GHz (sign-off run
       of 2026-12-20). The model's use of it and the crossing run slow and cold are not
       covered yet.
   * - R2
     - Buffer with split tails: no common mode kept the tail in saturation at ss_cold and the
       bottom-gate device saturated at ff_hot.
     - serious
     - One tail with Rs/2 in each source leg, input and output at 0.20 V.
     - settling row: 2.73 mV at ss_cold, 0.89 mV at ff_hot against 7.5 mV (same run).
       The crossing run fast and hot at 1.14 V is not covered yet. The buffer's gain still
       spreads from 0.91 to 1.00 over corners; see the design notes.
   * - R3
     - Common modes set by I R from a constant-gm bias move by 2x over corners and put the
       buffer in triode at ff_hot.
     - serious
     - Every tail copies V(t4)/R_ref from an OTA loop, so every I R drop is a resistor
       ratio times a bench voltage.
     - bias_stability (86 to 88 degrees) and startup (0.10 to 0.12 us) rows at every
       corner; converter rows at every corner (same run).
   * - R4
     - Trim step from a constant-gm bias spreads by 2x over corners, so the reach fails at
       ss_cold and the step at ff_hot.
     - serious
     - Trim unit from a replica preamplifier pair driven by half a ladder segment.
     - trim_range and trim_step rows at every corner on comparators 1, 4 and 7: reach 50.5
       to 62.7 mV, step 3.50 to 4.37 mV (same run), a spread of 1.25 where the plan
       expected 1.2.
   * - R5
     - Threshold-error terms add to 0.177 LSB, over the 0.15 LSB limit.
     - serious
     - Budget rebuilt to 0.143 LSB with a step of at most 4 mV.
     - dnl and inl rows on the model, 40 draws at every corner. The buffer's compression
       alone took about 0.06 LSB of the budget, so the ladder is shaped against it (design
       notes, Buffer linearity seen through calibration).
   * - R6
     - Signal on one pair and reference on the other saturates the outer comparators'
       preamplifiers.
     - serious
     - vinp against t_k and vinn against t_(8-k), output common mode held at the ladder's.
     - trim rows on comparators 1, 4 and 7 at every corner; offset row on comparator 7
       (5.7 to 11.2 mV sigma, same run).
   * - R7
     - A 300 ohm ladder fed through 10 ohm loses 6 % of its span and over-ranges a
       full-scale input.
     - serious
     - 2 kohm ladder (1 % loss), full scale meant to be centred 2 % high (D14 gives where it
       lies).
     - codes and converter benches feed the ladder through 10 ohm and 1 nH at each end;
       the ladder reads 2.0 kohm at tt. sndr_nyquist row on the model with the same feeds.
   * - R8
     - Calibration ran on a bias that had not started.
     - serious
     - The state machine waits 1024 cycles after reset release; start-up is checked with
       100 ns and 10 us ramps.
     - startup row (both ramps); the logic bench checks that cal_en rises only after 1024
       clk_logic cycles; cal_cycles row on the model, 40 draws at every corner.
   * - R9
     - A one-cycle 7-input ones count misses 1 ns in the slow library.
     - moderate
     - Two-stage ones count on one edge of clk_logic.
     - setup_slack and hold_slack rows from the stock flow at the slow and fast corners with
       the 5 % derate. The calibration runs on clk_logic divided by four, which also stops
       after calibration.
   * - R10
     - CI time of 400 to 680 CPU-minutes.
     - serious
     - Model runs from DC sweeps; a CPU budget a bench; CI within 45 minutes.
     - CI time per bench is written in each landing's notes. The first whole sign-off
       took 24 minutes on 8 cores (159 CPU-minutes). With the drawn slice in every bench and
       the model's 120 draws, CI takes longer than the plan's 45 minutes; the project lists
       it in signoff/pending.
   * - R11
     - Buffer load of 600 fF on 133 ohm leaves a 1.2x bandwidth margin.
     - moderate
     - 2 um2 preamplifier devices and at most 100 fF of wiring, 400 fF on 150 ohm.
     - settling row with seven real slices as load. The load and bandwidth (4.4 to
       4.9 GHz over corners) are written beside the buffer's devices.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - No bench runs the transistor slices in calibration mode, so a crossed calibration mux
       would pass every row and calibrate each comparator against minus its threshold.
     - serious
     - A row on the transistor slices with cal_en high.
     - cal_mux row (calmux bench, every corner): the trim code at which each of the seven
       slices flips through its own taps must match the code at which it flips through the
       signal path with the same input. The crossed_cal_mux fault plants the crossed mux.
   * - S2
     - The model would omit the static errors that calibration cannot remove (buffer
       transfer, tap errors, calibration-to-conversion shift), so DNL, INL and SNDR could pass
       falsely.
     - serious
     - The model takes each draw's tap voltages for both thresholds and calibration inputs,
       the buffer's DC transfer at its corner, and the measured calibration-to-conversion
       threshold shift.
     - not covered yet: the model is not built. The rule stands in the pending list.

Review of the first circuit
---------------------------

The first converter on transistors was read as netlists and as waveforms, with short runs on
copies of the benches at the three corners, the trim bench under mismatch and the converter
records measured again with an independent sine fit. Rows named below are in the project's
configuration of the converter and run at every corner unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Comparator hysteresis: the slave's swing couples back into the master, so a slice's
       threshold moves 2 to 4 mV towards its last decision and calibration votes are not
       independent.
     - serious
     - Slave opened about 100 ps after the master on a local delay, slave cascodes shut
       while it holds, master and cascode nodes equalised at the start of track, separate
       tail bias for slave and output stage.
     - hysteresis row (max 1.5 mV, the calibration budget's share for decision noise),
       hysteresis bench on the extracted slice. The design target of 0.5 mV is missed at
       ss_cold (1.22 mV on the schematic before the preamplifier reset of S1). On the
       extracted slice the row itself is missed at tt (1.97 mV) and stands in
       signoff/pending; see the design notes. The model bench measures comparator 7's
       hysteresis at every corner and draw, and the model applies it to every decision.
   * - C2
     - Slow regeneration: the smallest overdrive that reaches the logic in time is 5.6 to
       6 mV, and a band of about 0.08 LSB around every threshold is decided late.
     - serious
     - clk_logic taken from clk_latch, late in the slave's held window; master isolated from
       the preamplifier during regeneration; stronger output stage.
     - regeneration row (max 1 mV), regeneration bench on the extracted slice, which also
       prints the latch time constant and the setup margin at the flip-flop for 1 mV and
       10 mV of overdrive. It prints no hold margin; S9 below gives one from a scratch run.
       The model bench measures the latch time constant at every corner and draw, and the
       model treats smaller overdrives as unresolved.
   * - C3
     - Master, slave and output tails in triode at every corner; vbp ripples 7 to 12 mV.
     - serious
     - Local low-density tail bias in each slice, local MIM decoupling of vbp and the tail
       diodes.
     - slice_saturation row (min 50 mV), saturation bench. Not met: the master input pair is
       25 mV into triode in hold at ss_cold and ff_hot; listed in signoff/pending with three
       recorded attempts in the design notes. Crossing runs (doc/crossings.rst).
   * - C4
     - Held common mode steps -64 to -92 mV at the sampling edge, putting a buffer device in
       triode at ff_hot.
     - serious
     - Shorted injection dummies at 0.42 of the switch on a local inverted clock; buffer
       pair's well at vdd; low-density buffer tail.
     - buffer_saturation row (min 50 mV), hold bench, which also prints the held
       common-mode step. Crossing runs (doc/crossings.rst).
   * - C5
     - Full-scale gain in hold 0.94, 0.975 and 0.863, so the input-referred full scale is up
       to 16 % high at ff_hot; buffer INL 0.045 to 0.05 LSB.
     - serious
     - C4 fixed first; degeneration and Cs resized. The buffer's held transfer (gain, cubic
       term) is measured for the model at every corner and draw, and the ladder is shaped
       against its compression.
     - full_scale row (the plan's -1 % to +4 %), hold bench, which reads the gain of T/H
       and buffer at ±300 mV and not the converter's full scale (D14). Not met at ff_hot
       (+4.85 % on the schematic, +5.06 % with the extracted slices) or at three crossings;
       the analysis and three attempts are in the design notes and the row is in
       signoff/pending.
   * - C6
     - Preamplifier gain 1.14 to 1.42, offset sigma 11.24 mV at ff_hot before layout.
     - serious
     - NMOS sinks take half of the pair current, so larger loads give a gain of 1.5 to 1.75.
     - offset_sigma row on the extracted slice (40 samples); the split by stage at ff_hot is
       in the design notes.
   * - C7
     - Trim rows hold only without mismatch: reach 46.7 mV at ss_cold and a 5.35 mV carry
       step at ff_hot under mismatch.
     - serious
     - Four replica pairs on a whole segment; 32 unit sources, each its own device, drawn
       as one common-centroid array.
     - trim_reach_mismatch and trim_carry_mismatch rows (14 samples a corner), trim_mismatch
       bench; slice_trim_step in the slice's own configuration.
   * - C8
     - Trim DAC common mode moves with the code; off switches load the two sides unequally.
     - moderate
     - Every unit steered between the two loads, with a half-step unit, so the load
       current is constant.
     - trim_range and trim_step rows. The hysteresis and regeneration benches run at code 0
       only: they are not covered at the trim extremes yet.
   * - C9
     - Bench checks that cannot fail: offset, start-up, codes and stability each passed a
       broken circuit.
     - serious
     - Each bench refuses its own failure (a search within two steps of an edge, a bias away
       from V(t4)/R_ref, a bit away from both rails, a loop of the wrong sign).
     - Each failing case was tried once and is recorded in the design notes.
   * - C10
     - The settle bench's worst hold is the last one in its window.
     - moderate
     - The bench covers the whole walk from a peak to a zero crossing in seven phase-advanced
       segments.
     - settling row.
   * - C11
     - Missing loads on clk_th, clk_logic and therm; the offset bench's clock driver drives
       one slice; no timing margin is printed.
     - moderate
     - Wire and flip-flop pin loads in adc_core; seven slices' clock load in the slice
       benches; therm captured straight into flip-flops.
     - regeneration row and its printed setup margins. The hold margin is not printed by any
       bench (S9).
   * - C12
     - No transistor figure for the shift between calibration (taps at the slice) and
       conversion (through T/H and buffer).
     - moderate
     - The shift is measured per comparator at every corner, as a common-mode part and with
       kickback at the decision.
     - shift bench (printed figures); the model takes each slice's calibration and
       conversion thresholds from one DC sweep at every corner and draw, so the shift is in
       every model row. The kickback part at the decision is in the shift bench only.
   * - C13
     - The spectrum plot has no known-answer test, plots a 100-line record, and ``make
       sine`` drops its run's exit status.
     - moderate
     - Known-answer tests, a record-length check, and the exit status kept.
     - pytest (``make test``).
   * - C14
     - Code outputs are unknown from time zero to the first clock edge under reset.
     - moderate
     - Every output is gated by rst_n, so it reads zero as soon as rst_n is low, with no
       clock edge.
     - reset_unknowns row (Icarus reset test, which printed 15 unknown outputs on the
       earlier logic).

Review of the changed slice
---------------------------

The slice's architecture changed in the repairs above (cascoded master with equalisers, a
delayed and cascoded slave, local bias, bleed sinks, a steered trim DAC, a replica trim
reference and clk_logic from the latch clock). Before it was drawn, one reviewer who had only
the specification and the changed netlists worked concrete cases through it at the worst
corner, with hand figures from the kit's model cards and short scratch runs of one slice and
of the whole core at tt. No mismatch was simulated in that review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - 1 mV right after a full-scale sample of the other sign is decided wrongly at every
       corner: the preamplifier output still carries the previous sample (110 to 130 ps)
       when the master starts, 2.7 to 3.8 mV input-referred.
     - major
     - An NMOS shorts po and pn while clk_latch is high. Memory after full-scale samples
       1.31 mV on the schematic at tt (2.63 before); 0.94 mV at tt and 4.1 mV at ss_cold
       on the extracted slice.
     - full_scale_memory row of the hysteresis bench (a stretch row, target 0.5 mV, still
       missed); regeneration row, which searches the threshold after a full-scale sample.
   * - S2
     - The equaliser lasts 175 to 300 ps, not about 100 ps as the comments said; the slave
       opens 81 to 142 ps after clk_latch.
     - minor
     - Comments corrected to the measured delays.
     - Nothing runs on a comment; the delays come from the reviewer's scratch runs.
   * - S3
     - For a small input the slave opens while the master has grown only about five times;
       it still copies the right sign and its kick is under 0.1 mV at the master.
     - none
     - Comment no longer says the master has regenerated when the slave opens.
     - regeneration row.
   * - S4
     - Master tail 114 mV across it against 129 mV of saturation voltage for 20 ps at each
       clock crossing at ss_cold; slave tail 21 mV of margin at the balanced point.
     - minor
     - Check the tails on the extracted slice.
     - slice_saturation row on the extracted slice (pending, see the design notes).
   * - S5
     - Trim reach and step with one unit off by its sigma: the carry step moves 0.04 mV; the
       trim DAC comment said 2c + 1 units.
     - none
     - Comment corrected.
     - trim_range, trim_step, trim_reach_mismatch and trim_carry_mismatch rows.
   * - S6
     - The trim step spreads 18 % from ss to ff because the replica tail comes straight from
       vbp while the slice tails use the local mirror; a hand 3 sigma estimate puts the
       +15 code reach at ss near 47 mV.
     - minor
     - Not changed.
     - trim_reach_mismatch row (14 draws of three slices a corner). Not covered beyond
       those draws.
   * - S7
     - In calibration the threshold error grows to 3.9 mV at ff_hot when the input common
       mode is 0.12 V; at the buffer's 0.16 to 0.20 V it is under 0.7 mV.
     - minor
     - The datasheet must state the common-mode window.
     - cal_mux row at 0.20 V. Not covered yet: the datasheet is not written.
   * - S8
     - Kickback into the taps and the input: 2 mV on t1 - t7 at ss_cold, only while that
       comparator is far from its threshold.
     - none
     - None.
     - shift bench (kickback at the decision).
   * - S9
     - clk_logic rises 27 to 52 ps after the slave reopens, not before as the comments said;
       hold slack at the flip-flop 319 ps or more, setup slack 477 ps or more.
     - minor
     - Comments corrected; the hold margin rests on the slow slave path.
     - Setup margin printed by the regeneration bench. Hold margin not covered by a bench.
   * - S10
     - Start-up of the local bias and the bias loop with its new load.
     - none
     - None.
     - startup and bias_stability rows.

Review of the drawn slice, the model and the logic
--------------------------------------------------

The landing with the drawn slice, the model, the calibration logic and its flow was read as
netlists, layout, RTL and model code, with short runs at tt on copies: the hysteresis bench
with chosen couplings removed from the extracted slice, the model bench with every figure
recomputed by independent code, the logic bench on mutants, timing sessions on the flow's
layout and profiles of the converter, offset, trim and model decks.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Hysteresis of the drawn slice, 1.92 mV at tt and 2.53 mV at ff_hot against 0.14 mV on
       the schematic. mp couples 3.41 fF to po and mn 3.35 fF to pn along 51 um of side-by-side
       metal 3 risers, so the master's reset swing pushes po - pn against the last decision.
     - serious
     - Not fixed yet. Rpo and Rpn must move beside the preamplifier, and the remaining 1.25 mV
       must still be found.
     - hysteresis row on the extracted slice at every corner, which stands in the pending list.
       The fix is not covered yet.
   * - D2
     - Tracks are mirrored only in their risers: po carries 47.4 fF of wiring and pn 42.5 fF,
       sp 13.2 um of channel track and sn 0.8 um, ts is routed on one side only.
     - serious
     - Not fixed yet. A mirrored sink row and mirrored tracks for every differential net and
       tail.
     - Not covered yet. The printed list of mirror-pair capacitance differences does not exist
       yet. offset_mean (stretch) prints the mean offset on the extracted slice.
   * - D3
     - The preamplifier is slow on the drawn slice (po and pn run the whole slice height,
       about 170 ps of decay), so full-scale memory reads 1.125 mV against 0.5 mV.
     - serious
     - Not fixed yet. It follows the D1 placement.
     - full_scale_memory (stretch, printed) and regeneration rows on the extracted slice. The
       fix is not covered yet.
   * - D4
     - The saturation row counts slave and output pairs while they switch and samples a 25 ps
       grid, so it cannot tell a tail in triode from a latch doing its job.
     - moderate
     - Not fixed yet. Instants from events, by device role.
     - slice_saturation row, which stands in the pending list. Not covered yet.
   * - D5
     - Every finger of the drawn slice was its own device in the extracted netlist, 3 to 5
       times slower than the schematic. Fingers merged as ng = N lose the kit's outer gate
       fringe, which it divides by ng.
     - serious
     - The sign-off simulates Magic's netlist with the fingers of each schematic instance
       merged as ng = 1 and m = N (``make extracted``), every capacitor kept. The shortfall on
       the schematic blocks is quantified in the design notes and left in the schematics.
     - the slice's short benches at tt on both netlists, equal within their resolution, and
       the settling bench, 0.11 mV apart through a decision pattern of two slices, and a
       scratch run of settle and hold with the full fringe at every corner (design notes,
       "Every finger extracted as its own device" and "Gate fringe of multi-finger devices");
       LVS and the layout faults in the sign-off of 0f61c16.
   * - D6
     - CI took 96 of its 120 minutes on 8 cores. ngspice cut trtol to 1 in every deck with an
       XSPICE device, and the searches re-read the kit with ``reset`` at every step.
     - serious
     - ``set xtrtol=7``, ``alter`` on the sources in every search and the other bench changes
       in the design notes, each shown to move no figure beyond its resolution.
     - CI time (30 minutes on 8 cores, 191 CPU-minutes) and the CPU table of every bench and
       fault from the sign-off of 0f61c16 in the design notes ("Sign-off run time").
   * - D7
     - The model's draw n mixes two draws: the threshold deck and the dynamics deck
       instantiate different blocks in different orders, and the kit's mismatch stream follows
       instance order. The dynamics deck loads the buffer with a typed 363 fF.
     - serious
     - Not fixed yet.
     - Not covered yet.
   * - D8
     - The model's thresholds are DC offsets with the master transparent, 2.90 mV sigma against
       6.51 mV clocked, so DNL and INL before calibration read 0.15 to 0.19 LSB where about
       0.4 LSB is expected, and the clocked shift between calibration and conversion is left
       out.
     - serious
     - Not fixed yet.
     - Not covered yet. The datasheet states that the figures before calibration are
       optimistic.
   * - D9
     - model_agreement cannot fail for real model errors: a 10 % gain error reads 0.86 dB
       better and a slice 20 mV off moves SNDR by 0.13 to 0.62 dB.
     - serious
     - Not fixed yet. A row of differing codes between the transistor and model records.
     - Not covered yet.
   * - D10
     - The model's buffer settles 280 times better than the circuit (0.0095 mV 250 ps into
       hold against 1.44 to 2.71 mV), and several parameters are typed stand-ins.
     - moderate
     - Not fixed yet.
     - Not covered yet.
   * - D11
     - The logic bench accepted any trim within one code of the expected one, so a search that
       skips its last step (every even code one high, 1336 cycles) and a majority of 14 (a 7 to
       7 tie counted high) both passed with 0 failures.
     - serious
     - Each trim is judged from its residual: the code found reads high and the next code low
       within half the hysteresis plus four noise sigma, with the range ends judged on their
       inner side. A directed vote test with 6, 7, 8, 9 and 15 ones. Exact cycles of cal_en
       (1032) and cal_done (1504).
     - logic_bench row and the planted fault search_skips_last_step (30 failures). A majority
       of 7 of 15 and 14 votes were tried once on copies (22 and 38 failures).
   * - D12
     - The first 4 codes after cal_done came from decisions on the calibration taps (5 5 4 4 7 7
       with the input at code 7).
     - moderate
     - cal_done rises 16 clk_logic cycles after cal_en falls. The code follows cal_en by 5
       cycles in the model.
     - logic_bench row. Every case holds the input at code 0 and checks the first 8 codes from
       cal_done on. A copy with cal_done 4 cycles after cal_en failed it in all 9 cases.
   * - D13
     - A comparator beyond the trim reach ended at -16 or +15, but -16 was never tried, so 60 mV
       (in reach) and 70 mV (beyond it) read alike and no pin told them apart.
     - moderate
     - A sixth step holds every trim at its result and votes again. cal_range[6:0] is set when
       the end code still decides outwards.
     - logic_bench row. beyond_reach checks every flag set, trim_limit_high checks that the
       flags of the in-reach comparators at -16 stay low, and the vote test checks set and
       clear at both ends (cal_range held low on a copy: 8 failures). The reset_unknowns row
       covers the new pins.
   * - D14
     - An ideal quantiser fits the transistor records at 98 to 107 % of full scale, while the
       hold bench implies 95.2 to 100.8 %, and the model samples on the ideal edge.
     - moderate
     - Datasheet corrected; model not yet.
     - Full scale (8/3)(t7 - t1)/g, hold bench's gain at ±225 mV, model bench's outer taps:
       583, 563 and 605 mV (sign-off of a44e69a); gain at ±300 mV had overstated it. Model
       edge not covered yet.
