Crossing runs
=============

The locked corners pair slow MOS with cold and weak passives, and fast MOS
with hot and strong passives. The specification's ranges allow other
combinations, so before the corners count as closed we run each block's
shortest bench once at the crossings below. The runs are outside CI and
leave mismatch out.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 10 10

   * - Corner
     - MOS
     - Passives
     - Supply
     - Temperature
   * - ss_cold
     - ss
     - wcs
     - 1.14 V
     - -20 C
   * - ss_hot
     - ss
     - wcs
     - 1.14 V
     - 85 C
   * - ff_hot_low
     - ff
     - bcs
     - 1.14 V
     - 85 C
   * - ff_cold
     - ff
     - bcs
     - 1.26 V
     - -20 C
   * - ss_bcs_cold
     - ss
     - bcs
     - 1.14 V
     - -20 C
   * - ff_wcs_hot
     - ff
     - wcs
     - 1.26 V
     - 85 C

``make crossings`` builds the RTL, writes ``build/crossings/crossings.toml``
(the project's configuration plus these corners), runs every bench named in
``CROSSING_BENCHES`` at every corner, two at a time, and rewrites the table
below. ``build/crossings/crossings.log`` keeps each run's command and every
figure it printed.

Figures
-------

.. figures begin

.. list-table::
   :header-rows: 1
   :widths: 10 12 8 8 62

   * - Bench
     - Corner
     - Result
     - CPU s
     - Figures and rows
   * - stability
     - ss_cold
     - met
     - 6.691
     - phase_margin_deg 85.066
   * - stability
     - ss_hot
     - met
     - 5.941
     - phase_margin_deg 86.654
   * - stability
     - ff_hot_low
     - met
     - 5.943
     - phase_margin_deg 88.18
   * - stability
     - ff_cold
     - met
     - 3.997
     - phase_margin_deg 84.232
   * - stability
     - ss_bcs_cold
     - met
     - 6.719
     - phase_margin_deg 85.872
   * - stability
     - ff_wcs_hot
     - met
     - 7.943
     - phase_margin_deg 85.936
   * - startup
     - ss_cold
     - met
     - 184.111
     - settle_us 0.0915
   * - startup
     - ss_hot
     - met
     - 178.180
     - settle_us 0.1225
   * - startup
     - ff_hot_low
     - met
     - 177.945
     - settle_us 0.091993
   * - startup
     - ff_cold
     - met
     - 171.901
     - settle_us 0.0425
   * - startup
     - ss_bcs_cold
     - met
     - 153.342
     - settle_us 0.090444
   * - startup
     - ff_wcs_hot
     - met
     - 156.548
     - settle_us 0.0595
   * - settle
     - ss_cold
     - met
     - 105.201
     - track_bw_ghz 2.8308, error_mv 1.9041, th_to_latch_ps 125.11
   * - settle
     - ss_hot
     - met
     - 98.900
     - track_bw_ghz 2.9547, error_mv 1.4199, th_to_latch_ps 126.58
   * - settle
     - ff_hot_low
     - met
     - 167.332
     - track_bw_ghz 3.7168, error_mv 0.3339, th_to_latch_ps 86.58
   * - settle
     - ff_cold
     - met
     - 201.594
     - track_bw_ghz 4.4155, error_mv 0.61977, th_to_latch_ps 70.22
   * - settle
     - ss_bcs_cold
     - met
     - 200.995
     - track_bw_ghz 2.943, error_mv 0.2467, th_to_latch_ps 131.77
   * - settle
     - ff_wcs_hot
     - met
     - 205.086
     - track_bw_ghz 4.1532, error_mv 0.55324, th_to_latch_ps 76
   * - hold
     - ss_cold
     - met
     - 112.830
     - buffer_inl_lsb 0.054991, fs_error_pct -0.22367, cm_step_mv 6.5782, pair_hold_mv 262.39, tail_track_mv 94.707, margin_mv 94.707
   * - hold
     - ss_hot
     - row missed
     - 107.871
     - buffer_inl_lsb 0.049676, fs_error_pct 6.3016, cm_step_mv 8.7104, pair_hold_mv 191.54, tail_track_mv 93.424, margin_mv 93.424, row full_scale missed
   * - hold
     - ff_hot_low
     - row missed
     - 110.165
     - buffer_inl_lsb 0.0425, fs_error_pct 6.8834, cm_step_mv 1.5795, pair_hold_mv 57.008, tail_track_mv 173.25, margin_mv 57.008, row full_scale missed
   * - hold
     - ff_cold
     - row missed
     - 118.240
     - buffer_inl_lsb 0.040246, fs_error_pct -1.5406, cm_step_mv -6.977, pair_hold_mv 132.02, tail_track_mv 269.85, margin_mv 132.02, row full_scale missed
   * - hold
     - ss_bcs_cold
     - met
     - 113.204
     - buffer_inl_lsb 0.050005, fs_error_pct 3.4563, cm_step_mv 6.494, pair_hold_mv 272.93, tail_track_mv 76.947, margin_mv 76.947
   * - hold
     - ff_wcs_hot
     - met
     - 110.248
     - buffer_inl_lsb 0.043572, fs_error_pct 2.1271, cm_step_mv -1.5799, pair_hold_mv 50.87, tail_track_mv 297.11, margin_mv 50.87
   * - shift
     - ss_cold
     - ran
     - 163.086
     - shift_max_mv 1.7873, cm_shift_max_mv 0.4444
   * - shift
     - ss_hot
     - ran
     - 151.829
     - shift_max_mv 0.61817, cm_shift_max_mv 0.0823
   * - shift
     - ff_hot_low
     - ran
     - 155.437
     - shift_max_mv 0.59741, cm_shift_max_mv 0.0321
   * - shift
     - ff_cold
     - ran
     - 169.431
     - shift_max_mv 1.2746, cm_shift_max_mv 0.0004
   * - shift
     - ss_bcs_cold
     - ran
     - 147.630
     - shift_max_mv 1.6143, cm_shift_max_mv 0.5492
   * - shift
     - ff_wcs_hot
     - ran
     - 149.546
     - shift_max_mv 1.3701, cm_shift_max_mv 0.1452
   * - trim
     - ss_cold
     - met
     - 190.700
     - range_mv 53.685, step_mv 3.6569
   * - trim
     - ss_hot
     - met
     - 144.873
     - range_mv 58.117, step_mv 3.9523
   * - trim
     - ff_hot_low
     - met
     - 142.411
     - range_mv 62.37, step_mv 4.2693
   * - trim
     - ff_cold
     - met
     - 159.574
     - range_mv 58.444, step_mv 3.9765
   * - trim
     - ss_bcs_cold
     - met
     - 168.654
     - range_mv 54.547, step_mv 3.7164
   * - trim
     - ff_wcs_hot
     - met
     - 146.008
     - range_mv 61.753, step_mv 4.2466
   * - calmux
     - ss_cold
     - met
     - 65.577
     - flip_code_gap 0
   * - calmux
     - ss_hot
     - met
     - 58.120
     - flip_code_gap 0
   * - calmux
     - ff_hot_low
     - met
     - 65.165
     - flip_code_gap 0
   * - calmux
     - ff_cold
     - met
     - 73.175
     - flip_code_gap 0
   * - calmux
     - ss_bcs_cold
     - met
     - 55.867
     - flip_code_gap 0
   * - calmux
     - ff_wcs_hot
     - met
     - 59.996
     - flip_code_gap 0
   * - codes
     - ss_cold
     - failed
     - 36.640
     - codes ss_cold: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated
   * - codes
     - ss_hot
     - row missed
     - 372.387
     - code_errors 7, row function_tt missed
   * - codes
     - ff_hot_low
     - row missed
     - 403.320
     - code_errors 7, row function_tt missed
   * - codes
     - ff_cold
     - row missed
     - 484.628
     - code_errors 7, row function_tt missed
   * - codes
     - ss_bcs_cold
     - failed
     - 37.074
     - codes ss_bcs_cold: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simul
   * - codes
     - ff_wcs_hot
     - row missed
     - 478.482
     - code_errors 7, row function_tt missed

Commit 6d661da with uncommitted changes, ``make crossings``, each run as
``signoff sim build/crossings/crossings.toml BENCH --corner CORNER --samples 0 -j 1``.
Corners: ss_cold (ss, wcs passives, 1.14 V, -20 C), ss_hot (ss, wcs passives, 1.14 V, 85 C), ff_hot_low (ff, bcs passives, 1.14 V, 85 C), ff_cold (ff, bcs passives, 1.26 V, -20 C), ss_bcs_cold (ss MOS, bcs passives, 1.14 V, -20 C), ff_wcs_hot (ff MOS, wcs passives, 1.26 V, 85 C).

.. figures end

Notes
-----

The table is the first full run. It was made on a tree that held the repaired
track-and-hold and buffer together with a comparator slice, bias and clock
driver that were still being reworked, so the comparator and converter rows
will change when that work lands. The run took 57 minutes on two cores and
113 CPU-minutes (bash's user time for signoff and ngspice together, on a shared
machine).

Bias
   The reference loop keeps 84 to 88 degrees of phase margin and the bias
   settles within 0.13 us at every crossing.

Track-and-hold and buffer
   - Settling stays at or under 2 mV against 7.5 mV, and the track bandwidth
     at the top of the swing is 2.83 GHz or more, lowest at ss_cold.
   - Every tail and pair device of the buffer keeps 50 mV of saturation margin
     in track and hold. The closest case is the pair device with the lower gate
     at full scale with ff MOS and wcs passives (50.9 mV), where abs(Vtp) is
     lowest. The tail is closest with ss MOS and bcs passives (77 mV), where
     the bcs resistors raise every current.
   - The held common mode moves by 9 mV at most at the sampling edge.
   - The input-referred gain error of T/H and buffer at ±300 mV (fs_error_pct,
     which does not set the converter's full scale) leaves the plan's -1 % to +4 %
     at both hot crossings (+6.3 % at ss_hot, +6.9 % at ff_hot_low) and at ff_cold
     (-1.5 %). The buffer's gain follows temperature through Id/gm of its pair,
     and that alone spreads the gain by about 6 % from -20 C to 85 C, more
     than the window allows. The model takes the buffer's transfer at each
     corner instead.
   - The common-mode part of the calibration-to-conversion shift stays within
     0.55 mV. With the kickback at the decision, the clocked figure reaches
     1.8 mV at ss_cold and 1.6 mV at ss_bcs_cold, over the plan's 1.5 mV. It
     depends on the decisions before it and on the slice, so it is printed and
     not held to a row yet.

After this run we moved Rs from 2.08 to 2.03 um to recentre that gain on
the reworked bias, loaded clk_logic as adc_core does, and cut the shift bench's
clocked part to comparators 1, 4 and 7 to stay within two CPU-minutes. The
settle, hold and shift benches were then rerun at the crossings on the same
tree (``tclsh scripts/crossings.tcl --benches "settle hold shift" --out
build/crossings-sampling`` with the notes written to a scratch copy):

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 12 12

   * - Corner
     - Settling, mV
     - Gain error at ±300 mV, %
     - Margin, mV
     - Shift, mV
     - CM shift, mV
   * - ss_cold
     - 2.05
     - -0.93
     - 95.9
     - 1.77
     - 0.43
   * - ss_hot
     - 1.91
     - +5.53
     - 94.7
     - 0.92
     - 0.09
   * - ff_hot_low
     - 1.22
     - +6.05
     - 56.6
     - 0.88
     - 0.03
   * - ff_cold
     - 1.21
     - -2.29
     - 131.4
     - 1.57
     - 0.00
   * - ss_bcs_cold
     - 1.58
     - +2.70
     - 78.1
     - 1.59
     - 0.55
   * - ff_wcs_hot
     - 1.44
     - +1.31
     - 50.5
     - 1.38
     - 0.15

The settle bench then still walked the phase in seven segments of three
cycles. It now reads one hold a segment, which gave the same worst hold within
0.02 mV at tt and ss_cold and saves about a quarter of its CPU time.

Comparator slice
   On the schematic slice of that run, trim reach is 53.7 to 62.4 mV and the
   largest step 3.66 to 4.27 mV, and the calibration mux shows no flip-code gap
   at any crossing.

Whole converter
   In that run the codes bench failed at every crossing: the transient's
   operating point did not converge at ss_cold and ss_bcs_cold, and elsewhere
   7 codes each came one conversion late, while the slice and clock driver were
   being reworked.

Drawn slice
-----------

After the slice was drawn and put back, the benches that hold comparators were
run again at the crossings on commit faead45, with the extracted slice in every
position: codes with ``tclsh scripts/crossings.tcl --benches "codes calmux
trim" --jobs 3 --out build/crossings-slice`` (stopped once the codes runs were
done), calmux and trim with ``tclsh scripts/crossings.tcl --benches "calmux
trim" --jobs 5 --out build/crossings-slice2``, both with the notes written to a
scratch copy. Every run met its rows.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 12

   * - Corner
     - Wrong codes
     - Flip-code gap
     - Trim reach, mV
     - Trim step, mV
   * - ss_cold
     - 0
     - 0
     - 53.7
     - 3.66
   * - ss_hot
     - 0
     - 0
     - 58.1
     - 3.95
   * - ff_hot_low
     - 0
     - 0
     - 62.4
     - 4.27
   * - ff_cold
     - 0
     - 0
     - 58.4
     - 3.98
   * - ss_bcs_cold
     - 0
     - 0
     - 54.5
     - 3.72
   * - ff_wcs_hot
     - 0
     - 0
     - 61.8
     - 4.25

The read-time fix in the logic and the codes bench took the late codes away,
and the drawn slice converts with no wrong code at every crossing. The
stability, start-up, settle, hold and shift benches were not run again on the
drawn slice; the figures above the drawn-slice table are the latest for them.
