# Review table

For each finding of the plan's design review (IDs O, L, B) and of the second review of the
plan (IDs R1 to R3), what shows it closed, or that it is still open and why. "Run" names the
bench and corner; every figure is from the schematic (ngspice, kit models) unless said
otherwise. "The CI signoff run" is the whole `signoff run` of signoff/jescap.toml in CI on a
clean clone, 2026-12-22 (the third build: binary-weighted DCO code, the code loop's push-down
on full-high steps only, the 0.8 us regulation window from 1.13 us).

| ID | Finding (short) | What is built | What shows it | Status |
|---|---|---|---|---|
| O1 | frequency alone cannot keep the charge per edge small | unit slices (k = 1..4 a phase, SLICE enables through ls_hv), gears in rtl/jescap_ctrl.sv, phases in quadrature (dco Johnson counter), edge skip | regulation bench: ripple at 3 corners, slices printed | open: in the CI signoff run (1 mA / 1 mA) V13 ripple 70.8 mV at tt, 56.3 at slow_cold, 75.7 at fast_hot (row 60), V20 75.4 / 54.6 / 104.8 mV (row 80); each up-cell edge at four slices pulls V13 down 30 to 50 mV (signoff/pending v13_ripple, v20_ripple) |
| O2 | comparators on free-running CLK sample the ripple at one phase | each comparator clocked by its own DCO tap CKM (midway between power edges) through cal_mux; CLK only while calibrating or stopped (CKSEL); two-flop synchronisers | regulation mean rows; the code-against-CLK sweep | partly closed: cycle means at 1 mA / 1 mA inside 3% at three corners and five mismatch samples in the CI signoff run (worst 2.43%); the sweep is not run |
| O3 | one DCO code is 11-17% of f where the loop sits | gears keep the code >= 12 with k > 1; codes below 4 stop the cell (CODE_MIN) | regulation mean rows, code in the waveforms (benches/plot_regulation.py) | partly closed: at 1 mA / 1 mA the codes settle between 8 and 31 at k = 4 (regulation bench, tt, schematic, doc/regulation_tt.png); the zero-load points did not finish |
| O4 | kickback not calibrated out (stiff VREF against soft tap) | replica of the tap's R and C on REFR; INP and INN both reach the comparator through matched gates in cal_mux | offset bench (trip through the divider in operation) | open: after calibration no trip is found in a +-8 mV ramp (benches/offset.sp, signoff sim, tt, 2 samples): by analysis, decision-dependent kickback on the 385 kohm tap holds the comparator; the raw trips were -4.2 / +1.0 and +3.4 / +0.2 mV; in `signoff run` the row is refused because the bench has no VIN supply while the locked row's corners set vdd |
| O5 | hv pmos capacitor not in accumulation | cfly_up is sg13_hv_svaricap, gates on CT, well on CB | C-V of cfly_up: 5.92 to 6.27 pF over CT-CB 0.7 to 2.0 V (benches/cells/cfly_tb.sp, tt; 5.80 to 6.09 at slow_cold, 6.06 to 6.47 at fast_hot) | closed at the block (all three corners) |
| L1 | one restart edge at light load overshoots 3% | one slice at light load; a high reading skips the next power edge in the DCO (SKIP) | regulation at i = 0; startup at no load | partly open: at zero load the CI signoff run's waveforms, re-measured with the fixed benches/measure.py, read 1.23% / 1.39% (V20 / V13) at tt and 1.04% / 1.36% at slow_cold; fast_hot void (the up cell refreshes about every 0.8 us); startup runs not finished |
| L2 | EN could not build "switches open"; RUN reached only the DCO | kit AND of EN and RUN into ls_hv into nonoverlap's ENH (forces PA = PB = 0); SLICE enables level-shifted | nonoverlap_tb: ENH low keeps PA, PB at or below 1.4 mV; ls_tb: OUT low with VDDL = 0 | partly open: ls_hv keeps OUT high if VDDL is lost while IN is high (ls_tb); the startup bench with supply order is not run |
| L3 | at fast_hot the loop sits at code 3-4 | gears; CODE_MIN = 4 | regulation at fast_hot, code in the waveforms | partly closed: at 1 mA / 1 mA, fast_hot, the up cell ends at two slices and the cycle means are inside 3% (CI signoff run: 1.64%); light loads not run to the end |
| L4 | up cell started after V13 forward-biases S2's well | both cells start together (controller); S2's and S3's n-wells on VIN (sw_up) | startup: well_margin_mv over every slice, row startup_well_margin | open: startup runs not finished |
| L5 | first edges drive CB 1.3-1.8 V below VSS | S4 >= 3x S3's conductance (3.09x or more at every corner, sw_tb); start at one slice and a low code | startup: cb_min_mv over every slice, row startup_cb_min | open: startup runs not finished; steady switching gives -0.21 V (sw_tb, tt) |
| B1 | ripple budget used a point PFM never reaches | budget from I/(4 f C) with gears; 12 / 9.1 pF slices, 8 a cell; two cout cells on V13 | regulation ripple rows | open: ripple rows missed at tt and fast_hot (O1's figures) |
| B2 | accuracy budget had no packet term | one slice at light load; edge skip | regulation mean rows at 0 mA | partly open: zero load as L1; the one-rail-loaded points did not finish inside 20 minutes |
| B3 | start-up overshoot at no load cannot bleed off | first high reading drops to k = 1 at code 8 (controller, checked by tests/rtl/jescap_ctrl_tb.sv) | startup at no load | open: runs not finished |
| B4 | CI time budget did not close | benches start from the running state; connect elements; binary DCO code; a 20-minute budget a run | each bench's run time (doc/design-notes.md) | open: a regulation run at 1 mA / 1 mA (1.93 us) takes 938 to 1010 s of analysis with eight runs at once; the zero-load points, start-up and no-load runs exceed 20 minutes (signoff/pending sim_cost) |
| B5 | load-step margin overstated | push-up after consecutive lows; edge skip | loadstep bench at 3 corners | closed on the schematic: in the CI signoff run V13 moves 50.8 / 34.8 / 52.2 mV (tt / slow_cold / fast_hot, row 200) and V20 recovers in 0.35 / 0.37 / 0.39 us (row 2) |

## Second review of the plan (cases found by reading; each held for the plan as written)

| ID | Case (short) | What is built | Status |
|---|---|---|---|
| R1 | removing both loads leaves the rails high for about 50 us, since the code falls one step at a time | a high comparator reading blocks the next power edge directly: the DCO's counter holds while SKIP (the comparator's latch) is high, before any synchroniser or code step | still open and listed (signoff/pending unload_step_rows): the 1-to-0 mA rows and their bench are not built, and no whole-circuit run has finished |
| R2 | at light loads the code loop swings beyond 3%, and only 0 and 1 mA are simulated | the same edge skip: at one slice each decision passes or blocks the next edge | still open and listed (light_load_rows): rows at 0.05, 0.15 and 0.4 mA not built |
| R3 | every start-up forward-biases switch junctions, and no row limits it | S2's (and S3's) n-well on VIN in sw_up; rows startup_cb_min (V(CB) >= -300 mV) and startup_well_margin (node at most 300 mV above its well) on the startup bench | still open and listed: the weak S3 of the down cell during start-up is not built (soft_start_s3), and the startup runs have not finished |


## Review of the first build (F1 to F9)

Figures from `signoff sim` runs of single benches at tt on the schematic (doc/design-notes.md
names each), and from the CI signoff run where it is named.

| ID | Finding (short) | What was done | What shows it | Status |
|---|---|---|---|---|
| F1 | a whole-converter run costs about 50 min of one core per us | connect elements in place of 87 buffers; comparators clocked only when a reading is needed (CMPCK in calibration and while stopped, the DCO's tap twice a cycle while running); DCO ring at 2 f_sw; calibration 24 CLK; damped package; gear reltol 1e-3 with a 50 ps step cap (the cause of "timestep too small" found: NaN in failed Newton attempts) | cost table in doc/design-notes.md: regulation 27.8 min for 0.9 us -> 959 to 1039 s for 1.93 us in the CI signoff run (eight at once); binary DCO code 12% less an iteration | open: the 8-minute bar is missed; start-up, no-load and the one-rail-loaded regulation points exceed 20 minutes (pending sim_cost) |
| F2 | gate drive 1.31 mW, efficiency 53.7% | 12 / 9.1 pF slices, narrower switches and drivers; DCO top at 55 MHz and new gear rules so full load runs near 25 to 30 MHz | drive_tb 779 uW at k = 4, 30 MHz; efficiency at 1 mA / 1 mA in the CI signoff run 65.0% (tt), 66.1% (slow_cold), 64.0% (fast_hot), 64.6 to 66.2% over five mismatch samples | partly closed: the efficiency row is met at three corners; the loss table (each term from a run) is not made |
| F3 | steps taken while the loop still catches its load | loads ramp in after calibration; loadstep, linestep and unload check in measure.py that both rails were inside 3% for 0.2 us before the step, else the run is void | tests/test_measure.py (unsettled step is void; a sparse cell's last whole cycle is judged); the load step in the CI signoff run finds the loop settled at three corners, and the check voids the line step at tt (V13 4.2% off before the step at VIN 3.15 V) | built; line step open (pending line_step_supply) |
| F4 | efficiency window ignores stored energy | whole down-cell cycles; change of 1/2 C V^2 of rails, decoupling and every flying capacitor subtracted | tests/test_measure.py known-answer case (80% with 10 nF charging) | closed in the measurement |
| F5 | no-load means not measurable in 0.5 us | windows of at least 8 cycles or 2 us of stopped 1 us windows (checked, else void); noload window must hold two refreshes of each stopping cell; light-load and unload benches (benches/review.toml); stopped comparators fire once a step | tests/test_measure.py; the CI signoff run's zero-load points (3.13 us) finished in 1045 to 1157 s | open: at fast_hot the window holds neither 8 cycles nor 2 us stopped (the up cell refreshes about every 0.8 us); the one-rail-loaded points, no-load and light-load runs exceed 20 minutes; no rows for R1/R2 yet (pending) |
| F6 | first high reading drops to one slice | removed: a high reading after a climb keeps the slices; a run of full-high steps (high at every edge) steps the code by -4, a step high at some edges by -1 | tests/rtl/jescap_ctrl_tb.sv (keep_slices and part_high cases); regulation runs keep four slices through the window at tt | built; start-up at full load not yet settled (pending startup) |
| F7 | decision-dependent kickback on the tap | sample-and-hold input reset with the latch | offset bench in the CI signoff run of 2026-12-22 (schematic, gear 1e-4, 20 fixed-seed samples a corner): trimmed offset at most 1.29 mV at tt, 0.82 mV at slow_cold, 1.49 mV at fast_hot (limit 2); raw up to 15.3 mV | closed at three corners (row offset_trimmed met) |
| F8 | offset rows and line_step refused | lock copied again | `signoff lock`: LOCK PASS | closed |
| F9 | unitsim a second source of corners | block benches in benches/cells/blocks.toml run by `signoff sim`; tools/unitsim removed | block bench runs in this build | closed |
