Design notes
============

Each note is a failure we met while sizing the converter, with its cause and the fix taken.
Figures name the bench and corner that produced them. Runs marked "scratch" were made on a
working copy during the design and are not repeated in CI. "Design runs" are ``signoff sim``
runs of the project's own benches on the schematic during the second pass (2026-12-21),
before the slice was put back as drawn; CI repeats those benches on the extracted slice.
Notes marked "open" describe a target that is still missed.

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
   and converter benches showed the whole converter working at tt with this timing, but with
   no margin; the second pass below moved the logic's sampling edge.

Hysteresis from the slave
   A slice held its threshold 2 to 4 mV towards its last decision, because the slave's
   latched swing reached mp and mn through its input devices when it opened, the master
   kept a trace of the last decision, and the output stage's swing moved the tail bias that
   the preamplifier shared. The slave now opens only on a local copy of the latch clock
   delayed by about 105 ps (80 to 140 ps over corners), when a large input has regenerated
   in the master and a small one has only started, and its input pair reaches sp and sn through cascodes that are shut while it holds. Two
   mirrored series equalisers short mp, mn and the master's cascode nodes at the start of
   every track phase. A first version with one shared tail diode still moved the
   preamplifier's common mode with the last decision, so the slave and output tails now
   have their own diode (vbs). The hysteresis is 0.23, 1.22 and 0.19 mV at tt, ss_cold and
   ff_hot (hysteresis bench, design runs) against a design target of 0.5 mV. At ss_cold the
   slave opens after only about 1.5 latch time constants and its kick is less attenuated.
   Three recorded attempts (all at tt): the delayed slave and master reset alone gave
   4.3 mV, adding the separate slave bias and the slave cascodes gave 0.15 mV, and resizing
   the master for headroom gave 0.70 mV; the final sizes give the figures above. The
   hysteresis row holds 1.5 mV, the share of the calibration budget for decision noise.

Preamplifier swing during regeneration
   After the T/H returned to track, the preamplifier's swing reached mp and mn through the
   master input pair's Cgd while the master regenerated, and small decisions were lost. The
   input pair now reaches the latch through PMOS cascodes gated by clk_latch, which are off
   while the master regenerates, so the swing stops at the cascode nodes (qp, qn).

Decisions arriving after the logic sampled
   The logic sampled therm 50 ps after clk fell, while small decisions were still
   regenerating in the slave, and therm and clk_logic drove ideal loads. clk_logic is now
   buffered from clk_latch and rises 110 to 190 ps after it, just after the slave reopens
   and at least 300 ps before the new decision can reach therm, clkb_latch falls ahead of clk_latch rising so the master starts sooner, and the output
   inverters are stronger. therm carries 20 fF of wire and a flip-flop D pin, and clk_logic
   50 fF of wire and 16 clock pins (pin values from the kit's typical library). The
   regeneration bench finds every overdrive it tries, down to 0.055 mV, in time, with 413,
   303 and 428 ps to spare at 1 mV at tt, ss_cold and ff_hot (design runs). The logic
   captures therm in flip-flops before it counts, because an adder ahead of the first
   flip-flop would take about 0.3 ns of that margin in the slow library.

Latch tails in triode
   Tails copied straight from vbp run at 6 uA/um and saturate only above about 0.22 V, and
   the slices' kicks landed on the shared vbp. A local NMOS mirror in each slice now sets
   every tail at about 1 uA/um and L = 0.5 um, which saturates them about 80 mV lower, and
   vbp, the two tail diodes and the mirror node have local MIM capacitors.

Master input pair in triode in hold (open)
   The master's cascodes cost its input pair headroom, because the pair and its cascode
   share about 0.6 V and the cascode gate cannot go below ground. The smallest saturation
   margin in the slice is -10.6, -25.5 and -24.9 mV at tt, ss_cold and ff_hot (saturation
   bench, design runs), on the master input pair in hold, against a 50 mV target. Three
   recorded attempts: a 20 um input pair with 12 um cascodes gave -36 and -129 mV at
   ss_cold and ff_hot, 24 um cascodes gave -31 and -71 mV, and cascodes at L = 0.2 um gave
   -41 and -78 mV. Removing the cascodes gains 8 mV at ss_cold but raises the hysteresis at
   tt to 3.2 mV, so they stay. The slice_saturation row stands in the pending list.

Memory of a full-scale sample (open)
   In the review of the changed slice, a 1 mV input right after a full-scale sample of the
   other sign was decided wrongly at every corner, because the preamplifier output
   (1.75 kohm into about 70 fF, 110 to 130 ps) still carried the previous sample when the
   master started. An NMOS (2 x 0.13 um) now shorts po and pn while clk_latch is high, when
   the master's cascodes isolate it from them. On the schematic at tt this took the memory
   after full-scale samples from 2.63 to 1.31 mV and the hysteresis from 0.23 to 0.14 mV
   (hysteresis bench, ``signoff sim --schematic``). On the drawn slice with its final delay
   chain the memory is 0.94 mV at tt and 4.1 mV at ss_cold (same bench on the extracted
   slice). The 0.5 mV target for the memory after full-scale samples is still missed; that
   row is a stretch row.

Preamplifier gain
   Loads to ground limit the gain to about gm/Id times half the load drop, 1.25 at tt. NMOS
   sinks now take half of each pair's current from the loads, so 1.75 kohm loads sit at the
   same 0.27 V common mode, and the gain is 1.65, 1.76 and 1.48 at tt, ss_cold and ff_hot
   (scratch AC runs at comparator 7's taps).

Offset by stage at ff_hot
   The offset sigma over 40 samples is 6.17, 4.76 and 8.47 mV at tt, ss_cold and ff_hot on
   the schematic (offset bench, design runs), with means of -0.49, -0.52 and -0.59 mV. At
   ff_hot, switching the kit's mismatch off outside one group at a time gave 3.6 mV for the
   preamplifier, 11.8 mV for the master and 0.7 mV for everything else (12 draws each,
   scratch, so a wide estimate). The master's cross-coupled pair at L = 0.13 um dominates,
   where the kit's length mismatch is largest.

Trim step spread and carries under mismatch
   The replica pair on half a segment had an offset of its own, which gave a 10 % step error
   from die to die, and each binary weight was one device, so its mismatch was one draw.
   Four replica pairs in parallel now see a whole segment (t5 against t4), and the trim DAC
   has 32 equal 2 x 2 um units, each its own instance. Over 14 to 16 draws the smallest
   reach is 54.1, 49.6 and 59.4 mV and the largest carry step 4.27, 4.01 and 4.60 mV at tt,
   ss_cold and ff_hot (trim_mismatch bench, design runs).

Trim common mode moved with the code
   Units that were off went to vss, so the current into the loads changed with the code (at
   code -1, 31 units raised po and pn by about 80 mV). Every unit is now steered between the
   two loads, and a half-step unit always flows into up, so the common mode stays put, the net
   current is 2c units, and code 0 puts 16 units into each load and none net.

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

Held common mode stepped down at the sampling edge
   Charge injection and clock feedthrough pulled the held nodes down by 64 to 92 mV, because
   the cross-coupled dummies never switch and only cancel input feedthrough in hold. At
   ff_hot the pair device with its gate at the bottom of the swing then left saturation.
   Shorted dummy switches on each held node, at 0.42 of the switch's width and driven from a
   local inverter on clk_th, now take the charge back. The inverter sits in the T/H so that
   the dummies always turn on after the switch has opened. Half-size dummies over-cancelled,
   because the input side takes more than half of the switch's charge. The step is now
   +1.5, +6.3 and -1.6 mV at tt, ss_cold and ff_hot (hold bench, design runs), and within
   7 mV at every crossing.

Buffer pair in triode at full scale
   With its gate at 0.05 V and its drain at 0.35 V, the pair device at ff_hot was 13 mV into
   triode even in track. The pair now shares one n-well tied to vdd, whose reverse body bias
   raises abs(Vtp) by about 87 mV at ff_hot, and the pair is narrower (170 um).

Buffer tail near triode at the slow corners
   Driven from vbp, the tail ran at 6.6 uA/um with a 0.19 V saturation voltage and kept only
   40 mV in track at ss_cold (11 mV with slow MOS and fast passives, and 30 mV less again
   with the pair's well at vdd). The tail now runs at 1 uA/um and L = 0.5 um from a local
   mirror (a copy of vbp turned round in a long NMOS mirror into a wide PMOS diode). A first
   mirror at L = 1 um spread the tail current by 12 % over corners from Vds mismatch; L = 4 um
   and a drain resistor on the reference copy fixed it. The smallest margin is now 163, 96
   and 62 mV at tt, ss_cold and ff_hot (hold bench, design runs).

Settling after the degeneration change
   Rs went down to 51 ohm, which moved the Rs Cs zero off the output pole, and the settling
   error rose to 4.7 mV at ss_cold. Cs went up from 490 fF to 1 pF, which brought it to
   2.0 mV.

Gain spread of T/H and buffer over corners (open)
   The input-referred gain error of T/H and buffer at ±300 mV, the full_scale row's figure,
   is -0.93, +1.29 and +4.85 % at ss_cold, tt and ff_hot (hold bench, design runs), and -2.3
   to +6.1 % at the crossings, against the plan's -1 % to +4 %. It does not set the
   converter's full scale (Doovik datasheet, Open items). The gain is RL/(Rs (1 + eta) +
   1/gm). Id RL is pinned by the 0.2 V output common mode, so the gain spreads with Id/gm,
   which moves by at least n kT/q (about 12 mV) from -20 to 85 C, about 6 % of gain against
   a 5 % window. Three attempts are recorded: injection dummies alone gave +7.2, +3.6 and
   +12.4 % (scratch, lumped load); a 300 and 400 um pair with the well at vdd gave a 1.083 to
   1.085 gain ratio between ss_cold and ff_hot with only 12 to 26 mV of tail margin at slow
   MOS with fast passives (scratch DC sweeps, rejected); the final design gives the figures
   above. Changing the share of contact resistance in Rs moved ff_hot by 0.1 % only. The
   full_scale row stands in the pending list with its best figure.

Buffer linearity seen through calibration
   The buffer's INL at the thresholds is 0.047, 0.057 and 0.041 LSB at tt, ss_cold and
   ff_hot (hold bench, design runs), against the plan's 0.02 LSB for T/H and buffer. Each
   pair device swings by 75 % of its bias, and the degeneration is capped by the same Id RL
   constraint. The first model runs showed what it costs: the DNL after calibration was 0.05
   to 0.13 LSB on three draws each at ss_cold and ff_hot, hardly better than before
   calibration (``signoff sim`` of the model bench, scratch). With the cubic term of the
   same parameter file set to zero, the DNL after calibration of ss_cold sample 3 fell from
   0.125 to 0.042 LSB (model alone, scratch). Calibration trims each comparator against its
   own taps, so it cannot see the buffer. The held transfer is compressive, with a cubic term
   of -0.76 to -1.23 /V^2 of the gain over corners and draws (model parameter files).

   We shaped the ladder rather than the buffer. The inner segments are 261 and 253 ohm and
   the outer ones 236 ohm, with 250 ohm at the ends, so comparators 1 and 7 keep their taps
   and the others move out by the buffer's compression for a cubic term of -1.0 /V^2. The
   trim reference sees the longer middle segment, so its output mirror is scaled by 250/261
   to keep the step. Applied to the stored parameter files of the same draws, the DNL after
   calibration became 0.01 to 0.07 LSB and the SNDR near Nyquist rose by about 0.3 dB (model
   alone, scratch). The trim bench at tt then gave a reach of 56.9 mV and a step of 3.87 mV
   against 58.0 and 3.94 before (``signoff sim``).

A full settling walk is too long for CI
   Walking every hold from a peak to a zero crossing costs 5 CPU-minutes a corner. The error
   is a smooth function of phase, so the settle bench now runs seven two-cycle segments whose
   phase is advanced by a short cross-fade, and lands its measured holds on steps 0, 11, 23,
   34, 45, 57 and 68 of the walk. These matched scratch runs of all 64 holds within about
   0.1 mV; the worst hold is 4 to 12 steps past the peak.

Gate fringe of multi-finger devices
   The kit divides the outer gate fringe of its MOS models by the finger count, while PSP
   already multiplies the fringe of one finger by it. A schematic device written with ng = N
   therefore has 1/N of the gate-to-source and gate-to-drain fringe of N drawn fingers. The
   fringe is about 0.2 fF per um of width for NMOS and 0.1 fF per um for PMOS, so the buffer
   pair device (170 um, 34 fingers) misses 16.5 fF on each of Cgs and Cgd (Cgd 62.3 against
   78.8 fF at tt), the T/H switch 4.0 fF and the buffer tail 230 fF. Written as ng = 1 and
   m = N, with w per finger and as, ad, ps and pd per copy from the kit's own formulas, a
   device has the full fringe, and its current, gm, gds and junction capacitances agree with
   the ng form to every printed digit. The extracted slice is already merged this way.

   We rewrote every device with ng above 1 in the T/H, buffer, clock driver and bias in this
   form and repeated the settle and hold benches at every corner (scratch runs). Each held
   node gains about 43 fF on roughly 300 fF.

   .. list-table::
      :header-rows: 1

      * - Figure, ng form to full fringe
        - tt
        - ss_cold
        - ff_hot
      * - Track bandwidth (GHz)
        - 3.79 to 3.32
        - 2.83 to 2.48
        - 4.31 to 3.76
      * - Settling error (mV)
        - 2.82 to 2.68
        - 1.44 to 1.63
        - 2.54 to 2.66
      * - Gain error of T/H and buffer at ±300 mV (%)
        - +1.52 to +1.43
        - -0.78 to +1.15
        - +5.06 to +5.17
      * - Buffer saturation margin (mV)
        - 166 to 160
        - 96 to 97
        - 64 to 58
      * - Return to track after clk_latch (ps)
        - 68 to 82
        - 93 to 112
        - 52 to 63

   The track bandwidth falls by 12 to 13 % at every corner and still gives 2.8 times the
   0.88 GHz that the track bandwidth equation needs at ss_cold. The settling error moves by
   0.2 mV at most. The larger overlap of the switch pulls the held common mode down by another
   5 to 9 mV, which costs the pair device 6.6 mV of margin in hold at ff_hot. The extra load on
   clk_th delays its rising edge, so the T/H returns to track 10 to 19 ps later after the latch
   clock. The clock driver's own fringe delays every clock edge by about 20 ps and adds 0.16 to
   0.21 mW.

   The gain error at ss_cold moves by 1.9 points. It follows the fall time of clk_th, which
   grows from 28.8 to 35.2 ps (80 to 20 %, ss_cold), and about half of the shift comes from the
   clock driver. Moving the bench's input steps 150 ps later changed it by less than 0.01
   points. ff_hot stays outside the window.

   No row changes its verdict, so the T/H, buffer, clock driver and bias keep the ng form
   for now. The front end is the next block to be drawn, and its merged extraction will
   carry the full fringe, as the slice's does.

Slice layout
------------

PCells came back empty
   Without KLAYOUT_PATH pointing at the kit's KLayout folder the SG13_dev library does not
   load, and the PCells are drawn empty with no error. The Makefile sets it for every
   KLayout run.

Short metal stubs
   Short Metal2 to Metal4 stubs broke the minimum-area rules. Tracks, risers and capacitor
   straps now have a minimum length.

Shapes off the grid
   Centring a row on half its width put shapes 2.5 nm off the grid. Every coordinate is now
   snapped to 5 nm.

MIM top plates lost
   The 20 x 20 um cmim PCell draws its TopMetal1 0.55 um inside the MIM (a 5 x 5 um one
   draws it 0.02 um outside), so the top-plate tab left a notch (TM1.b) and LVS lost the top
   plates. The tab now overlaps the plate by 1.5 um.

Vias too close on one track
   Two pins of one net that landed close together on a track broke the via spacing. They now
   share one pad and one via.

Routing channels that blocked each other
   Nets with pins on both sides of a channel could block each other's risers. The script now
   orders them topologically.

Systematic offset from the cross-coupled row
   The first drawn slice had its threshold 15.5 mV below its taps at tt without mismatch
   (offset bench on the extracted slice, ``signoff sim`` at tt with no samples), against
   -0.5 mV on the schematic. The master's cross-coupled pair was drawn ABBA, so mp
   ran over the whole row and coupled 3.2 fF to the pair's common source against 1.7 fF for
   mn, and sn and mp ran beside the delayed and latch clocks. Adding the missing coupling as
   capacitors to a copy of the extracted netlist moved the threshold by 10.5 mV for the
   common source and by 8 mV for the clocks, while balancing only the total capacitance of
   each pair (which differed by 10 to 18 %) moved it 3 mV the wrong way (scratch runs). The pair now has four fingers a device, drawn ABBA BAAB,
   and qp, qn, sp and sn keep empty neighbouring tracks and columns as po, pn, mp and mn do.
   The threshold is 2.5 mV from the taps with that change and -1.0 mV once the
   preamplifier reset was added (same bench and run type).

Latch delays slowed by the drawn wiring
   On the drawn slice at ss_cold, a decision 10 mV from the threshold right after one 20 mV
   the other way went the old way, so the hysteresis bench found no threshold within 12 mV of
   the taps. The local delay inverters had been sized for gate loads alone, and the drawn d1,
   e1, dly, dlyb and rs carry 10 to 22 fF of wire each. dly rose 320 ps after clk_latch
   against 180 ps on the schematic, the master equaliser stayed on until about 60 ps before
   the next sample, and the master entered regeneration with 1.3 mV where the schematic had
   12 mV (scratch transients of the hysteresis deck at ss_cold, input 245 then 215 mV). The
   first inverters are now 0.8/3.2 um and the second ones and the rs inverter 2/4 um. With
   them the drawn slice's dly rises 193 ps after clk_latch and its master holds 11 mV at the
   same instant (same scratch transient).

Hysteresis of the drawn slice (open)
   With the faster delays the drawn slice's hysteresis is 0.47 mV at ss_cold but 1.97 mV at
   tt (hysteresis bench, ``signoff sim`` on the extracted slice), against the row's 1.5 mV
   and 0.14 mV on the schematic. At tt the threshold after a negative decision is the lower
   one, so the previous decision now pushes the next one the other way. A slave that opens
   later cuts it at tt and ff_hot but leaves no time for the slave at ss_cold. Three
   recorded attempts on the delay chain (extracted slice, same bench): the sizes above gave
   1.97 mV at tt and 0.47 mV at ss_cold; a chain with the slave-opening edges at their
   first sizes and the equaliser edges fast gave 0.75 mV at tt, but at ss_cold no decision
   within 12 mV of the taps reached therm before clk_logic; halfway sizes gave 1.45 mV at
   ss_cold and 2.16 mV at ff_hot. We kept the first, which keeps the timing margin at
   ss_cold (0.30 mV smallest overdrive in time, 103 ps to spare at 1 mV, regeneration bench
   on the extracted slice), and the hysteresis row stands in the pending list. The cause of
   the opposite-sign kick at tt is not found yet.

Every finger extracted as its own device
   Magic writes every finger of the drawn slice as its own device, 412 MOS for the
   schematic's 121 instances, 44 of them shorted dummies, so every bench that holds a slice
   ran 2.3 to 4 times slower than with the fingers merged (table below). Merging the fingers back as ng = N moved
   the transient figures (hysteresis 1.38 to 1.09 mV, latch time constant 111 to 104 ps in the
   model's dynamics deck), because the kit divides the outer gate fringe by ng while PSP
   already multiplies the fringe of one finger by the finger count. An ng = N device has 1/N
   of the fringe of N drawn fingers (the 40-finger preamplifier tail has Cgd 55.7 against
   75.2 fF).

   ``make extracted`` now takes Magic's netlist (``signoff extract`` on a configuration that
   only names the layout) and ``scripts/merge_fingers.tcl`` merges the fingers of each
   schematic instance as ng = 1 and m = N with w per finger, the area and perimeter of each
   junction summed on its net and divided by N, with the gate-side edge kept as Magic and
   the kit both count it. Every capacitor and resistor of Magic's netlist is kept and the
   shorted dummies are dropped. Instances that the schematic keeps apart (the 32 trim units)
   stay apart, because the m copies of one device share one mismatch draw. The sign-off
   simulates this netlist through the slice's ``extracted`` key, and its LVS still reads
   the GDS. The slice's short benches agree with Magic's netlist (``signoff sim`` at tt on
   both, ten runs sharing the machine, user CPU seconds):

   .. list-table::
      :header-rows: 1

      * - Bench
        - Magic's netlist
        - Merged
        - CPU s, Magic's / merged
      * - trim, reach and largest step
        - 56.945 and 3.8673 mV
        - 56.945 and 3.8673 mV
        - 116 / 49
      * - hysteresis, after 20 mV and after full scale
        - 1.9219 and 1.125 mV
        - 1.9219 and 1.125 mV
        - 400 / 153
      * - regeneration, overdrive and latch time constant
        - 0.054911 mV, 92.39 ps
        - 0.054911 mV, 92.388 ps
        - 426 / 160
      * - offset of comparator 7 with no mismatch
        - -1.4188 mV
        - -1.4188 mV
        - 102 / 42
      * - calmux, largest flip-code gap
        - 0
        - 0
        - 300 / 74
      * - model bench, nominal draw, thresholds and trim weights
        -
        - within 0.03 mV
        - 73 / 36

   The settling bench, whose row stands on the schematic T/H and buffer with seven slices as
   the load, is the exception: 2.7073 mV on Magic's netlist against 2.8184 mV on the merged
   one at tt, and 11.696 against 11.742 mW of slice power (scratch runs of the same tree, the
   same with a 5 ps maximum step). A single slice in the offset deck is identical on both to
   seven digits, with the master latched fully or near its threshold. In the seven-slice deck
   the difference is in slices 2 and 3, whose inputs pass close to their thresholds: their
   slave tails and outputs settle into a different decision pattern. Merging the fingers of
   any one of Mtm, Mta and Mtb, Mq1 and Mq2, or Mkm2 alone on Magic's netlist gave exactly the
   merged netlist's slice current, while merging the bias devices or the cross-coupled pair
   gave exactly Magic's (6 ns scratch runs at reltol 1e-5). The two figures are therefore two
   states of the same circuit that a small perturbation selects, and the settling figure
   carries about 0.1 mV of this on either netlist.

   A mismatch draw cannot be compared one to one, because the two netlists hold different
   instances. On Magic's netlist every finger took its own draw, which averages the kit's
   per-instance L and W mismatch (4 and 2 nm) over the fingers and understates it. On the
   merged netlist each schematic instance takes one draw, which is how the kit's mismatch is
   calibrated, so the offset row on the merged netlist is the figure the kit predicts. The
   trim rows keep one draw per unit. The offset and trim rows of the sign-off are given in
   `Sign-off run time`_.

Logic
-----

One update signal for every trim register
   The first state machine drove about 120 flip-flops and a clear on every vote counter from
   one update signal at 1 GHz. A placed estimate in the slow library with the 5 % derate gave
   -0.55 ns of setup slack and -0.21 ns of reset recovery (yosys and a short OpenROAD
   placement, scratch). A second version on a one-token ring with registered controls closed
   to within -0.04 ns in the flow, but kept 183 flip-flops on clk_logic, and the flow put the
   logic at 18.5 mW (typical library). The calibration now runs on clk_logic divided by four
   from a two-bit Johnson counter, which parks once cal_done is set, so only the 19
   flip-flops of the code path and the divider stay on the 1 GHz clock. The flow gives
   2.11 mW after calibration and 3.75 mW during it (the latter a scratch estimate).

Ones count second stage
   The 4-input partial count missed 1 ns by 0.35 ns in the placed estimate, and the sum of
   the two partial counts then missed by 0.04 ns in the flow. The first stage now counts
   therm[3:0] and therm[6:4], so the second stage is one short add, with the same two-cycle
   latency. The worst path keeps 20 ps at the slow corner.

Calibration clock in the tree builder
   With the divided clock's generated clock on an inverter, the tree builder crashed (signal
   11), because the flow clones clock-tree inverters and loses the instance that carries the
   clock. The clock now leaves through an AND2 with both inputs tied, placed by name.

Vote samples against the divided clock
   The divided clock reaches its registers about 1.2 ns after the clk_logic edge at the slow
   corner, so the capture of therm_q into the vote register missed hold by 0.70 ns and the
   repair gave up. Any cycle's therm_q is a valid vote, because the search waits about 11
   cycles against a latency of 3 to 5, so this crossing is bounded by a maximum delay instead
   of a hold check.

Calibration state unknown under a reset held from time zero
   Reset straight from rst_n, the calibration's own synchroniser stayed unknown in Icarus
   (136,641 unknown bits), because an rst_n that starts low makes no edge. It is now released
   by the clk_logic domain's synchronised reset, with a multicycle for that release.

Outputs unknown before the first clock edge
   The reset test on the earlier logic printed 15 unknown outputs, because code read xxx
   from 0 to 4.9 ns while rst_n was already low. The outputs are now gated by rst_n, so they
   read zero (every trim at mid-code) as soon as rst_n is low, with no clock edge needed.

Flow: pins beside the supply via stack
   With pins on the left and right edges, clk_logic on Metal3 sat against the VDD via stack at
   the die edge, and one spacing violation took 19 router iterations to clear. Pins are now on
   the top and bottom edges.

Flow: a clock tree of one level
   With 100 um buffer spacing on a 233 um die at 30 % utilisation, the root buffer drove 32
   leaf buffers itself, with 0.5 ns of slew and 0.54 ns of skew. At 70 um spacing and 55 %
   utilisation the tree has three to four levels and about 0.06 ns of skew.

Flow: port budgets against the tree latency
   Counted from the clk_logic port, the outputs lost the whole 0.5 ns of tree latency and
   missed by 0.45 ns. They are now constrained from the registers' mean clock arrival, with
   the constraints read again after the tree is built.

Flow: therm hold against the tree
   At the slow corner the tree's latency is longer than the 0.30 ns a decision stays on
   therm after the edge, and therm missed hold by up to 0.41 ns. The stock repair offered
   only the longest delay cell, which broke setup, and inserted nothing. After the tree the
   flow now tries each pair of port buffer and delay cell and keeps the one that leaves the
   most slack on the worse of setup and hold at both corners. ``insert_buffer`` without a
   buffer name crashes this OpenROAD, so the script always names it.

Trims judged within one code
   The logic bench accepted any trim within one code of the expected one, so a search that
   skipped its last step and a majority of 14 that counted a 7 to 7 tie high both passed with
   no failure. The bench now judges each trim from its residual. The code found must read high
   and the next code low within half the hysteresis plus four noise sigma of the case, and the
   range ends are judged on their inner side only. A directed vote test drives exactly 6, 7, 8,
   9 and 15 ones into the counted samples and sets the samples either side of the window against
   the majority, so a window one sample off also fails. Every case checks that cal_en rises at
   clk_logic cycle 1032 and cal_done at 1504. The planted skip of the last step gives 30
   failures, a majority threshold of 7 gives 22 and 14 votes give 38. The vote test first waited
   for calibration clock edges without a limit and hung when the search stopped early, so every
   wait now ends in a counted failure.

Stale codes after cal_done
   cal_done rose with the last trim, while the first four codes after it still came from
   decisions on the calibration taps (5 5 4 4 with the input at code 7). In the model the code
   follows cal_en by five clk_logic cycles. cal_done now rises four calibration clock cycles
   (16 clk_logic cycles) after cal_en falls, so every code from the cal_done edge on comes from
   a conversion with the final trims, with 11 cycles to spare in the model. The logic bench holds
   the input at code 0 through calibration and checks the first eight codes from cal_done on.

Offsets beyond the trim reach
   A comparator beyond the reach ended at -16 or +15, but the search never tried -16, so an
   offset of 60 mV (in reach) and one of 70 mV (beyond it) ended alike and no pin told them
   apart. A sixth step now holds every trim at its result and votes once more, and cal_range is
   set for a comparator whose end code still decides towards the outside (low at -16 or high at
   +15). The step costs 76 clk_logic cycles. The beyond_reach case checks that every flag is set,
   and trim_limit_high, whose comparators 2 and 6 end at -16 with residuals of -3.2 and -2.4 mV,
   checks that theirs stay low. A flag whose end-code residual lies within the tolerance is not
   judged.

Flow: delay cells for a reset release that cannot come
   The hold multicycle on the reset release into the calibration clock's synchroniser left the
   removal check at a cal_clk edge that coincides with the release. cal_clk is held low through
   reset and rises two clk_logic cycles after the release, so that edge never comes. After the
   clock tree the check missed by 0.73 ns and the repair inserted two dlygate4sd3_1. Removal is
   now checked against the cal_clk edge two cycles before the release, the nearest one a running
   count could have made, and the repair finds no hold violation.

Model
-----

Seven drawn slices in one operating point
   The first parameter deck ran an operating point for each state (calibration at code 0,
   then each trim bit alone), and each took 13 to 15 s at tt with seven drawn slices, 3.5
   CPU-minutes for the deck (scratch run). A fresh operating point of about 3,000 PSP devices
   costs 200 to 400 Newton iterations. One DC sweep of an index that moves the input, cal_en
   and the trim bits now visits every state from one operating point, and KLU halves the
   cost of an iteration. The iterations then went to the trim bits: set in quarter-supply
   steps, a bit cost up to 140 iterations a step at ss_cold with mismatch, 2,184 iterations
   for the deck (scratch run, ss_cold sample 17). The deck now sets only the sign bit, in
   twelve steps, and takes the step from it, since every code moves the threshold by the same
   step by design. It needs 506 iterations at tt and 721 at ss_cold (scratch runs). A
   separate deck for each slice was cheaper still but was dropped: the kit draws mismatch in
   netlist order, so every slice deck would have repeated one draw.

Transfer in track and in hold
   In track the buffer's DC transfer reads a gain of 1.065 and a cubic term of -0.91 /V^2
   at tt (scratch DC sweep), while the full-scale gain in hold is near 0.97. Charge
   injection and the hold capacitors' sharing shape the held value, so the model takes its
   transfer from six held levels (+-0.15, +-0.225 and +-0.3 V) read at the end of hold.

Offsets from DC are smaller than the transient offsets
   The model's slice offsets are DC offsets of the preamplifier and the master's input stage
   with the master transparent. Their spread is about 3 mV sigma (model parameter files,
   ss_cold and ff_hot), against 7.1 to 8.2 mV for the offset row, which decides in
   transient. The latch pair's own offset and the kick of each decision are not in the DC
   figure. After calibration this matters little, because the search removes whatever
   offset a slice has, but the model's figures before calibration are optimistic.

Latch time constant read in the clock edge's kick
   The model bench first took the latch time constant from the master growing from 20 to
   100 mV after the latch closed. On 17 of 80 draws at ss_cold and ff_hot the master already
   started above 20 mV, because a slice's threshold in transient lies some millivolts from
   its DC one, and the measure voided the run (``signoff sim``, scratch). Reading the growth
   at fixed times 30 and 90 ps after the edge read the edge's kick of a few millivolts
   instead, 28 ps on one draw. In the first clean-clone sign-off of the model, 4 of 120 draws
   gave no reading and two gave 201 and 277 ps. Those two widened the metastable window to 5
   and 9 mV, and their DNL after calibration read 0.168 and 0.176 LSB (tt samples 33 and
   11). The crossings of 50 and 150 mV are now found on the vectors and interpolated, the
   cycle that starts nearest zero gives the time constant, and a draw whose cycles all start
   out of range is run once more with the input moved by the error that its cycles show.
   The six draws gave 96 to 106 ps and a DNL after calibration of 0.036 to 0.068 LSB (model
   bench on the stored netlists of that run, scratch).

Metastable window
   The model treats a decision as a coin toss below an overdrive that it derives from the
   latch time constant (about 100 ps on the drawn slice) and the time the latch stays
   closed: the overdrive whose master value would just reach 200 mV when the latch opens
   again, 0.4 to 0.8 mV. The regeneration row gives 0.055 mV at tt for the same slice,
   because the real slice still delivers a late decision to the flip-flop. The model's
   window is therefore pessimistic, and it is kept so.

Benches
-------

Saturation margins on the extracted slice
   The saturation bench read device operating points by instance name, and the extracted
   netlist renumbers its devices. The bench now writes every device's operating point at
   90 instants over two and a half cycles, and measure/saturation.py finds each device's
   role (tail, pair, load, cascode, source) from its nets in the run's netlist. Its input
   also sat 22 and 2 mV above the taps, not 10 mV either side as its title says; it is now
   235 and 215 mV. On the extracted slice at tt it counts the slave and output pairs at
   instants where they switch through balance, so it reads -210 mV in track there. Which
   instants should count for a switching pair is still open.

Trim benches on the extracted slice
   The trim bench took about 10 CPU-minutes a corner on the extracted slice, because each
   of its 32 codes read the netlist again and solved a fresh operating point. The code is now
   a swept voltage, so one DC sweep steps through every code from one solution (2 CPU-minutes
   at tt, same figures to 0.001 mV). The calibration-mux and trim_mismatch benches work the
   same way. A code change still costs about 240 Newton iterations on the extracted slice,
   against about 40 for a 1.5 mV step within a code, so a second, finer pass around each
   threshold saved nothing. trim_mismatch takes about 42 s a sample at tt (scratch runs).
   With its sign bit held at zero in a copy of the bench it reads a reach of 0 mV and a
   carry step of 56 to 60 mV at tt and fails both of its rows (two samples, scratch).

Calibration-mux bench on the extracted slices
   The calibration-mux bench's DC sweep took 15 to 30 minutes a corner on seven extracted
   slices, because nearly every code fell back to gmin stepping (sign-off run, second pass).
   A 1 Gohm shunt from every node to ground (1 nA at most) cut a run of eight codes from
   3.7 to 1.5 minutes at ss_cold (scratch runs), and the sweep now covers codes -8 to 7,
   where every slice flips without mismatch, with no figure when a slice flips at either
   end. A run takes 3.8 minutes at tt and 5.6 at ss_cold (``signoff sim``).

Offset search cost
   The offset bench's nine transients cost about 80 s a sample on the extracted slice. The
   search window is now 64 mV either side of the taps with eight steps (0.5 mV), and reltol
   is 1e-3. On one mismatch draw of the first drawn slice at tt both tolerances gave the same
   threshold, 186.75 mV (scratch runs). A run then took about 67 s at tt. With the merged
   slice and the sources altered in place (below) a draw takes about 18 s at tt.

Search windows that missed the drawn slice
   The hysteresis and regeneration benches searched within 6 and 4 mV of the taps. The
   first drawn slice's threshold sat 15.5 mV away, so the hysteresis bench printed nothing,
   and the regeneration bench failed on a measure of the master's swing after a decision that
   had gone the wrong way. Both now search within 12 mV of the taps, and the regeneration
   bench times the master's swing only after a right decision.

Control-language conditions that read false
   An ``if`` on an expression of node voltages in an ngspice control block read false
   without an error, so the first calibration-mux bench never found a flip code. The
   decision is now computed into a vector first and the ``if`` tests that vector.

Device currents lost on reset
   In the start-up bench the ``save`` of the reference device's current was cleared by the
   ``reset`` between the two ramps, so the current read as a scalar and the measure failed.
   The ramp is now altered in place with no reset, and one ``save`` serves both ramps.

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

Start-up bench on seven drawn slices
   The start-up bench took 24 minutes a corner in CI, because it stepped 13 us of the 10 us
   ramp at 1 ns with seven drawn slices as the bias load. The 10 us ramp now runs at 5 ns
   steps, a two-hundredth of the row's limit, and the 100 ns ramp stays at 1 ns. The figure at
   tt stayed at 0.0255 us, and the run took 9.5 minutes on a loaded machine (``signoff sim``).

A planted fault the model could not see
   The first circuit fault planted for a model row left half of the sign bit's sixteen trim
   units as dummies. It was not caught: the missing units move every slice's code-0 threshold
   by -13 to -17 mV, and the search then lands on positive codes, which still span the
   offsets. The DNL after calibration stayed at 0.05 and 0.09 LSB (model bench, two draws at
   tt, scratch). A ladder segment drawn at twice its length is a slip that calibration cannot
   correct, and it gave a DNL of 0.31 LSB at tt (model bench, nominal, scratch).

Bench run time
--------------

Options undone by reset
   The offset, hysteresis, regeneration and start-up benches stepped their searches with
   ``alterparam`` and ``reset``. A reset builds the circuit again from the deck, so the
   ``option`` line of the control block held for the first analysis only, and every search
   transient ran with ngspice's defaults, the trapezoidal rule at reltol 1e-3, where the decks
   named gear. The benches now alter their sources in place and set the options they run with.
   Against gear at reltol 1e-5 the trapezoidal rule at 1e-3 gave the same four hysteresis
   thresholds and came within 0.2 ps of margin and 0.6 ps of latch time constant in the
   regeneration bench, while gear at 1e-4 moved one hysteresis threshold by a search step
   (0.047 mV) for 35 to 80 % more time (scratch runs at tt). The offset, hysteresis and
   regeneration searches therefore keep the trapezoidal rule at 1e-3, and their figures are
   those signed off before. The start-up bench keeps gear at 1e-4, which now holds for both
   ramps. Its figure at tt moved from 0.0255 to 0.0251 us, within its 1 ns step.

Searches that read the kit again
   A reset also parses the kit's libraries again, about 1.3 s with one slice. The offset bench
   did it 8 times a run, the hysteresis bench 32, the regeneration bench 34 and the slice trim
   bench once a code. The searches now alter the input sources (the PWL waves are held in
   vectors) and the trim bits in place, and the offset and hysteresis benches read the taps
   from the operating point that starts their last transient. ``alterparam`` received its
   values as text with six significant digits, while the sources now get full precision. That
   moves the regeneration margin by 0.02 ps at tt, and with the rounding put back the new
   bench gives the old figures exactly. Offset on two draws, hysteresis and the 32 slice trim
   thresholds are unchanged. A bare ``vdd`` in the control block reads the node vector once
   an analysis has run, so the decks use ``const.vdd``.

Truncation tolerance with XSPICE
   ngspice lowers trtol from 7 to 1 when the circuit holds an XSPICE device, so the codes and
   converter benches, which run the logic through d_cosim, rejected one time point in five
   (991 rejected and 3555 accepted over 16 conversions). ``set xtrtol=7`` restores it, which
   leaves 24 rejected points and the same codes. The logic smoke deck sets it too.

Maximum step of the converter benches
   With trtol restored the converter steps at its maximum most of the time. At 15 ps the 128
   codes at tt are the same as at 10 ps, SNDR stays at 19.18 dB and power moves from 19.089 to
   19.097 mW. At 20 ps one code of 128 changed, so the converter keeps 15 ps. The codes bench
   holds its inputs at code centres and reads the same 24 codes at 20 ps.

Changes measured and not taken
   - A larger maximum step in the settling and hold benches saved under 10 % and moved the
     settling error by 0.014 mV and the gain error at ±300 mV by 0.014 points. A 20 ps step
     made the shift bench slower.
   - KLU ran 16 conversions 20 % slower than the default solver.
   - Skipping the plain Newton start of each operating point (``noopiter``) saved 10 to 28 %
     in the latch searches with the same figures at tt. In the shift bench it changed the
     states the seven latches took in the operating point and moved shift4 from 1.94 to
     2.12 mV, so no latch bench uses it. The shift figure depends on that state (open).
   - The trim and shift benches reset once each. Altering in place saved nothing measurable
     there, so they keep their reset.
   - The trapezoidal rule in the model's dynamics deck took longer than gear and moved a held
     level by 0.3 mV (scratch run at tt), so that deck keeps gear.

The table gives each changed bench's CPU at tt, in seconds of one ngspice thread, with the
figures before and after (scratch runs on the merged slice, before and after side by side,
three runs at a time).

.. list-table::
   :header-rows: 1

   * - Bench
     - Before
     - After
     - Figures
   * - converter, transistor record
     - 1168
     - 686
     - 128 codes identical, SNDR 19.177 dB, power 19.089 to 19.097 mW
   * - codes
     - 350
     - 201
     - 24 readings identical, 0 code errors
   * - offset, per draw
     - 24.9
     - 18.4
     - -0.334 and 1.897 mV on two draws, identical
   * - hysteresis
     - 112
     - 99
     - 1.9219 and 1.125 mV, identical
   * - regeneration
     - 118
     - 106
     - margin at 1 mV 254.228 to 254.208 ps, time constant 92.388 to 92.401 ps, overdrive
       0.0549 mV identical
   * - slice trim
     - 36
     - 24
     - 32 thresholds identical, step 3.8613 mV
   * - start-up
     - 190
     - 199
     - 0.0255 to 0.0251 us

Each changed search was tried once on its own failing case (scratch copies at tt). With the
slice output stuck low, the offset bench ends both draws at the window edge and prints no
offset, the hysteresis bench prints no figure, and the regeneration bench fails on its
``edge_time`` measure, which voids the run. With the sign bit never set the slice trim bench
fails its measure and the run is void. With t4 and t5 swapped at the bias the start-up bench
reads a bias ratio of 1.23 and prints no figure. The decks whose solver settings changed were
tried too. With comparator 4's output held low the converter bench reads one missing code and
a model gap of 1.58 dB (SNDR 17.57 dB), and the logic smoke deck with therm4 held low reports
8 errors (scratch runs at tt). The codes bench's own failing case is the swapped_taps fault,
caught in the sign-off of 0f61c16.

Sign-off run time
-----------------

``.ci/run`` on a clean clone of commit 0f61c16 with an empty HOME took 29 minutes 42 s on
8 cores and 191 CPU-minutes in all (``/usr/bin/time`` around the whole run, builds, tests
and the flow included), against 96 minutes before the slice was merged and the benches
changed. That meets the 30 minutes aimed at, while the CPU stays above the 150 minutes we
aim for (240 allowed). The longest single run is the converter at tt, 674 s with its model
run. The table below comes from the same run, written by ``scripts/run_times.tcl`` from the
run folders. A run's time is taken from its command file to the last write of its log. The
sign-off ran eight runs at a time on 8 cores, and the comparator's configuration added up to
three more in its first two minutes, so the times are close to each run's CPU time. A
fault's time is its build and the runs of its rows.

.. list-table::
   :header-rows: 1

   * - Bench or fault
     - Runs
     - Seconds a run
     - Minutes in all
   * - doovik model
     - 123
     - 22
     - 45.2
   * - doovik offset
     - 120
     - 21
     - 42.7
   * - doovik converter
     - 3
     - 652
     - 32.6
   * - doovik trim_mismatch
     - 42
     - 15
     - 10.8
   * - doovik startup
     - 3
     - 182
     - 9.1
   * - doovik fault crossed_cal_mux
     - 3
     - 180
     - 9.0
   * - doovik settle
     - 3
     - 176
     - 8.8
   * - doovik hold
     - 3
     - 134
     - 6.7
   * - doovik regeneration
     - 3
     - 106
     - 5.3
   * - doovik hysteresis
     - 3
     - 95
     - 4.7
   * - doovik flow
     - 1
     - 237
     - 4.0
   * - doovik calmux
     - 3
     - 74
     - 3.7
   * - doovik codes
     - 1
     - 169
     - 2.8
   * - doovik fault swapped_taps
     - 1
     - 163
     - 2.7
   * - doovik fault ladder_segment_long
     - 3
     - 40
     - 2.0
   * - doovik trim
     - 3
     - 33
     - 1.7
   * - comparator slice_trim
     - 3
     - 24
     - 1.2
   * - doovik stability
     - 3
     - 15
     - 0.8
   * - doovik saturation
     - 3
     - 9
     - 0.5
   * - doovik logic
     - 1
     - 20
     - 0.3
   * - doovik fault search_skips_last_step
     - 1
     - 20
     - 0.3
   * - doovik fault search_wrong_way
     - 1
     - 20
     - 0.3
   * - comparator fault latch_gates_on_drains
     - 1
     - 9
     - 0.1
   * - all
     -
     -
     - 195.4

The model and offset rows, with 123 and 120 runs, take 45 % of the time. The figures of the
sign-off that bear on the merged slice's mismatch draws are below, against the sign-off of
ea9debf on Magic's netlist (different draws, so only the spread can be compared). The
sigma of a 40-draw estimate is itself uncertain by about 11 %.

.. list-table::
   :header-rows: 1

   * - Row
     - Magic's netlist, tt / ss_cold / ff_hot
     - Merged, tt / ss_cold / ff_hot
   * - offset sigma, 40 draws
     - 7.18 / 7.16 / 8.09 mV
     - 7.49 / 5.49 / 10.65 mV
   * - trim reach under mismatch, worst of 14 draws
     - 48.99 mV at ss_cold
     - 53.1 / 48.7 / 57.7 mV
   * - largest carry step under mismatch, worst of 14 draws
     - 4.64 mV at ff_hot
     - 4.16 / 3.91 / 4.48 mV

The offset sigma at ff_hot rose by 32 %, more than the estimate's own spread. We expect the
per-instance L and W mismatch, which Magic's netlist averaged over the fingers, to be the
cause, but no split by stage has been run on the merged slice. The trim
reach under mismatch at ss_cold is 0.7 mV above its 48 mV limit, as it was 1 mV above it
before.
