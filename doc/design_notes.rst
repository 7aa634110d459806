Design notes
============

Each note is a failure we met while sizing the first cut, with its cause and the fix taken.
Figures name the bench and corner that produced them. Runs marked "scratch" were made with
``signoff sim`` on a working copy during the design and are not repeated in CI.

Bias
----

Five-transistor OTA in triode at ff_hot
   The first OTA was a PMOS pair with an NMOS mirror load. At ff_hot vbp must sit near
   0.72 V, while the pair's common source sits near 0.9 V, so the output-side input device
   had only 0.2 V across it and went into triode. The loop then held the reference node
   52 mV above t4 (scratch DC run, ff_hot). We changed to a symmetrical OTA (three mirrors),
   whose output swings to within a saturation voltage of either rail. The loop error is now
   4 % at tt and 7 % at ff_hot (scratch DC run), set by channel-length modulation in the
   long output mirrors. It moves every tail by the same ratio and is left for now.

Trim reference lost in a subtraction
   The first trim reference mirrored both replica drain currents (about 50 uA each) and
   subtracted them to get a 9 uA difference. A few percent of Vds mismatch in the mirrors then
   became 25 % of the result, and the unit current came out at 2.3 times its design value
   (scratch DC run, tt). We now take the difference at the replica's own drain node, as in a
   five-transistor amplifier, and sink it into a small diode sized for the same current
   density as the reference diode, so both mirror devices see the same Vds. The error at tt
   is 5 %.

Comparator slice
----------------

Trim reach close to its limit
   With a 1:5 mirror from the trim reference, the trim bench gave a 3.25 mV step and a
   48.5 mV reach on comparator 4 at tt (scratch run), too close to 48 mV. The replica pair
   compresses on half a segment and the mirrors lose a little, so the step sat under the
   3.75 mV design value. We changed the mirror to 1:4. After the slice was resized (below),
   the trim bench gives a reach of 50.5, 56.6 and 62.7 mV and a largest step of 3.50, 3.90
   and 4.37 mV at ss_cold, tt and ff_hot (scratch runs).

Offset far above the estimate
   The first slice, with 0.5 um2 latch devices, gave an offset sigma of 12.6 mV at tt
   (offset bench, 40 samples, scratch). A DC run split by stage showed 3.4 mV at the
   preamplifier and 6.4 mV at the master output in track mode, so the latches dominated.
   A pair-mismatch bench then showed that the kit's PMOS matching is well above the
   2.2 mV um that the budget assumed: 4.8 mV for 15 x 0.13 um, 3.1 mV for 10 x 0.2 um,
   3.4 mV for 5 x 0.4 um and 7.4 mV for 4 x 0.13 um (16 samples each, tt, at the
   preamplifier's current density). Enlarging the master's cross-coupled pair cut the
   clocked offset most (8.9 to 4.0 mV in one step), which shows that its mismatch acts
   at the start of regeneration with little help from the preamplifier gain of 1.25.

Memory of the previous decision
   After a -300 mV cycle, comparator 4 needed about 40 mV of overdrive to decide a positive
   input correctly (scratch transient, tt). The preamplifier (2.5 kohm into about 50 fF) and
   the master (3.3 kohm, about 50 fF) each had time constants over 100 ps against a 500 ps
   hold phase, and the master starts each hold from its latched 0.5 V swing. With resistive
   loads to ground the gain of a stage depends only on gm/Id and its output common mode, so
   we raised the currents and lowered the loads at the same common mode: 2 x 200 uA into
   1.25 kohm in the preamplifier and 300 uA into 1.67 kohm in the master. That brought the
   overdrive needed down to between 4 and 10 mV.

Speed against offset
   Large master pairs slowed regeneration, so the final slice keeps a 1.6 um2 master input
   pair, an 8 x 0.13 um cross-coupled pair and 4 um2 preamplifier devices at L = 0.2 um,
   which matched best per area. The offset sigma over 40 samples is 7.9, 5.7 and 11.2 mV
   at tt, ss_cold and ff_hot (sign-off run of 2026-12-20). The ff_hot figure is close to
   the 12 mV limit and leaves little margin for the extracted slice. We expect the weaker
   regeneration at ff_hot (lowest gm/Id in the latch) to be the cause, but the split by
   stage has not been run at that corner yet.

Slow regeneration and the logic sampling point
   The master's loop gain is gm R = (gm/Id) Vcm, about 2 at 0.25 V of common mode, so it
   regenerates slowly, and the preamplifier's swing after the T/H returns to track couples
   back through the master input pair's Cgd. A small input is therefore often still small
   when the clock falls. The slave then latches it and regenerates during the low phase, so
   the slice output is valid about 200 ps after the clock falls rather than at it. The codes
   and converter benches show the whole converter working at tt with this timing.

Clock driver
------------

Return to track lost in the first delay line
   The first delay for the rising edge of clk_th (three inverters at L = 0.5 um) was about
   500 ps slow and overlapped the next clock edge, so clk_th never rose (scratch settle run,
   tt). Two minimum-length inverters replaced it.

Return-to-track margin eaten by the latch clock load
   The seven slices put 168 um of PMOS switch gates and 60 fF of wire on each latch clock.
   With the first drivers the T/H returned to track only 13 ps after the master closed at
   ff_hot (scratch settle run). Larger latch drivers and the stages before them give 65 ps
   at ff_hot, 85 ps at tt and 116 ps at ss_cold, at 1.63 mW for the driver at tt.

Track-and-hold and buffer
-------------------------

Bench started in hold
   Started with the clock low, the first return to track kicked vbp by about 50 mV and the
   bias took about 50 ns to recover, so the buffer's output common mode read 0.29 V early in
   the run. The settle bench's clock now starts high, so the operating point is taken in
   track.

Track bandwidth after raising Cs
   Raising Cs from 337 to 490 fF exposed more of the buffer's input capacitance and the
   track bandwidth at ss_cold fell to 2.57 GHz (settle bench, scratch). Widening the switch
   from 20 to 24 um brought it back to 2.83 GHz.

Kickback from the slices
   With seven real slices as load, the buffer output creeps during hold from the slices'
   kickback, and the settling error rose from about 0.1 mV (with a stand-in load) to 1.8 mV
   at tt and 2.7 mV at ss_cold. An RC filter on the buffer's tail gate did not change it and
   doubled the ripple on vbp, so it was taken out. The error is well inside 7.5 mV.

Held common mode sits low (open)
   Charge injection and clock feedthrough pull the held nodes down by 57, 40 and 70 mV at
   tt, ss_cold and ff_hot (settle bench, scratch). At ff_hot the pair device whose gate is at
   the bottom of the swing then leaves saturation. Tying the pair's bulk to vdd cost 7 % of
   gain and headroom at ss_cold without helping, so it was reverted. This is not fixed.

Buffer gain spread (open)
   The buffer's gain at the outer thresholds is 0.96, 1.00 and 0.91 at tt, ss_cold and
   ff_hot, so the input-referred full scale, T/H included, is +2.9 %, -1.0 % and +10.6 %
   against the plan's -1 % to +4 %. About half the degeneration is 1/gm, which does not
   track rppd, and the low held common mode compresses the gain at ff_hot. A 260 um pair left
   the spread near 9 %. The converter bench still meets its rows at ff_hot (19.82 dB in
   the sign-off run of 2026-12-20), but the model rows near Nyquist will see this, and the model must take the
   buffer's transfer at each corner.

Buffer linearity (open)
   Across the outer thresholds the buffer's INL is 2.5 to 2.7 mV (0.033 to 0.036 LSB),
   against the plan's 0.02 LSB for the T/H and buffer together. With the output common mode
   at 0.20 V and a 0.15 V swing, the current swing is fixed at 75 % of the bias, so only more
   degeneration, at lower gain, would reduce it.

Benches
-------

Control-language conditions that read false
   An ``if`` on an expression of node voltages in an ngspice control block read false
   without an error, so the first calibration-mux bench never found a flip code. The
   decision is now computed into a vector first and the ``if`` tests that vector.

Device currents lost on reset
   In the start-up bench the ``save`` of the reference device's current was cleared by the
   ``reset`` between the two ramps, so the current read as a scalar and the measure failed.
   The ``save`` now follows each ``reset``.

Checks that could not fail
   Four benches passed on a broken circuit. A slice that never flips ended every offset
   search at the window edge and read a sigma of about 0.4 mV, a bias with its OTA inputs
   swapped settled at -157 pA and printed a start-up time, a code bit at half the supply
   read as a valid code, and a loop of the wrong sign read a phase margin of 270 deg. Each
   bench now refuses its own failure. The start-up bench prints no figure when the reference
   node ends more than 20 % away from t4 (the swapped OTA gives a ratio of 4.5e-6, scratch
   run at tt). The stability bench prints no phase margin when the margin reads above
   180 deg or the loop gain at DC is under 0 dB (the swapped OTA gives -43.9 dB and no unity
   crossing; the loop formula with its sign inverted reads 266 deg; both scratch runs at tt).
   The codes bench and the converter record treat a bit more than 10 % of the supply away
   from both rails as an error, bit by bit, because a half-level top bit summed into a code
   reads as code 2.

Spectrum plot without a known answer
   The plot's frequency axis and levels had no test, so a halved axis or 20 log of power
   passed every test, and a 100-line record was plotted and titled. The axis and levels now
   come from one function with known-answer tests (a full-scale tone in bin 15 of 128 at
   117.1875 MHz and 0 dBFS, a half-amplitude tone at -6.02 dBFS), and the plot refuses a
   record of the wrong length. ``make sine`` now ends with the status of its sign-off run.

