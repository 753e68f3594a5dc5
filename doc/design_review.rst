JESCAP design review table
==========================

One row for every finding of the design reviews: the plan's review (O ordinary operation,
L limits and mode changes, B budgets), the second review of the plan (R), the review of the
first build (F) and the review of the third build (G). Each row gives the failing case, its
severity, the fix or the reason for none, the test or run that covers it, and its status.
Every figure is from the schematic (ngspice, kit models) unless it says otherwise. "The CI
signoff run" is the whole ``signoff run`` of signoff/jescap.toml in CI on a clean clone named
in the status; doc/design-notes.md gives each failure's cause and fix.

Severity: *high* breaks a binding row or risks the silicon (junctions, lost control);
*medium* breaks a row at some corner or load, or hides a figure; *low* costs time or clarity;
*spec* departs from the specification's words; *CI* threatens CI's verdict or time.

The plan's review
-----------------

.. list-table::
   :header-rows: 1
   :widths: 5 7 22 22 22 22

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
     - Status
   * - O1
     - high
     - Frequency alone cannot keep the charge per edge small: both rails at 1 mA, V13 ripple
       about 100 to 170 mV and V20 80 to 135 mV against 60 / 80 mV.
     - Unit slices (k = 1..4 a phase, SLICE enables through ls_hv), gears in the controller,
       phases in quadrature, the edge skip.
     - regulation bench, ripple rows at three corners and five mismatch samples; slices printed.
     - open: V13 ripple 70.8 / 56.3 / 75.7 mV and V20 75.4 / 54.6 / 104.8 mV (tt / slow_cold / fast_hot) in the third build's CI signoff run (2026-12-22), rows 60 and 80; fourth build outside CI: V13 59.2 / 56.6 / 97.6 mV, V20 83.8 / 58.4 / 104.4 mV; each up-cell edge at four slices pulls V13 down 30 to 50 mV (pending v13_ripple, v20_ripple).
   * - O2
     - medium
     - Comparators on a free-running CLK sample the ripple at one phase: cycle means shift up to
       +-2.3% (V13).
     - Each comparator clocked by its own DCO's mid tap through cal_mux; CLK only while
       calibrating or stopped; two-flop synchronisers.
     - regulation mean rows over the load plane; the code-against-CLK sweep is not run.
     - partly closed: cycle means at 1 mA / 1 mA inside 3% at three corners and five mismatch samples in the third build's CI signoff run (2026-12-22); the code-against-CLK sweep is not run.
   * - O3
     - medium
     - One DCO code is 11 to 17% of f where the loop sits: V13 cycle means swing +-2.7 to +-11%.
     - Gears keep the code in the upper half at full load; codes below 4 stop the cell.
     - regulation mean rows; the code in the regulation waveforms (doc/regulation_tt.png).
     - partly closed: at 1 mA / 1 mA the codes sit between 8 and 31 at k = 4 (regulation, tt); the codes still walk down through the window (G8).
   * - O4
     - medium
     - Calibration on stiff VREF, operation on a soft tap: kickback not calibrated out.
     - Replica of the tap's R and C on REFR; INP and INN reach the comparator through matched
       gates in cal_mux; sample-and-hold inputs (F7).
     - offset bench, trip through the divider in operation, 20 samples at three corners.
     - open: offset_trimmed was met in the third build's CI signoff run (2026-12-22); on this build, fast_hot mismatch sample 2's V13 comparator trims to 2.62 mV with a raw 0.85 mV (offset bench with its +-16 mV ramp, `signoff sim`, fast_hot, samples 1 to 8, outside CI): the cause is not this finding's kickback: calibration and operation agree at each fixed code (trip -0.4 mV at code 32, +2.5 mV at code 31, at 200 MHz and at one decision every 60 ns, rising and falling), and the trim's step from code 31 to 32 is about two LSBs in that sample, which the one-sided search leaves as residue (doc/design-notes.md, 'Sixth build'); the mend, a matched major carry or an overlapping LSB, is not built (pending offset_trimmed).
   * - O5
     - medium
     - An hv pmos capacitor is not in accumulation: C 55 to 85% of Cox, 1.6:1 over a cycle.
     - cfly_up is sg13_hv_svaricap, gates on CT, well on CB.
     - benches/cells/cfly_tb.sp, C-V at three corners: 5.92 to 6.27 pF a 6 pF unit group at tt.
     - closed at the block (three corners).
   * - L1
     - high
     - One restart edge at light load overshoots 3%; no-load means stay out for 10 to 30 us.
     - One slice at light load; a high reading skips the next power edge in the DCO.
     - regulation at i20 = 0 and i13 = 0 at three corners; startup at no load.
     - partly open: zero load read 1.23% / 1.39% (V20 / V13) at tt and 1.04% / 1.36% at slow_cold on the waveforms of the third build's CI signoff run (2026-12-22); fourth build outside CI: 1.29% / 1.35% tt, 1.08% / 1.32% slow_cold, 2.15% / 1.04% fast_hot at zero load, 1.28% / 1.11% at V20 0 / V13 1 mA (tt); no figure in a CI run of this build (pending v20_mean, v13_mean).
   * - L2
     - high
     - EN at 1.2 V could not force the VIN-domain switches open; a stopped cell kept a phase
       closed.
     - Kit AND of EN and RUN into ls_hv into the nonoverlap's force-open input; SLICE enables
       level-shifted; ls_hv low while VDDL is low.
     - nonoverlap_tb (ENH low: PA, PB at or below 1.4 mV); ls_tb (OUT low with VDDL = 0).
     - partly open: ls_hv keeps OUT high if VDDL is lost while IN is high (pending
       ls_hv_vddl_loss); the start-up with the supplies in either order is not run (pending
       supply_order).
   * - L3
     - medium
     - At fast_hot the loop runs near code 3 to 4, where one code is 20 to 30% of f.
     - Gears; the lowest codes unused (CODE_MIN 4).
     - regulation at fast_hot, code in the waveforms.
     - partly closed: fast_hot at 1 mA / 1 mA inside 3% in the third build's CI signoff run (2026-12-22) (1.64%).
   * - L4
     - high
     - Starting the up cell after V13 is up forward-biases S2's drain-to-well junction.
     - Both cells start together; S2's and S3's n-wells on VIN (sw_up).
     - startup bench: well_margin_mv over every slice, row startup_well_margin, three corners.
     - partly closed: well_margin_mv -133.4 / -126.8 / -142.6 mV (tt / slow_cold / fast_hot, startup, no load, eighth build, runs outside CI; row -300), not yet in a CI run (pending startup_well_margin).
   * - L5
     - high
     - The first edges after enable drive CB 1.3 to 1.8 V below VSS.
     - S4 at least 3x S3's conductance (sw_tb, every corner); start at one slice and a low
       code; the down cell's S3 weak (S3W, 1.2 of 5 um) until the controller's S3ON13 rises
       (V13 at its target, or the cell saturated at 4 slices and code 31) or V13 stands above
       about 1.15 V (lvl13, so that a start with V13 charged has the whole S3 at once).
     - startup bench: cb_min_mv over every slice, row startup_cb_min, three corners.
     - partly closed: cb_min_mv -188.8 / -133.9 / -243.3 mV (tt / slow_cold / fast_hot, startup, no load, eighth build, outside CI; with the full load -207.0 / -148.2 / -263.8 mV; row -300), against -328 / -261 / -366 mV before the weak S3; benches/cells/downstart_tb.sp gives the cell's own; not yet in a CI run (pending startup_cb_min).
   * - B1
     - medium
     - The ripple budget used a point PFM never reaches: V13 ripple 96 to 139 mV.
     - Budget from I / (4 f C) with gears; 12 / 9.1 pF slices, eight a cell.
     - regulation ripple rows.
     - open: as O1.
   * - B2
     - medium
     - The accuracy budget had no packet term: worst 1 us mean +9 to +12% on V13 at no load.
     - One slice at light load; the edge skip.
     - regulation mean rows at 0 mA.
     - partly open: as L1.
   * - B3
     - medium
     - Start-up overshoot at no load cannot bleed off within 4 us.
     - A full-high run of steps pushes the code down by 4 a step (tests/rtl/jescap_ctrl_tb.sv).
     - startup at no load, three corners.
     - partly closed: start-up at no load settles in 1.032 / 1.620 / 1.060 us at tt / slow_cold / fast_hot (eighth build, startup deck of 2.7 us, outside CI); not yet in a CI run (pending startup).
   * - B4
     - CI
     - The CI time budget did not close.
     - Benches start from the running state; connect elements; windows as long as a figure
       needs; ngspice's KLU solver (18% less an iteration); each bench's budget set at the
       cost bar (10 minutes for regulation, 14 for the other whole-converter benches); the
       rows that add whole-converter runs moved to benches/extra.toml, outside CI.
     - each bench's run time in CI's run (doc/design-notes.md).
     - open: on CI's machine a whole-converter run takes 25 to 29 minutes with KLU and eight at once, over its budget, so each whole-converter row fails in CI as a time-out and stands in pending with its figure from runs outside CI (doc/design-notes.md, "Fifth build: what a run costs and what CI can run"; pending sim_cost).
   * - B5
     - medium
     - The load-step margin was overstated: V13 excursion 150 to 230 mV.
     - Push-up after consecutive lows; edge skip.
     - loadstep bench at three corners.
     - closed on the schematic in the third build's CI signoff run (2026-12-22): V13 moves 50.8 / 34.8 / 52.2 mV (row 200); fourth build outside CI: 63.8 / 45.8 / 87.1 mV (tt / slow_cold / fast_hot).

The second review of the plan
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 7 22 22 22 22

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
     - Status
   * - R1
     - medium
     - Removing both loads leaves the rails high for about 50 us, since the code falls one step
       at a time.
     - A high comparator reading blocks the next power edge directly (the DCO's counter holds
       while SKIP is high).
     - unload bench, 1 to 0 mA on each rail, tt (rows unload20, unload13).
     - open: the unload bench (benches/unload.sp, `make unload`) runs 3.2 us, over a run's budget, and is not in the CI configuration; at tt outside CI (eighth build, 2026-12-24) V13's unload recovers at once (never left 3%, 62.7 mV up), but V20 stands 3.1 to 3.2% high from the up cell's stop to the run's end, so the run is void (pending unload_recovery).
   * - R2
     - medium
     - At light loads the code loop swings beyond 3%, and only 0 and 1 mA are simulated.
     - The same edge skip: at one slice each decision passes or blocks the next edge.
     - lightload bench at 0.05, 0.15 and 0.4 mA on both rails, tt (rows light_*).
     - open: row light_load_mean of benches/extra.toml, outside CI (eighth build, 2026-12-24, tt): 0.32% at 0.05 mA; void at 0.15 and 0.4 mA (a cell stops once in the window and runs on, so no refresh there has context on both sides; the void runs' cycle means within -1.5 to +1.2%) (pending light_loads).
   * - R3
     - high
     - Every start-up forward-biases switch junctions, and no row limits it.
     - S2's and S3's n-wells on VIN in sw_up; rows startup_cb_min and startup_well_margin;
       the down cell's S3 weak during start-up (S3ON13, lvl13).
     - startup bench at three corners.
     - open: as L5.

The review of the first build
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 7 22 22 22 22

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
     - Status
   * - F1
     - high
     - A whole-converter run costs about 50 min of one core per us; every run timed out in CI.
     - Connect elements in place of 87 buffers; comparators clocked only when a reading is
       needed; the DCO ring at 2 f_sw; gear reltol 1e-3 with a 50 ps step cap (the cause of
       "timestep too small" found: NaN in failed Newton attempts); shorter benches.
     - each bench's run time and profile in CI's run (doc/design-notes.md).
     - open: as B4.
   * - F2
     - high
     - Gate drive and harness 1.31 mW at k = 4, 30 MHz; efficiency 53.7% at tt.
     - 12 / 9.1 pF slices with narrower switches and drivers; DCO top near 55 MHz at tt.
     - drive_tb (779 uW); efficiency row at three corners and five mismatch samples.
     - partly closed: efficiency 65.0 / 66.1 / 64.0% in the third build's CI signoff run (2026-12-22); the loss table is not made (pending loss_table).
   * - F3
     - medium
     - The load- and line-step benches stepped while the loop still caught its first load.
     - The step only after both rails' cycle means were inside 3% for 0.2 us, checked in
       benches/measure.py (else void).
     - tests/test_measure.py; loadstep and linestep at three corners.
     - built; the line step (stretch) outside CI (eighth build, 2026-12-24): 2.49% at tt, 1.37% at slow_cold, void at fast_hot, where V13 sat 6.5% low at 3.15 V before the step (pending line_step_supply, low_input_hot).
   * - F4
     - medium
     - The efficiency window ignored the energy stored on the capacitors (+-1.3 to +-3.6
       points).
     - Whole cycles, less the change of 1/2 C V^2 of every capacitor that stores energy.
     - tests/test_measure.py known-answer case.
     - closed in the measurement.
   * - F5
     - medium
     - No-load means not measurable in a 0.5 us window (a stopped cell refreshes every 4 to 6
       us).
     - Windows of whole cycles or of the specification's 1 us windows while stopped, checked
       (else void); the noload window holds a refresh of each stopping cell.
     - tests/test_measure.py; regulation at zero load, noload at tt.
     - partly open: no-load current has no figure (the up cell's first refresh comes some 9 us after enable at tt; pending noload_input_current).
   * - F6
     - medium
     - The first high reading dropped to one slice at code 8 whatever the load.
     - Removed: a high reading after a climb keeps the slices.
     - tests/rtl/jescap_ctrl_tb.sv (keep_slices, part_high cases); startup at full load.
     - built; start-up at full load settles in 1.163 us at tt (fourth build, outside CI); slow_cold and fast_hot not run.
   * - F7
     - high
     - The comparator's decision-dependent kickback built up on the divider tap.
     - Sample-and-hold input reset with the latch.
     - offset bench through the divider, 20 fixed-seed samples at three corners.
     - closed at three corners: trimmed offset at most 1.29 mV (tt), 0.82 (slow_cold), 1.49
       (fast_hot) in the CI signoff run of 2026-12-22; fourth build (cal_mux without its INP/INN capacitors), 5 samples outside CI: trimmed 0.45 to 1.04 mV at tt and slow_cold; fifth build's CI signoff run (2026-12-23): 0.30 to 1.16 mV tt, 0.23 to 1.04 slow_cold, 0.53 to 1.51 fast_hot in 18 of 20 (samples 2 and 7 tripped outside the +-8 mV ramp); this build, fast_hot samples 1 to 8 outside CI: at most 1.60 mV but sample 2's V13 comparator, 2.62 mV (O4).
   * - F8
     - medium
     - signoff refused the offset rows and line_step (no {vdd}, no reason).
     - The lock gives each its reason; the project copies the lock.
     - ``signoff lock``.
     - closed.
   * - F9
     - low
     - A second source of the corners in a home-made runner.
     - Block benches in benches/cells/blocks.toml, run with ``signoff sim``.
     - the block benches.
     - closed.

The review of the third build
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 7 22 22 22 22

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
     - Status
   * - G1
     - high
     - After enable the down cell's comparator tripped about 13% low and recovered with tau
       near 1.5 us: startup void at every corner (V13 at 1.22 V at tt).
     - CAL leaves the controller's wrapper inverted (CALN), so d_cosim's 0 at the operating
       point is the reset state and REFR13 holds 0.799 to 0.802 V through reset; cal_mux
       without its 150 fF capacitors on INP and INN; div13 with a unit a third of div20's
       length, so both taps recover with 0.42 us at tt (div_tb); each divider's capacitive
       ratio counts the comparator's hold capacitor. Not built: INP precharged to the tap
       (INP's junctions and the hold capacitor still bring REFR's 0.8 V onto a tap at 0 V at
       a cold start, +145 mV).
     - startup at three corners with REFR and TAP saved; the re-enable run at tt.
     - partly closed: startup at no load settles in 1.032 / 1.620 / 1.060 us at tt / slow_cold / fast_hot, with the full load 1.276 / 1.898 / 1.272 us (eighth build, outside CI); at slow_cold the cold-start charge on the taps holds the rails low until 1.6 us, inside the row's 4 us, and voided only the earlier 2.1 us deck; re-enable at tt reads 0 (EN low from 1.3 to 1.4 us, both rails inside 3% throughout); the charge itself stays (pending cold_start_tap_charge).
   * - G2
     - medium
     - A restarted cell stepped on a stale decision for two to four steps; at slow_cold a
       refresh added a slice and lasted nine steps.
     - The DCO's ARM latch keeps RUN's rising edge from clocking the comparator (the first
       decision comes after the first two power edges); a restarted cell holds its code and
       slices for up to 5 steps while it reads low and takes a high at once.
     - tests/rtl/jescap_ctrl_tb.sv; a light-load refresh at slow_cold.
     - closed at the block and in the controller bench: a light-load refresh at slow_cold stays at one slice and code 4, 3 to 4 steps long (a 2.2 us copy of the lightload deck, 50 uA, outside CI); cosim_tb wakes at k = 1, code 4.
   * - G3
     - medium
     - 59% of a regulation run came before its window (calibration 17%, the catch 30%).
     - Loads on as soon as calibration ends; a code search after a push (the step halves each
       step, after Salem and Mercier); calibration kept from enable in every bench but the
       start-up, since a deck cannot tell a mismatch sample from a nominal run and every
       mismatch sample must calibrate. The search did not make the catch faster (the slices
       still follow one a step after three lows).
     - each run's analysis time in CI's run.
     - open: the catch is as before (both rails inside 3% 0.94 / 1.0 us at tt); pending sim_cost.
   * - G4
     - spec
     - The DCO was binary-weighted; the specification names a thermometer-coded DCO.
     - 31 unit legs, leg i switched by bit i of a thermometer code (cells/dco.sp); the
       controller keeps a binary register and outputs the thermometer code (89-bit d_cosim
       vector).
     - dco_tb at three corners; the cost per iteration before and after.
     - closed: f_sw at codes 31 / 16 / 4: 55.25 / 31.11 / 10.72 MHz tt, 37.54 / 22.41 / 8.03 slow_cold, 74.76 / 42.17 / 14.83 fast_hot, every printed step positive (dco_tb); 7% more an iteration in the whole converter, 22% more in a stopped 60 ns copy.
   * - G5
     - spec
     - V13 has two output-capacitor cells (about 0.9 nF); the specification gives 400 pF a rail.
     - One output capacitor a rail, changed together with smaller packets (the power stage and
       the loop) so that every met row stays met.
     - cfly_tb; ripple rows at three corners.
     - open: a first copy with one 400 pF capacitor a rail (ninth build, runs of 2026-12-24 outside CI) read V13 ripple 147.3 mV at tt and 127.1 at slow_cold: the ripple is the edge skip's limit cycle, so the skip must decide at each power edge or the code loop hold each cell's capacity near its load; not landed (pending v13_ripple, v20_ripple, output_capacitance).
   * - G6
     - CI
     - A regulation run used 16 to 17 of its 20 minutes with eight at once.
     - Every whole-converter run at most 70% of its budget.
     - each run's analysis time in CI's run.
     - open: as B4.
   * - G7
     - doc
     - The review table lacked a severity column and was not where the specification puts it.
     - This file, doc/design_review.rst.
     - the file.
     - closed.
   * - G8
     - medium
     - The regulation window was read while both codes still walked down.
     - benches/measure.py finds when each running cell's code first held within 2 steps with
       its slices unchanged for 0.2 us (held_us) and prints each code's range in the window;
       it voids a run that never holds where the deck asks for a settled window. The
       regulation deck still reads a stated window (0.35 us after the loads' ramp): with this
       controller the codes walk about 1 us longer, and a window that waits for them costs a
       run over its 20-minute budget.
     - tests/test_measure.py known-answer cases; the code in the regulation plot.
     - open: the measurement is built and tested; the regulation window does not wait for it yet (pending regulation_window_settled).
   * - G9
     - doc
     - V13 ripple read as met at slow_cold; tt's 1 mA mean margin overstated; ss, 85 C, 3.15 V
       unnamed; EN at power-up unstated.
     - Sentences in README, pending, notes.
     - the documents.
     - closed.
