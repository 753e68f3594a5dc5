# Design notes: failures met, their causes and fixes

Each entry names the bench or run that showed it. All figures are from the schematic (ngspice,
kit models) unless said otherwise.

## Second build: power stage, loop and sensing
- **6 pF slices left the switches wider than the flying capacitors could use** (downcell_tb /
  upcell_tb, tt, 4 slices, 30 MHz: output resistance mostly the slow-switching limit). Fix:
  12 pF (down) and 9.1 pF (up) a slice, switches and drivers at 0.55x / 0.6x, the drivers'
  closing edges halved: gate drive and harness 779 uW for both cells at k = 4, 30 MHz (drive_tb,
  gear 1e-3; 1328 uW before); open loop 73.9% (down, 1.5 mA) and 71.3% (up, 1 mA).
- **The loop pushed the down cell to 90 MHz, where it gains no current** (regulation bench, tt,
  gear 1e-3, 50 ps cap: V13 settled 3 to 4% low at code 31 with 4 slices). Cause: with 12 pF
  and the narrower switches the cell is limited by its switches above about 30 MHz (downcell_tb:
  155 ohm at 30 and at 40 MHz), and at 90 MHz the dead times and switch edges take half of each
  phase; a low reading still asked for more code. Fix: DCO starve devices w 0.9 (code 31 at
  55 MHz tt, 37 slow_cold, 75 fast_hot), gears at code 20 up and 6 down.
- **The code drifted up while the edge skip regulated** (the same run): a reading between two
  skips is low half the time, and push-up (+4) outweighed a high step (-1). Fix: a step reads
  high if the comparator read high at any edge since the last step.
- **Dropping a slice on a run of highs made a limit cycle of slices** (regulation, tt: the
  window's last cycles 3.1% low). Fix: a run of highs steps the code by -4; slices drop only by
  the gear-down rule. Efficiency then 64.2% at tt (1 mA / 1 mA), worst cycle mean 1.9% (V13).
- **The ripple rows are not met** (same runs: V13 106 to 144 mV, V20 65 to 103 mV). Cause: a
  power edge of 3 to 4 slices of 12 pF moves 25 to 30 mV into 450 pF, and the skip removes edges
  in pairs so the next packets come together. Open (pending v13_ripple).
- **Start-up at no load stops with V13 about 6% low** (startup bench, tt, 3.0 us: V13 1.22 to
  1.23 V from 1.2 us on, V20 at target; 30 to 38 minutes of one core). Not traced yet.
- **The comparator's gate charge moved the tap with the clock's duty** (offset bench, tt): F7's
  cause. Fix: the inputs are sampled onto 150 fF hold capacitors reset with the latch
  (cells/comparator.sp); trimmed offsets 0.53 to 1.49 mV at fast_hot (20 samples).
- **The latch regenerated faster than a 150 ps step resolves** (comparator_tb at gear 1e-3: the
  step diverged to a NaN at 288 ns). Fix: 20 fF on P and Q and skewed inverters behind them;
  trips within 0.05 mV of gear 1e-4 at three corners.
- **Calibration took 30 CLK with two synchroniser flops on a CLK-synchronous decision.** Fix:
  calibration reads its CMPCK-clocked decision through one flop: 24 CLK (0.48 us) with 2 CLK of
  trim settling (tests/rtl/jescap_ctrl_tb.sv, benches/cells/cosim_tb.sp).

## Third build: the loop's push-down, the windows
Runs outside CI: copies of the regulation deck with the window lengthened to 1.0 us (t1 = 2.03
us), run by ngspice straight from the run folder that `signoff sim signoff/jescap.toml
regulation --corner C --samples 0 --at i20=1e-3 --at i13=1e-3` writes (no time limit), four at
once; figures by benches/measure.py on sub-windows of the same waveforms; schematic.
- **The code loop drove both cells far below the load's need, and the rails sagged 10 to 15%
  every 0.5 to 0.8 us** (tt, 31 unit DCO legs, 50 ps cap: V20 down to 1.69 V at 1.6 us and
  V13 to 1.10 V at 1.8 us, after 0.3 us inside 3%; worst cycle means over 1.03 to 1.83 us
  14.4% (V20) and 8.5% (V13); with a 0.1 ns cap 16.9% and 4.0% at tt, 10.5% and 7.2% at
  fast_hot). The CI signoff run's figures inside 3% had been windows that missed a sag.
  Cause: a step reads high if the comparator read high at any CLK edge since the last step,
  and three high steps in a row switched to code -4 a step. While the edge skip trims a loaded
  cell's edges nearly every step reads high somewhere, so the push ran the code down 4 a step
  and the gear-down rule then dropped slices, until the rails fell well below target; the
  climb back (+1 a step, then a slice a step) took 0.2 to 0.3 us. Fix (rtl/jescap_ctrl.sv): a
  step that is high at some edges steps the code by -1; only full-high steps (high at every
  edge since the last step: the skip held the cell the whole step, as when a load is
  released) count towards a push and step by -4. tests/rtl/jescap_ctrl_tb.sv checks the new
  case (steps high at one edge of two: -1, no push) against its reference model; the unchanged
  RTL fails it (11564 failures). Then, the same copies: tt
  1.17% (V13) / 0.63% (V20) over 1.03 to 1.83 us, efficiency 64.2%, ripple 53 / 78 mV; the
  code settles and walks down by one step at a time as the skip acts.
- **After calibration the rails dip 5 to 10% while the loop catches the 1 mA loads, and at
  slow_cold they are back inside 3% only at about 1.1 us** (same runs: V13 1.20 V at 0.86 us
  at tt, V20 1.80 V at slow_cold). Cause: the cells start at one slice, the first readings
  are high (the loads ramp in from 0.58 us onto rails charged to their targets), and the
  slices follow only after three low steps, one a step. The windows over 1.03 to 1.83 us read
  3.80% (V13) at slow_cold, all in the first cycles. Change in the bench: the window starts
  0.55 us after the ramp begins (1.13 us) and lasts 0.8 us, which holds 9 to 11 up-cell cycles
  at full load (the 0.6 us window held 6 to 7): over 1.13 to 1.93 us the same waveforms read
  1.14% / 0.63% at tt, 1.56% / 1.17% at slow_cold and 2.99% / 0.94% at fast_hot (V13 / V20).
  The load- and line-step benches move their steps from 1.2 to 1.3 us for the same reason.
- **Gears at higher codes (GEAR_UP 26, GEAR_DOWN 11, in place of 20 and 6) were tried and not
  taken** (regulation bench with the binary DCO and the windows above, 1 mA / 1 mA, three runs
  at once, the controller built with `make rtl RTL_PARAMS=...`; the controller bench passes
  with them). The up cell then carries its load on 2 to 3 slices at a higher rate: 13 up-cell
  cycles in the window at tt and fast_hot (12 and 8 with the present gears) and V20 ripple
  84.6 mV at fast_hot (104.8), but 82.7 mV at tt (75.4) and efficiency 61.9% at fast_hot
  (64.0%); slow_cold never geared down (the same figures). The present gears meet more rows.

- **More output capacitance meets both ripple rows at tt and fast_hot; measured, not yet
  taken** (regulation bench, 1 mA / 1 mA, copies of the decks of the CI signoff run's build
  with cout cells added in top/jescap.sp and the stored-energy estimates raised to match, run
  by ngspice from `signoff sim` run folders, four at once, after the CI run). A second cout
  cell on V20 (about 1 nF): V20 ripple 41.8 mV at tt and 60.7 at fast_hot (75.4 and 104.8 in
  CI), V13 62.3 and 68.0 mV. With it and a third cout cell on V13 (about 1.35 nF): V20 46.8 /
  60.2 mV, V13 50.8 / 48.1 mV (tt / fast_hot; rows 80 and 60), cycle means 1.07% / 1.54%
  (V13) and 0.44% / 0.63% (V20), efficiency 65.3% / 62.0%; 153637 / 170807 iterations, 1032 /
  1150 s. Cause of the ripple, from the CI run's waveforms: each up-cell edge at four slices
  moves its packet out of V13 into V20 (V13 down 30 to 50 mV in 15 ns at fast_hot). Not in the
  build yet: the whole configuration has not been run with it (signoff/pending v20_ripple,
  v13_ripple).

- **The measurement voided the zero-load regulation points of the CI signoff run** ("time
  3.13e-06 outside the waveform [0, 3.13e-06]" at tt and slow_cold, though the runs finished).
  Cause: benches/measure.py cut a stopped stretch into equal windows as a + (k + 1) step, and
  1.13 + 2 x 1.0 us rounds to 3.1300000000000005 us, past the run's last point. Fix: the last
  window ends at the stretch's end exactly (tests/test_measure.py); the CI run's waveforms
  re-measured: 1.23% / 1.39% (V20 / V13) at tt, 1.04% / 1.36% at slow_cold.
- **The load step was voided where V20's cell, at 0.1 mA, switches less than once in the
  0.2 us settle window** (loadstep runs outside CI from `signoff sim` run folders, third build, tt: "no whole cycle or stopped
  window in [1.1e-06, 1.3e-06]"). Fix: the settled check also judges that cell's last whole
  cycle before the step (tests/test_measure.py, in band and 5% low); the load step then reads
  50.8 mV and 0.35 us at tt.
- **A 0.1 ns step cap changed the regulation figures by more than 1%** (tt, same fixed loop:
  V13 2.34% against 1.17% over 1.03 to 1.83 us, V13 ripple 94 against 53 mV; 34440 against
  47010 points, 144855 against 163492 iterations, 1092 against 1203 s, four runs sharing the
  machine). The loop's path depends on single comparator decisions, and the looser step moves
  them. The 50 ps cap stays in every whole-converter deck.

## Second build: cost of a whole-converter run (tt, one core, regulation bench)
Each row changes one thing from the row above (figures from `rusage all`; the machine ran
other jobs beside, so times are upper bounds).

| Run | Simulated | Accepted / rejected | Iterations (a point) | Time |
|---|---|---|---|---|
| first build, as in CI (gear 1e-4; architecture.md's profile) | 0.9 us | 21495 / 10557 | - | 27.8 min |
| connect elements for the 87 buffers, comparators clocked only when a reading is needed (gear 1e-4) | 0.9 us | 18074 / 8397 | 85331 (4.7) | 11.7 min |
| the same, gear 1e-3 | 0.9 us | 6022 / 2140 | 33277 (5.5) | 4.5 min |
| second-build cells, gear 1e-3, 0.15 ns step cap | stopped at 1.36 us | 16609 / 4782 | 183398 (11) | 11.7 min |
| the same, 50 ps step cap (full regulation deck) | 1.45 us | 34468 / 2721 | 130511 (3.8) | 19.6 min |
| the same, trapezoidal | 1.45 us | 32476 / 730 | 116050 (3.6) | 17.5 min |
| slower DCO, new loop rules, 50 ps cap | 1.43 us | 31010 / 1524 | 107068 (3.5) | 16.9 min |
| comparator with P/Q capacitors, 0.1 ns cap | 1.63 us | 21610 / - | 101471 (4.7) | 14.3 min |

What sets the cost now: the step cap (50 ps gives 20 points a ns everywhere, calibration and
stopped cells included) and about 6.5 ms an iteration (about 930 kit MOS and 96 varactor
units at about 19 us each). The bar of 8 minutes for a regulation run is not met; start-up
(3.0 us: 30 and 38 min), no-load, load-step and zero-load regulation runs exceed 20 minutes.

## Whole-converter run times in the CI signoff run of 2026-12-22 (schematic, 8 runs at once on 8 cores)
From each run's `rusage all` (analysis time; regulation simulates 1.63 us, loadstep and linestep
2.0 us): about 23 points a ns at every corner (the 50 ps cap), 3.3 to 3.5 iterations a point,
7.7 to 8.4 ms an iteration with eight runs sharing the machine.

| Bench | Corner | Points / iterations | Analysis time |
|---|---|---|---|
| regulation 1 mA / 1 mA | tt | 37205 / 123400 | 989 s |
| regulation 1 mA / 1 mA | slow_cold | 36263 / 119142 | 981 s |
| regulation 1 mA / 1 mA | fast_hot | 38451 / 132067 | 1074 s |
| regulation, 5 mismatch samples | tt | 37147 to 37713 / 123199 to 128975 | 982 to 1055 s |
| loadstep | tt / slow_cold / fast_hot | 45469 / 44572 / 46315 points | 1133 / 1125 / 1180 s |
| linestep | tt | 46284 / 160542 | 1155 s |

Regulation at zero load (3.0 us), startup, noload, and linestep at slow_cold and fast_hot did not
finish inside their 20 minutes.

## Whole-converter run times in the CI signoff run of the third build (2026-12-22, schematic, 8 runs at once)
Binary DCO code, 50 ps step cap, regulation window 1.13 to 1.93 us (zero load: to 3.13 us),
load and line steps at 1.3 us (runs to 2.1 us). From each run's `rusage all`:

| Bench | Corner | Points / iterations | Analysis time |
|---|---|---|---|
| regulation 1 mA / 1 mA | tt / slow_cold / fast_hot | 44819 / 155406, 43482 / 149328, 46590 / 165937 | 969 / 959 / 1039 s |
| regulation, 5 mismatch samples | tt | 44667 to 45278 / 155256 to 159804 | 961 to 996 s |
| regulation 0 / 0 mA | tt / slow_cold / fast_hot | 67488 / 160107, 67115 / 160553, 68165 / 171622 | 1045 / 1078 / 1157 s |
| loadstep | tt / slow_cold / fast_hot | 47558 / 159051, 47130 / 160268, 48946 / 167291 | 1065 / 1091 / 1161 s |
| linestep | tt / slow_cold | 49171 / 174350, 47178 / 161233 | 1184 / 1115 s |

Did not finish inside 20 minutes: the regulation points with one rail at 0 mA and the other at
1 mA (3.13 us, one cell running throughout), start-up (3.0 us), no-load (3.9 us) and the line
step at fast_hot.
Profile from the same figures: regulation 1 mA / 1 mA tt 23.2 points a ns, 3.47 iterations a point, 6.2 ms an iteration; regulation 1 mA / 1 mA slow_cold 22.5 points a ns, 3.43 iterations a point, 6.4 ms an iteration; regulation 1 mA / 1 mA fast_hot 24.1 points a ns, 3.56 iterations a point, 6.3 ms an iteration; regulation 0 / 0 tt 21.6 points a ns, 2.37 iterations a point, 6.5 ms an iteration; regulation 0 / 0 fast_hot 21.8 points a ns, 2.52 iterations a point, 6.7 ms an iteration; loadstep tt 22.6 points a ns, 3.34 iterations a point, 6.7 ms an iteration; loadstep fast_hot 23.3 points a ns, 3.42 iterations a point, 6.9 ms an iteration; linestep tt 23.4 points a ns, 3.55 iterations a point, 6.8 ms an iteration. Every run takes 22 to 24 points a ns (the 50 ps cap); with both cells stopped (zero load) a point takes 2.4 to 2.5 iterations against 3.3 to 3.6 while the cells switch. The spec checks took 5387 s, `make test` about 92 minutes of wall time.

## Binary-weighted DCO code (cells/dco.sp)
Each DCO's 31 unit bias legs became five legs of 1, 2, 4, 8 and 16 units on a 5-bit binary
code (CODE20, CODE13 are the controller's code registers; the d_cosim output vector is 37 bits
in place of 89): 52 fewer kit MOS, 52 fewer rhigh and 52 fewer connect elements in the whole
converter. All figures from the schematic.
- **Cost per Newton iteration** (a 60 ns copy of the regulation deck under build/, tt, 1 mA /
  1 mA, gear 1e-3 with the 50 ps cap, `rusage all` after `run`; both DCOs are halted in those
  60 ns, calibration, but every device is loaded in every iteration): 1251 points and 2662 /
  2665 iterations both ways; transient load time 5.22 to 5.60 ms an iteration (median 5.33)
  with the unit legs, 4.41 to 5.72 (median 4.68) with the binary legs, 12% less at the median;
  transient analysis 6.93 -> 6.10 ms an iteration (medians). Four runs each, one at a time,
  alternating, on the shared machine; runs of the two copies side by side were too noisy to
  read (5.56 to 6.53 against 5.45 to 5.95 ms). The regulation bench itself was not run.
- **Monotonicity** (benches/cells/dco_tb.sp, gear 1e-4, f_sw at codes 31 / 24 / 16 / 15 / 8 /
  4 in MHz): tt 55.06 / 44.10 / 31.01 / 29.34 / 17.56 / 10.70, slow_cold 37.44 / 30.69 / 22.29
  / 21.18 / 13.01 / 7.98, fast_hot 74.62 / 59.69 / 42.14 / 39.92 / 24.11 / 14.82. The major
  carry 15 -> 16 is +1.67 MHz at tt, +1.11 at slow_cold, +2.23 at fast_hot, and every printed
  step is positive at each corner. The unit legs gave the same f_sw within 0.8% at each code
  the old bench printed (31, 24, 16, 8, 4) at each corner.
- **Legs drawn at w = 0.5 n um were 1.09 to 1.18 units each** (dco_tb, tt: 62.53 / 50.72 /
  35.73 / 32.82 / 19.82 / 11.69 MHz, code 31 13.6% above the unit legs' 55.06). Cause: the
  kit's rhigh conducts as w - 0.08 um (0.04 um off in its subcircuit, 0.04 um more through the
  model's xw), so a unit of w 0.5 conducts as 0.42 and a wider leg gains. Fix: leg n at
  w = 0.42 n + 0.08 um (a DC check at tt: 2.000 / 4.000 / 8.000 / 16.00 units).

## Second build: numerics of the whole converter
- **The regulation window of 0.6 us holds only 6 to 7 cycles of the up cell at full load**
  (CI signoff run of 2026-12-22, schematic: tt, fast_hot and mismatch samples 1, 4 and 5 voided by
  benches/measure.py's 8-cycle check; the up cell's switching rate with its skipped pairs is 11 to
  14 MHz there, not the 15 MHz the window assumed). Fix: a 0.8 us window from 1.13 us (third build,
  above), paid for in part by the binary-weighted DCO code.
- **A time point every 50 ps only while a DCO runs did not make the regulation run cheaper.**
  Tried: the decks' step cap raised to 150 ps (calibration, stopped cells) and, in the bench
  fixture, an XSPICE `square` model fed by max(RUN20, RUN13) whose corners (temporary
  breakpoints, which carry no post-breakpoint step cut; ngspice's dctran) fall every 50 ps while
  either DCO runs. A one-node deck showed the corners every 50 ps as meant; the regulation bench
  at tt (1 mA / 1 mA, `signoff sim`, two runs, with one and two cout cells on V13) then did not
  finish in its 20 minutes, against 14 to 17 minutes with the plain 50 ps cap. Not analysed
  further (each XSPICE temporary breakpoint also cuts the integration order to 1 for the next
  step, one likely cause). Withdrawn; the 50 ps cap stands (pending sim_cost).
- **"Timestep too small" in the whole converter was a NaN in a failed Newton attempt, not a
  stiff node** (benches/cells/dco_tb.sp with `set ngdebug`: "non-convergence, node ... is
  nan", every node NaN; each device evaluated alone at the last accepted voltages gave finite
  results). The kit's PSP and r3_cmc models run through ngspice's OSDI interface and have no
  voltage limiting; when a Newton attempt diverges to a NaN, ngspice shortens the step but
  starts the next attempt from that NaN, so the step falls to 1e-21 s whatever the tolerance
  (why itl4 and gmin did nothing). The attempts that diverge are the large steps (200 to
  1500 ps) taken across a slow ring edge of a DCO, inside which a squarer, a gate and a latch
  all switch. Seen in the whole converter under trap 1e-3 (0.694 us), gear 1e-3 (0.735 us with
  the second build's power stage; 0.805 us with kit flops in the DCO counter; 0.689 us with the
  two DCOs made unequal), and gear 1e-3 with the step capped at 0.5 ns (1.078 us): always just
  as a DCO's ring edge triggered its squarer or counter (regulation deck copies saving the DCO
  nodes, tt). Fix: every transient deck caps the step (`.tran` tmax) at 0.15 ns, which the
  DCO bench showed to run at every code and corner (0.2 ns stopped); while the cells switch,
  the converter's steps are 25 to 30 ps anyway.
- **The DCO's first counter raced at loose tolerance** (dco_tb, trap 1e-3, tt: CKA made 29
  rising edges where the ring clock made 128). Cause: the flops' two clock lines came from an
  inverter chain; while both were low, master and slave gates conducted together and the
  Johnson loop raced through. Fix: a counter of two latches opened in windows taken from ring
  phases half a ring period apart (cells/dco.sp).
- **The up cell's varactor returned NaN above about 52 C with bn on VSS**: the kit diode's
  junction potential (vj 0.1 V) falls through zero between 50 and 55 C, and its depletion
  capacitance is then NaN at any reverse bias. Fix: bn on the well (CB), so the diode is at
  zero bias in every state; the bottom plate is the named estimate in cfly_up.
- **Floating flying-capacitor nodes do not set the time step** (upcell_tb idle for 300 ns, trap
  1e-3, tt: 2935 points with the varactors, 3025 with MIM capacitors in their place). What the
  varactors cost is per iteration: about 19 us a unit, nearly three kit MOS.
- **The supply pins' bond wires rang on every clock edge while nothing switched**
  (calibration to 0.6 us, tt, trap 1e-3). The 1 nH wires with the chip's decoupling form tanks
  at 240 and 500 MHz; the package model now carries 3 ohm across each wire (benches/fixture.sp),
  an estimate of its loss there: 1669 points with it, 1358 with the wires shorted.


## Controller and co-simulation
- **An 87-bit d_cosim output reached ngspice as all zeros.** Cause: the Icarus link of d_cosim
  moves one 32-bit word per port. Fix: rtl/jescap_cosim.sv exposes the output vector as three
  port words (out[86:64], out[63:32], out[31:0]) declared MSB word first, so the deck still sees
  one 87-node vector (benches/cells/cosim_tb.sp, tt: mismatches = 0).
- **87 kit buffers took 5 min 17 s for 2 us** (benches/cells/cosim_tb.sp, tt). Cause: a `.tran`
  step of 20 ps caps the time step. Fix: `.tran 0.5n`; the 100 ps edges are digital events and
  are still resolved (26 s).
- **`$isunknown` on the wide output concatenation gave false hits in Icarus 13.** Fix: reduction
  XOR compared with `=== 1'bx` (tests/rtl/jescap_ctrl_tb.sv).
- **The whole converter took 2 minutes for 30 ns** (regulation deck, tt, before the fix). Cause:
  with XSPICE devices in the circuit ngspice sets trtol to 1, which roughly halves every time step
  of the analog part, and reltol = 1e-4 halved it again. Fix: `xtrtol=7` and the default reltol in
  signoff/jescap.toml (292 in place of 654 time points for the same 30 ns).
- **Even with nothing switching, the whole converter needed a time point every 0.12 ns**
  (regulation deck, tt, during calibration: 2769 points in 0.3 us). Cause: the 1 nH bond wires
  of VIN and VDDL with the chip's 40 pF and 20 pF of decoupling rang at 0.8 to 1.1 GHz with a Q
  of 5 to 7, re-excited by every clock edge. With the wires shorted the same run took 816 points
  (47 s in place of 113 s). Fix in the circuit: an output-capacitor cell (about 450 pF) on VIN
  and 100 pF of MOS capacitance on VDDL, so each wire and the chip form a damped tank (Q near 1).
- **The kit varactors of the up cell cost many Newton iterations while CT and CB float**
  (during calibration every switch is open): 20 iterations a time point, against 3.5 with ideal
  capacitors in their place (regulation deck, tt, 0.3 us, a profiling run only). Fix:
  `rshunt=1e10` in signoff/jescap.toml (0.1 nA a volt on each node; at most about 3 uA over the
  whole chip, against the 150 uA no-load limit).
- **The kit's standard-cell buffers are about half of each Newton iteration's cost**: 87 buffers
  (348 MOS) between the controller and the analog blocks; 1.9 against 3.6 ms an iteration without
  and with them (the same profiling runs). They stay: every controller output reaches an analog
  input through a transistor-level cell.
- **Most time points go to the comparators' decisions.** With gear integration and reltol 1e-4
  the chip takes a time point every 60 ps even in calibration, where only the two comparators
  fire at 50 MHz (a diagnostic run of the regulation deck, tt, 100 to 140 ns: 720 points in
  40 ns); the most active nodes are the comparators' latch and clock nodes. While the cells run,
  each comparator fires at its DCO's ring rate (4 f_sw, 120 to 360 MHz), several times as often.
  Not fixed: a whole-converter run does not yet fit a CI budget (calibration alone, 0.66 us, took
  7.5 min of one core; a 2.0 us regulation run did not finish in 30 min). Comparing once per
  switching cycle, or once per two power edges, would cut both this cost and the comparators'
  power.
- **Trapezoidal integration stops at the first power edges, gear at the default reltol stops in
  calibration.** "Timestep too small" at 0.69 to 0.78 us (regulation deck, tt, trapezoidal, with
  and without the varactors replaced by ideal capacitors in a diagnostic copy), and at 81 ns
  with gear at reltol 1e-3. Gear with reltol 1e-4, as the kit's notes advise, ran 30 min without
  stopping. signoff/jescap.toml uses it.

- **The first finished whole-converter run was voided by a `>` in a control line** (regulation
  deck, tt, run with a 110-minute budget outside CI: 63 min for 1.6 us). ngspice reads `>` in a
  `let` or `if` as an output redirect (it wrote a file named "0.6)"). Fix: `gt`.
- **After calibration the loop takes about 0.7 us to catch a 1 mA load on both rails** (the same
  run): the loads step in at 0.7 us while each cell starts at one slice and code 16; V13 sags to
  1.046 V and V20 to 1.69 V before the gears reach enough slices, and both are back by 1.4 us. The
  bench's window (then 1.1 to 1.6 us) fell on that recovery, so it read 19.8% (V13) and 15.6%
  (V20). Over the settled 1.42 to 1.6 us (4 to 6 cycles, measured with benches/measure.py on the
  same waveforms) the cycle means are 0.13% (V20) and 1.27% (V13) off, ripple 35 mV (V20) and
  73 mV (V13), efficiency 53.7%. Fix in the bench: window 1.5 to 2.0 us. Open: a faster gear-up
  (the push-up steps the code, not the slices), the V13 ripple and the efficiency.

## Power stage
- **V13 ripple 106 to 144 mV against the 60 mV row with one cout cell (about 450 pF at 30 MHz)**
  (regulation, tt, runs A and B). Cause: 12 pF slices at k = 3 to 4 move the rail 25 to 30 mV a
  power edge, and edges skipped in pairs double the packet. Change: a second cout cell on V13
  (about 900 pF; area is not a row, and the cell is one device to simulate). Its figure comes from
  the next whole `signoff run` (pending v13_ripple until a run shows it).
- **Dead time 0.94 ns at tt, under the 1 ns floor** (benches/cells/nonoverlap_tb.sp), with delay
  inverters of l = 1 um. Fix: l = 1.9 um gives 1.56 to 1.96 ns at every corner.
- **S4 at exactly 3x S3's conductance at tt fell to 2.94x at fast_hot** (benches/cells/sw_tb.sp).
  Fix: S4 raised to 17 um (down) and 29 um (up): 3.09x or more at every corner.
- **The kit varactor's well diode (vj 0.1 V) returns NaN at 60 C and above.** Fix: cfly_up ties
  the varactor's substrate pin to CB and carries the well-to-substrate bottom plate as a named
  `cparasitic` estimate (300 fF) from CB to VSS.
- **Subcircuit `m` does not scale the kit varactor** (m = 8 gave 0.77 pF in place of 6 pF,
  benches/cells/cfly_tb.sp). Fix: eight separate instances.
- **The output capacitor at l = 10 um rolled off to 50 pF at 30 MHz.** Fix: l = 1 um, 451 pF at
  30 MHz and 1.3 V (benches/cells/cfly_tb.sp, tt).
- **The varactor's operating point fails with CT and CB floating, and costs about ten Newton
  iterations a step while they float.** Fix in the cell benches: supplies ramped with `uic`.
- **Halving the non-overlap generator's output stages cut about 100 uW a cell but raised the
  slices' switching charge by about 8%** (benches/cells/drive_tb.sp and sw_tb.sp, tt): slower
  PA/PB edges into one-stage NAND/NOR drivers conduct through longer. Open: taper the drivers.
  Gate drive and harness at k = 4, 30 MHz: 551 uW (down) and 755 uW (up), against 520 uW
  budgeted for both cells.
- **The up cell's S2 gate swinging 0..V20 was rejected**: with V20 below V13 at start-up, S2
  conducts from V13 through CB into V20. The up cell's S4 gate swings V13..VIN instead (lowest
  CB in the up cell 1.17 V, sw_tb, tt).

## Sensing and timing
- **The first DCO bias gave 293 MHz at code 31 and 274 uA** (benches/cells/dco_tb.sp, tt). Fix:
  1.2 Mohm legs (rhigh l = 400 um) and a smaller mirror: 90.8 MHz and 69.8 uA at code 31.
- **Wide divider units (w 1 um, l 226 um) made the tap lag 4.2 % of a step at 10 ns**
  (benches/cells/div_tb.sp). Fix: units of a quarter of the area: 0.06 % (div20), 0.8 % (div13).
- **The comparator's kickback pulled INP down 170 mV through cal_mux's gate, while REFR moved
  20 mV, so OUT stuck low** (benches/cells/comparator_tb.sp, tt). A 150 fF capacitor on INP and
  wider gates left 28.6 mV of systematic offset, beyond the trim range. Fix: INN reaches the
  comparator through a matched, always-closed gate in cal_mux, so both inputs see the same
  source impedance and kickback (about 0.5 mV left at mid code, comparator_tb, tt).
- **Comparator hysteresis of +-3.3 mV** (comparator_tb, tt): a NAND latch straight on P and Q
  loads the side of the last decision more. Fix: an inverter on each of P and Q, then a NOR latch.
- **Trim range stuck near 50 mV with trim units on one side only**: the imbalance never passes
  about half of that side's load. Fix: trim units on both integrating nodes (the other side on
  the inverted lines): +40.1 to -37.5 mV, LSB 1.23 mV (comparator_tb, tt).
- **Trim centre shifted +7 mV**: the trim units' channel charge bounced an unbuffered line by
  -140 mV while the other side sat on a stiff source. Fix: both sides driven through inverters
  sized to the bit.
- **After calibration no trip is found in a +-8 mV ramp through the divider** (benches/offset.sp,
  tt, two mismatch samples; the raw trips were -4.2 and +1.0 mV, +3.4 and +0.2 mV). Cause, by
  analysis: the charge each decision returns to its input depends on the decision, and on the
  tap's 385 kohm it builds up over many decisions (1 fC at 50 MHz is 19 mV); a ramp that reads
  the same way for a long time holds the comparator where it is, while calibration, with both
  inputs on one node, never sees it. Not fixed: row offset_trimmed stands in signoff/pending.
- **The DCO stops the transient with "timestep too small"** (benches/cells/dco_tb.sp, tt, at
  1.6 to 2.8 us depending on the step limit): each captured stop falls where the starved last ring
  node crosses the first squaring inverter's threshold, held there 1 to 2 ns by that inverter's
  gate-drain coupling while its output switches; the flops and the leg feet were quiet. A
  minimum-size squaring inverter and a 12 fF capacitor on that node each moved the stop but did
  not remove it. The lowest codes are left unused (the controller stops a cell below code 4) and
  two always-on unit legs set the floor, but the cause inside the models is not found.

## Cells: sizing history (moved from the cell files)
The cell files keep their title, function and the reason for each size; how the sizes were
reached is here. Schematic figures, each from the bench named.
- **nonoverlap.** The first cut's three-gate-deep delay chains and separate complement inverters
  took 295 / 325 uW of harness power a cell (down / up, k = 0, 30 MHz, drive_tb, tt); one slow
  inverter a side and the NAND3 outputs used as PAnB/PBnB brought that to 197 / 224 uW. With the
  narrower slices (sw_down 0.55x, sw_up 0.6x) the dead time at the switch gates had shrunk to
  1.05 ns at slow_cold; margin was then taken from slower make edges (the PA/PB inverters'
  pull-ups, the NAND3 stacks, the slices' make-edge devices), which also cost less energy. Delay
  inverters of l 4 um in place of 2.5 um gave the same margin for +7 uW a cell; a restoring
  inverter pair after a sharper delay stage cost +3.6 uW more; neither was kept. This cell alone
  with its wire estimates and no slices: 90.8 -> 79.4 uW at 30 MHz (tt, gear 1e-3, a bench copy
  with separate VIN sources). nonoverlap_tb with the first-round sizes: dead time 1.27 to 1.55 /
  1.24 to 1.50 / 1.29 to 1.59 ns and gate gap 1.15 / 1.05 / 1.18 ns (tt / slow_cold / fast_hot);
  now 1.37 to 1.81 / 1.38 to 1.78 / 1.37 to 1.84 ns and 1.42 / 1.34 / 1.47 ns.
- **ls_hv.** Delay with the first-round sizes 0.95 / 0.91 ns at slow_cold, now 0.81 / 0.78 ns
  (ls_tb, gear 1e-3 on a copy); 0.63 / 0.73 ns at tt, 0.52 / 0.70 ns at fast_hot; OUT stays low
  with VDDL = 0 at all three (below 1 mV at 290 ns, at most 12 mV on the way). The pair of CK
  shifters drew 42.4 uW from VIN at 30 MHz, 32.1 uW after MCQ was halved and the output inverter
  taken to 0.35x of the first cut. MN1/MN2 at 2 um saved little more and made the rise delay
  1.83 ns at slow_cold: they stay 3 um.
- **sw_up.** With 6 pF a slice the output resistance was mostly the flying capacitor's; with
  9.1 pF (cfly_up, 12 varactor units) the switches went to 0.6x the first cut (about 480 ohm each
  at tt) and the output resistance still fell: upcell_tb (tt, 4 slices, 30 MHz, 1 mA, trap 1e-3)
  r_out 163 ohm, ripple 24.4 mV, efficiency 70.3% at 2.137 V, against the first cut's 201 ohm,
  31.8 mV, 63.4%. With the GA/GB make-edge drivers halved (gear 1e-3 on a copy): r_out 162.6 ->
  165.4 ohm, ripple 23.7 -> 22.2 mV, efficiency 70.59 -> 71.29%. S4 at 29 um against S3's 36 um
  gave at least 3x S3's conductance at every corner, 27 um 2.87x at fast_hot (sw_tb); the 0.6x
  slice keeps S3's width x 0.82. G4's make edge was not halved: a variant with it halved was the
  slowest to simulate (sw_tb at fast_hot, gear 1e-3: stopped after 5 min, 2773 of 4648 points
  under 1 ps at the first phase-B closure after the uic start; 172 s as drawn). The nonoverlap
  changes of the same round took gate_gap_up_ba_ns at slow_cold from 1.05 to 1.41 ns.
- **cfly_up.** 9.1 pF, not the first cut's 6 pF: the cell's output resistance was mostly the
  flying capacitor's (slow-switching limit); with 1.5x the capacitance the switches of sw_up are
  0.6x as wide for a lower output resistance at the same 30 MHz (upcell_tb, tt: 163 against 201
  ohm). Floating CT/CB do not set the time step (300 ns with all up slices idle: 2935 accepted
  points with these varactors, 3025 with MIM capacitors in their place, trap 1e-3, tt). One unit
  costs about 19 us a Newton iteration (two mosvar, the diode, the well's behavioural resistor),
  nearly three kit MOS. The diode with bn on VSS: cd 37 fF at 50 C, NaN at 55, 60 and 85 C (a
  one-off operating point of one unit, well at 1.3 V). The bottom-plate estimate: the kit's
  varactor diode parameters (cjp 1.12 nF/m over the well edge, 47 um a unit) give about 37 fF a
  unit at 1.3 V, 450 fF for 12; an area estimate gives 210 fF; the larger is kept.
- **cfly_down.** 12 pF, not the first cut's 6 pF: with twice the capacitance the switches of
  sw_down are 0.55x as wide for a lower output resistance at the same 30 MHz (downcell_tb, tt:
  153 against 178 ohm), and the gate drive falls with them. MIM costs area only: two linear
  capacitors a slice. Its lower-plate estimate: Metal5 area capacitance to substrate in the kit's
  Magic extraction rules, 7.1 aF/um2, over 8000 um2 = 57 fF, plus the plate edges and the CB
  strap: 70 fF.
- **cout.** l 1 um: a long channel rolls C off within the switching band (l 10 um: -3 dB near
  3 MHz, l 2 um near 40 MHz, l 1 um near 70 MHz; a one-off AC sweep of the device at tt).

## Fourth build: thermometer DCO code, a restarted cell's wake, the code search
Runs by ngspice straight from run folders that `signoff sim` writes (no time limit; the machine
ran six to eight simulations at once, so times are upper bounds), figures by benches/measure.py;
schematic.
- **The DCO is thermometer-coded** (cells/dco.sp): 31 unit legs (rhigh w 0.5 / l 400 um and a
  minimum foot switch each), leg i switched by T_i, T_i high when the code is above i, so f_sw
  is monotonic by construction (the binary legs were monotonic only by their ratios, with
  mismatch not checked). The controller keeps its code register in binary and outputs CODE20
  and CODE13 as 31-line thermometer decodes; the d_cosim output vector is 89 bits in three port
  words (rtl/jescap_cosim.sv). benches/cells/dco_tb.sp, gear 1e-4, f_sw at codes 31 / 24 / 16
  / 15 / 8 / 4 in MHz: tt 55.25 / 44.30 / 31.11 / 29.42 / 17.58 / 10.72, slow_cold 37.54 /
  30.90 / 22.41 / 21.25 / 13.07 / 8.03, fast_hot 74.76 / 59.77 / 42.17 / 39.94 / 24.11 /
  14.83 (binary legs: 55.06 / 44.10 / 31.01 / 29.34 / 17.56 / 10.70 at tt); every printed step
  positive at each corner (15 -> 16: +1.69, +1.16, +2.23 MHz). The cell has 114 lv MOS, 33
  rhigh and 2 kit inverters (binary: 80, 7, 2); the whole converter 52 more rhigh, 68 more MOS
  and 52 more connect elements.
- **The DCO cell's and bench's history** (moved out of cells/dco.sp and dco_tb's headers). The
  first build's counter flops took their two clock lines from an inverter chain and raced
  (above, numerics); the latch counter in windows half a ring period apart replaced them. The
  corner spread of the legs: rhigh is +25% at wcs and -2300 ppm/K, and Vsg rises at ss / cold
  while VDDL falls, so a leg's current at slow_cold is about two thirds of tt's. SKIP must
  settle within about 3 stage delays of CKM's rise (0.15 of a switching period: 1.7 ns at code
  31 tt, 1.2 ns at fast_hot) to block the next CKA step; dco_tb raises SKIP asynchronously and
  does not check SKIP changing inside a slave window. The binary legs (third build) are in the
  section above. Earlier, with the ring's starve devices at w 1.3 and 31 unit legs (dco_tb,
  2350 ns, f_sw at codes 31 / 24 / 16 / 8 / 4 in MHz): tt 89.92 / 71.57 / 49.54 / 27.36 /
  16.42 (trap 1e-3, 23674 points, 47 s), 89.56 ... 16.42 (gear 1e-3, 24498 points, 52 s),
  89.94 ... 16.42 (gear 1e-4, 34867 points, 90 s); slow_cold 58.69 / 58.63 / 58.60 at code 31
  (trap / gear 1e-3 / gear 1e-4), fast_hot 121.4 / 120.6 / 121.2: the three integrations
  within 0.5% at every code and corner, trap 1e-3 the cheapest (10.1 points a ns, 3.7
  iterations a point, 0.53 ms an iteration). The decoupling's gate leakage (3.8 uA tt, 0.45
  slow_cold, 27.5 fast_hot) was that of the first cut's lv nmos capacitor on VDDL, since
  replaced by MIM.
- **Cost of the thermometer code** (regulation bench, tt, 1 mA / 1 mA, the third build's deck
  and this one's run side by side, both by hand from run folders): 44819 against 44715 points
  (23.2 points a ns both), 3.47 against 3.46 iterations a point, 13.0 against 14.0 ms an
  iteration (transient analysis; load time 10.2 against 10.9 ms): 7% more an iteration; 2022
  against 2162 s with six to eight runs on the machine. The 60 ns copies: see below.
- **A restarted cell stepped on a stale reading.** The halted ring holds R2 high, so CKM
  (R2 AND RUN) rose with RUN and the comparator decided before the restart's first packet;
  and until the next CKM the comparator output holds the stopped comparator's last decision,
  low, which restarted the cell. Fix, in both places: the DCO's ARM latch (cleared while RUN
  is low, set when R2 first falls) keeps RUN's edge from clocking the comparator, so the first
  decision comes after the first two power edges (dco_tb, code 4 after a halt: CKA 23 / 29 /
  19 ns, CKB 62 / 78 / 49 ns, CKM 76 / 97 / 59 ns after RUN at tt / slow_cold / fast_hot;
  CKM stays below 0.6 mV until then); and a restarted cell holds for WAKE = 5 steps while it
  reads low (the first step on a low reads comparator states from 180 ns after the restart
  on), and takes a high at once (it can only be fresh). tests/rtl/jescap_ctrl_tb.sv checks a
  light-load refresh (one slice and code 4 throughout, stopped by the first fresh high); the
  RTL without the hold fails it (20400 failures). benches/cells/cosim_tb.sp, tt: k = 1 and
  code 4 190 ns after RUN13 rose, mismatches 0.
- **A light-load refresh is one slice** (lightload deck at slow_cold, 50 uA on both rails,
  run to 2.2 us from a hand-made run folder, not measured by benches/measure.py): both cells
  stop at 0.90 us; then seven refreshes to 2.2 us (up cell 1.02, 1.30, 1.58, 1.86 us; down
  cell 1.14, 1.42, 1.78 us), each at one slice and code 4 throughout and 3 to 4 steps long
  (the third build: two slices, nine steps); V20 1.987 to 2.022 V, V13 1.288 to 1.318 V.
  47354 points, 2.77 iterations a point, 14.4 ms an iteration, 1888 s.
- **The wake slows a stopped cell's answer to a load step** (loadstep bench, tt, by hand): the
  up cell, stopped at 0.1 mA, restarted 40 ns after the step and held 5 steps (0.2 us) before
  climbing; V20 recovered in 0.59 us (third build 0.35 us), V13's excursion 45.2 mV (50.8),
  V13 never left 3%. Rows met (200 mV, 2 us). A warm restart (the DCO's bias kept at its floor
  while halted, so its first CKM comes sooner and WAKE can be shorter) is not tried.
- **Cost per iteration, 60 ns copies** (the regulation deck, tt, 1 mA / 1 mA, calibration, DCOs
  halted; four runs of each build, alternating, one at a time on the loaded machine): 1271
  points both, 2732 / 2728 iterations, transient load time 10.36 -> 12.67 ms an iteration
  (medians; 10.18-11.13 and 12.20-13.31), analysis 13.70 -> 16.54: +22%, against +7% over the
  whole regulation run (above); why the two differ is not analysed.
- **Calibration with CAL_WAIT 3 (one CLK of trim settling, 18 CLK) trimmed as well at tt**
  (benches/offset.sp, tt, nominal, run by hand with the controller built at CAL_WAIT 3 in a
  copy whose parameter check allows 3): trimmed offsets 0.74 / 0.75 mV (V20 / V13) against
  0.62 / 0.76 mV with CAL_WAIT 4, raw 0.81 / 1.09 mV both; both inside the 0 to +1 LSB the
  search leaves. Not taken: slow_cold and mismatch samples are not run, and the controller
  bench's comparator model asks 2 CLK of stable trim.
- **The code search** (the loop's rules below): after a push the code step halves each step.
  Regulation bench, tt, 1 mA / 1 mA (the window 1.13 to 1.93 us): V20 0.70%, V13 0.71% worst
  cycle means (third build in the same conditions: 0.55% / 1.81%, CI's figures exactly), ripple
  77.3 / 67.9 mV (75.4 / 70.8), efficiency 65.72% (65.03%); one run each, so the difference
  of the means is not known to be above the loop's spread. Both cells reach k = 4 at 0.94 us
  and push the code +8 a step to 31 at 1.02 us; the up cell then searched 31 -> 27 -> 25 ->
  24 in three steps (third build: +4 a push to 25 at 1.02 us, then -1 a step). The catch is not
  faster: V20's cycle means are inside 3% from 0.942 us (0.946), V13's from 1.005 us (1.016),
  the lowest cycle means -6.3% (V20) and -7.8% (V13) near 0.86 us in both builds. What sets
  it: until about 0.82 us the cells regulate at k = 1 (code 16 to 19, readings alternating as
  the skip trims edges) while the load ramps in; then three lows, and a slice a step (k = 2, 3,
  4 at 0.86, 0.90, 0.94 us). After the search the codes still walk down one a step on
  partly-high steps (up cell 24 to 13, down cell 27 to 16 over the window), as before: those
  steps never grow the step (the 15% sag of the third build). Open: a faster catch (slices by
  the search's step, PUSH 2 on lows) and a settled code (partly-high runs that grow the step
  within the search's halving), each to be shown on the regulation, load-step and light-load
  benches.

## Controller: the loop's rules
rtl/jescap_ctrl.sv, default parameters (CAL_WAIT 4, U 2, PUSH 3, CODE_START 16, CODE_RESTART 4,
CODE_MIN 4, GEAR_UP 20, GEAR_DOWN 6, F0_HALF 5, SEARCH_MAX 8, WAKE 5). Cell 0 is the up cell (V20), cell 1
the down cell (V13); both follow the same rules.
- **Reset.** EN low resets everything. EN is asynchronous to CLK and passes a two-flop reset
  synchroniser: assertion is asynchronous (the outputs take their reset values at once, and at
  the latest at the first CLK edge after EN falls), release is synchronous to CLK (no flop sees
  reset release near an edge). Every flop has an asynchronous active-low reset from it. Reset
  values: CAL 1, trims 100000, RUN 0, SLICE 0, CODE 0, CKSEL 1, CMPCK 0. EN must be low while
  VIN and VDDL come up, and rise once both are within range and CLK runs: the controller has no
  power-on reset, and calibration runs only from EN's rise.
- **Calibration** (CAL high). The cal_mux holds both comparator inputs on the reference, and
  each comparator is clocked by CMPCK, a flop of the controller, so each decision is
  synchronous to CLK and settled (about 2 ns) long before the next edge; one flop (the
  synchroniser's first) reads it. Both 6-bit trims are found at once by successive
  approximation, MSB first: at edge n the trial changes; at edge n + W - 2 CMPCK rises and the
  comparator decides with W - 2 CLK of trim settling; at n + W - 1 the flop samples the
  decision; at n + W the reading is used (a high reading clears the trial bit) and the next
  trial is set. W = CAL_WAIT = 4: 2 CLK of settling, 6 x 4 = 24 CLK (0.48 us) after reset
  release. At the end both cells start together at one slice and CODE_START, so V20 stays
  above V13 from the first edge.
- **Comparator clocks.** A comparator decides only when a reading is needed. While its cell is
  not running (calibration, stopped) it is clocked by CMPCK, high for one CLK: once a trim
  trial in calibration (W - 3 edges after the trial is set), and once a step while the cell is
  stopped, 3 edges before the step that reads it. While the cell runs, CMPCK stays low and CKSEL
  (a flop, low while running) makes cal_mux clock the comparator from the DCO's mid tap CKM.
- **Run** (CAL low). Every U CLK both cells step together. A cell's comparator output passes a
  two-flop synchroniser (it fires on the cell's own DCO tap, asynchronous to CLK). A step reads
  high if the comparator read high at any CLK edge since the last step (while the skip
  regulates, each high decision has blocked a power edge, so the code settles where edges are
  rarely skipped, the lowest f_sw that carries the load); it is full-high if the comparator
  read high at every edge since the last step (the skip held the cell the whole step, which
  under load happens only when the rail stands well above its target, as when a load is
  released). Runs are counted up to PUSH: low steps in a row, and full-high steps in a row (a
  step that is high but not full-high clears the run of highs).
- **Search.** Each cell has a code step s, a power of 2 from 1 to SEARCH_MAX (1 at the start
  and at a restart). A push step (a low after PUSH lows in a row, or a full-high after PUSH
  full-highs in a row) moves by s and then doubles s; every other step first halves s (to no
  less than 1) and moves by the halved s. So after a run on one side has grown the step, each
  following step halves it whichever way the reading points: a binary search around the
  load's need (after the search of Salem and Mercier, "An 85%-Efficiency Fully Integrated
  15-Ratio Recursive Switched-Capacitor DC-DC Converter", ISSCC 2014). A step that is high at
  some edges only never grows s: fast steps on those drove the code and the slices far below
  the load's need and the rails sagged 15% (regulation bench, tt, third build).
- **Low step.** A push step at k < 4 adds one slice at the same code. Otherwise a low step at a
  code of GEAR_UP or more with k < 4 gears up: one slice more, the code set to round((code +
  2.5) x k / (k + 1) - 2.5) (halves up), which keeps k x f_sw with the DCO's f_sw ~ (code + 2.5)
  x slope (F0_HALF = 5; section "Ninth build" below). Otherwise the code rises by the step,
  clipped at 31.
- **High step.** The code falls by the step, clipped at 0 (the candidate). If k > 1 and the
  candidate is below GEAR_DOWN, the cell gears down: one slice fewer, the code set to
  round((candidate + 2.5) x k / (k - 1) - 2.5), clipped at 31. If k = 1 and the candidate is
  below CODE_MIN, the cell stops. Otherwise the code takes the candidate. A high step never drops a slice
  otherwise: a high after a climb keeps the slices (the load still needs them; dropping a slice
  on a run of highs made a limit cycle of slices, regulation bench, tt).
- **Stop and restart.** A stopped cell has its DCO halted (RUN low), its switches open, its
  code 0 and CKSEL high; its comparator is clocked by CMPCK once a step. A low step restarts it
  at one slice and CODE_RESTART, so the first packet is small, with s = 1. The codes below
  CODE_MIN are never used: there the starved ring is slowest and least defined, and the skip
  already keeps each packet to one slice.
- **Wake.** After a restart the comparator output still holds the stopped comparator's last
  decision, which was low (it restarted the cell), until the DCO's first CKM: 8 ring stage
  delays after RUN, after the restart's first two power edges (cells/dco.sp's ARM latch keeps
  RUN's own edge from clocking the comparator), 76 ns at code 4, tt (benches/cells/dco_tb.sp).
  So a restarted cell holds its slices, code, s and runs for up to WAKE steps while it reads
  low; a high reading in that time can only be a fresh decision and is taken at once as a
  high step (at code 4 and one slice: the cell stops, so a light-load refresh is one slice).
  The held steps are the WAKE steps after the restart; the first step taken on a low comes
  WAKE + 1 steps after the restart and reads only comparator states sampled from
  U x WAKE - 1 CLK after the restart edge on (9 CLK, 180 ns, with WAKE = 5), which covers the
  DCO's first decision at every corner (dco_tb: see the DCO section below).
- **S3ON13.** A flop, low from reset: it rises at the first step of the running down cell
  that reads high (V13 has reached its target) and stays high until EN falls. While it is low
  each down-cell slice closes only its weak S3 (sw_down's S3W, 1.2 of S3's 5 um), so that the
  start-up's first phase-B edges, with V13 low and the flying capacitor charged to nearly
  VIN - V13, do not pull CB below VSS through the S3/S4 divider (review L5 and the second
  review's case 3).
- **Outputs.** CODE20, CODE13 (31 lines each) and SLICE20, SLICE13 (4 lines) are thermometer
  decodes of the code register and the slice count (line i high when the count is above i);
  they may glitch briefly as a register steps, and their loads (DCO bias legs, slice enables
  through level shifters) are levels, not clocks. CAL, CKSEL and CMPCK are flops.

## Settled windows and the cost of the whole-converter benches
Runs outside CI, schematic, from `signoff sim` of copies of the regulation deck that run to
3.3 us and print `rusage` at 0.58, 1.13, 1.93 and 2.6 us (the third build's deck otherwise:
loads ramped in from 0.58 us), re-measured with the new benches/measure.py. The machine ran
other work beside them: 12.0 to 13.0 ms an iteration, against 6.2 in CI's run with eight runs
at once, so times below are given at CI's 6.2 ms an iteration as well.

- **The regulation window was read while the loop was still catching its load** (regulation,
  tt, 1 mA / 1 mA): the push-up takes both cells from one slice to four at code 17 by 0.96 us,
  then the codes climb to 25 (up) and 31 (down) by 1.1 us and walk down at about one step in
  two, to 8 (up) by 1.80 us and 15 (down) by 1.92 us; from there each dithers by one step (8/9,
  15/16) to the run's end. Fix in benches/measure.py: the window begins once each running
  cell's code (columns code20, code13) has stayed within 2 steps and its slices (k20, k13)
  unchanged for t_hold = 0.2 us, searched from the end of the loads' ramp; decode values held
  under 2 ns (a binary code's bits changing one after another) are not steps; a loop that never
  holds voids the run. The slices count because the push-up adds slices at a steady code: with
  the code alone a 0.2 us hold was found at 0.98 us (0 / 1 mA) while the slices still climbed;
  with 3 steps a walk of one step in two passed at 1.27 us (1 mA / 1 mA). Settled at 2.03 us,
  the same waveforms read V20 0.24% / V13 1.58% worst cycle mean, ripple 54.5 / 67.5 mV,
  efficiency 66.5% (1.27 to 3.3 us, still walking: 0.47% / 1.81%, 75.4 / 70.8 mV, 66.3%).
- **A stopped cell's rail may not refresh inside any affordable run** (regulation, tt, V20 at 0
  and V13 at 1 mA): the up cell runs from calibration's end to 0.86 us, leaves V20 1.3% above
  its target and stops; V20 then drains 2.3 mV a us (2.026 V at 0.9 us, 2.021 V at 3.29 us) and
  had not refreshed by 3.3 us, so the window of the earlier rule (two 1 us windows in the
  measured span) read only the drain. The means of a cell stopped through the window are now
  taken over 1 us windows from its last power edge, where its rail stands highest and from
  which it only drains until its comparator restarts it at the trip point that calibration
  trims; a cell that refreshes in the window needs a refresh with another refresh or a 1 us
  window on each side. V20 1.28%, V13 0.76% at this point (window from 2.43 us). The down
  cell there turns through a limit cycle of 2 to 4 slices about every 0.85 us (codes 6 to 11):
  the hold of 0.2 us is found in it, and the window holds whole turns only from 0.85 us on.
- **The no-load row needs a refresh of each cell, which no affordable run holds at tt**: by the
  drain above, V20's first refresh comes about 9 us after enable. The no-load mean is now taken
  over a window holding at least one refresh of each cell and no longer than its refreshes
  times the shortest refresh period seen, so that it counts each refresh at least as often as
  it comes (it can read high, never low); the deck holds 1.6 us (fast_hot's up cell refreshes
  about every 0.8 us). Open: a figure at tt (signoff/pending noload_input_current).

Where a run goes (3.3 us runs at tt; points are accepted and rejected time points):

| Part of the run | 1 mA / 1 mA | 0 / 1 mA (up cell stopped) |
|---|---|---|
| 0 to 0.58 us: calibration (loads off) | 21.4 points a ns, 2.30 iterations a point, 362 s | 21.4, 2.30, 364 s |
| 0.58 to 1.13 us: ramp and catch | 23.5, 3.83, 609 s | 23.2, 3.65, 580 s |
| 1.13 to 1.93 us: codes walking | 24.3, 3.99, 963 s | 22.7, 3.48, 760 s |
| 1.93 to 2.6 us: settled | 23.6, 3.83, 781 s | 22.5, 3.44, 670 s |
| 2.6 to 3.3 us: settled | 23.5, 3.83, 811 s | 22.5, 3.44, 707 s |
| whole run | 77026 points, 3.62, 12.6 ms an iteration, 3526 s (1731 s at 6.2 ms) | 74054, 3.30, 12.6 ms, 3081 s (1513 s at 6.2 ms) |

The step cap holds points at 21 to 24 a ns in every part; a stopped up cell saves 10 to 14% of
the iterations a point while the other cell runs, and calibration costs 60% of a switching ns.
The levers are simulated time: calibration from enable (0.53 us, kept: a mismatch sample must
calibrate, and a deck cannot tell it from a nominal run), the catch (1.1 to 1.2 us from the
ramp's end until the codes hold, with today's controller) and the window (8 cycles of the up
cell, 0.75 us at 1 mA; 1.7 us where a cell pauses).

Bench timings, each a parameter of its deck (benches/regulation_body.sp: t_load, t_ramp,
t_catch, t_hold, t_win), with today's controller and with a catch that holds 0.3 us after the
ramp; iterations from the profile above (about 90000 a switching us, 49000 a calibrating one),
minutes at 6.2 ms an iteration:

| Bench, point | Today: simulated, estimated analysis | Catch of 0.3 us |
|---|---|---|
| regulation, both cells running (1 / 1, 1 / 0, 1 / 0.3 mA) | 2.84 us, 24.6 min | 1.99 us, 15.7 min |
| regulation, one cell pausing (0 / 1, 0.3 / 1 mA; lightload 0.4 mA) | 3.79 us, about 31 min | 2.94 us, about 24 min |
| regulation, both stopped (0 / 0; lightload 0.05, 0.15 mA) | 2.64 us | 2.64 us |
| linestep (step at 1.6 us, 0.3 us after each step) | 2.2 us, about 19 min | step at 1.1 us: 1.7 us |
| unload (step at 1.2 us, 2 us after it) | 3.2 us | |
| noload (1.6 us window) | 2.5 us, mostly stopped | |

Neither column meets the aims (a regulation run at most 10 minutes, every whole-converter run at
most 14 minutes, eight at once): 10 minutes is about 97000 iterations, which after a calibration
from enable leaves 0.8 us of switching, less than a ramp, a hold and an 8-cycle window need even
with no catch at all. What would close it is the cost of an iteration or of a point (the step
cap), not simulated time alone. The new regulation deck was started at tt (1 / 0 mA) and at
fast_hot (0 / 0 mA) with `signoff sim` and stopped by the bench's 20-minute budget on the shared
machine (about 13 ms an iteration) before a figure: its first part, calibration and the loads'
ramp to 0.74 us, took 16072 points (21.7 a ns) and 2.62 iterations a point in both. Not run to
the end with the new decks: every point, every corner, the line step, the no-load window, the
light loads and the unload steps.

## Fourth build: the sensing chain at enable (startup bench, schematic)
- **After enable the down cell's comparator tripped about 13% low and V13 waited at 1.22 V**
  (startup, no load, tt, run to 4.0 us with the taps and replicas saved; the third build).
  Three causes. (1) d_cosim's outputs are 0 at the operating point while the controller resets
  CAL to 1, so cal_mux joined INP (0.3 pF at 0 V: its own 150 fF CI and the comparator's hold
  capacitor) to REFR13 when reset asserted (REFR13 0.799 -> 0.643 V, back to 0.786 V only at
  4 us), and INP, now at REFR's 0.8 V, onto the tap when CAL fell (tap +0.14 to +0.15 V).
  (2) div13's tap and replica recovered with a time constant near 1.5 us against div20's
  0.45 us: 13 units of 320 kohm (Thevenin 985 kohm) behind 1.3 pF. (3) The comparator's
  150 fF hold capacitor, joined to the tap while it samples, was not counted in the speed-up
  capacitors' ratio (0.552 against 0.615 while sampling).
  Fixes. (1) CAL leaves the wrapper inverted, as CALN (rtl/jescap_cosim.sv, out[0]; cal_mux
  takes CALN), so the operating point is the reset state: REFR13 now stays at 0.7993 to
  0.8011 V from time 0 through reset and calibration (startup, tt, no load and full load).
  CKSEL (reset 1) and TRIM (reset 100000) keep their polarity: their switch after time 0 moves
  charge only into logic inputs (the clock mux's select, the trim lines' buffers), and the
  comparator is reset before calibration's first decision. (2) div13 takes a unit of a third
  of div20's length (w 0.5, l 36.1 um, 107 kohm): Thevenin 330 kohm behind 1.17 pF, the same
  0.38 us as div20 (benches/cells/div_tb.sp, tt: a 136 fC charge on each tap recovers to 1/e in
  0.416 us on div20 and 0.417 us on div13, on the replicas 0.427 and 0.407 us; div13 draws
  0.86 uA). Three of div20's units in parallel gave the same time constant, but their plate
  capacitance on the string's inner nodes made the tap lag a 50 mV rail step by 7.1% 10 ns
  after it (div_tb, tt); the shorter unit lags 0.74%. (3) Both dividers count the hold
  capacitor and about 60 fF of junctions and wire in CB_total; cal_mux's CI and CN are gone
  (the tap's CB, beside the mux, is the comparator's sampling source), so INP holds only its
  junctions and the hold capacitor. Charge of INP still meets the tap when CALN rises at a
  cold start (the tap is at 0 V, REFR at 0.8 V): +48 mV on each tap at CALN's edge (INP's
  junctions) and +77 to +90 mV at the first power edges 25 ns later, when the DCO's mid tap
  first falls and the comparator's hold capacitor, holding REFR's 0.8 V since the DCO started
  with its mid tap high, rejoins INP. It decays with the tap's 0.4 us: tap13 less 8/13 V13 is
  108 mV at 0.62 us, 40 mV at 1.02 us, 11 mV at 1.52 us (startup, tt, no load). With charged
  rails (a re-enable) INP and the tap are both near 0.8 V and the charge is small. Not done:
  an INP precharge to the tap's own value (it needs a buffer).
  Result (startup deck run to 2.3 us, copies of the `signoff sim` run folder run by ngspice
  by hand, two at once on the shared machine): tt no load settle_us 0.926, full load (full =
  1) 1.163; cb_min_mv -328.2 / -328.9, well_margin_mv -137.1 / -136.4 (no load / full).
- **Start-up at slow_cold, no load, void** (startup, slow_cold, run to 2.3 us through `signoff
  sim` with a copy of the configuration whose time-out is tripled). The same cold-start charge
  (+40 mV at CALN's edge, tap13 less 8/13 V13 119 mV and tap20 less 2/5 V20 134 mV at 0.62 us)
  decays with about 0.55 to 0.65 us there (rhigh and MIM at their wcs values), and the taps
  still read 50 mV high at 1.2 us: the up cell stops with V20 at 1.938 V (3.1% low) and is
  not refreshed until 1.82 us; the last whole window (the stopped stretch) reads 1.9376 V, so
  settle_us is void. The junction figures printed: cb_min_mv -260.9, well_margin_mv -125.9.
  REFR13 stayed at 0.7993 to 0.8016 V throughout. 50397 points (21.9 a ns), 3.0 iterations a
  point, 12.9 ms an iteration, 1961 s. Open: the cold-start charge itself (INP precharged to
  the tap's value, or a two-step transfer through a second capacitor) is what is left.
- **Start-up at fast_hot** (same configuration copy, no load, 2.3 us): settle_us 0.956; V20
  2.008 to 2.011 V and V13 1.312 to 1.314 V from 1.0 us on (0.4% and 0.9% high; the third
  build stood 2.7 to 3.1% high on V20 there); the cold-start charge (+58 / +69 mV on tap13 /
  tap20 at CALN's edge, 97 / 114 mV at 0.62 us) decays to 16 / 14 mV by 1.02 us. cb_min_mv
  -366.0 (missed, as at tt), well_margin_mv -144.4. The waves cut at 2.1 us give the same
  figures. 52817 points (23.0 a ns), 3.0 iterations a point, 12.8 ms an iteration, 2039 s.
- **cosim_tb** (`make cosim`, tt): CALN 0 V at the operating point and through reset, 1.2 V
  after calibration, cal_us 0.510, mismatches 0.
- **Block benches after the change.** div_tb: the taps' and replicas' recovery time constants
  match at every corner (tap 0.660 / 0.662 us at slow_cold, 0.248 / 0.249 us at fast_hot,
  div20 / div13; i13 0.59 / 0.86 / 1.30 uA at slow_cold / tt / fast_hot). comparator_tb, tt:
  trim range 62.9 mV, LSB 1.00 mV (1.04 at mid code), trip at code 32 -0.39 mV, decision
  1.01 / 0.95 ns, 77.5 uA at 250 MHz; at the switch into calibration (rail 2.2 V, tap 0.878 V)
  INP's charge moves REFR by +13.3 mV (about 170 fF from 78 mV onto REFR's 1 pF; with the
  150 fF CI on INP it would be about twice that) and the tap by -1.4 mV. 576 s of analysis.
- **Run length.** At no load the cells stop once the rails are up (0.95 us at tt) and a stopped
  cell's first window closes 1 us later (benches/measure.py), so the deck's waves cut at
  1.8 us void the no-load run (its last window still ends at 0.946 us, V20 1.842 V); with the
  full load the settling figure holds from 1.5 us on. The deck ends at 2.1 us (no load) and
  1.7 us (full load). Profile at tt (2.3 us runs, two at once on a loaded machine): no load
  51241 time points (22.3 a ns), 3.0 iterations a point, 13.1 ms an iteration, 2004 s; full
  load 54092 points (23.5 a ns), 3.6 iterations a point, 12.4 ms an iteration, 2421 s (the
  runs met `signoff sim`'s 20-minute time-out there, 2.3 us of a whole converter with other
  runs on every core). At CI's rate (0.5 s a simulated ns switching, two thirds of that
  stopped) the two lengths estimate 13 and 13 minutes.
- **V(CB) at -328 mV at tt against startup_cb_min's -300 mV** (startup, tt, both loads; the
  lowest at 0.587 us, slice 13_10, in the first down-cell cycles). Cause, by analysis: in phase
  B the flying capacitor, charged to VIN - V13 in phase A, sits across S3 (to V13) and S4 (to
  VSS), so CB starts near -(VIN - 2 V13) x g3 / (g3 + g4); at V13 near 0 that is most of
  3.3 V, and S3 (source on V13 at 0 V: Vgs 3.3 V, no body effect) is at its strongest, half of
  S4's conductance instead of a third. The dip stops where S4's own source (CB) and the
  junction conduct. Not fixed in that build: S3 weak until V13 has risen needs a V13 level
  (per cell, in the top level) and a third input on S3's driver, and a new start-up run at
  three corners (built in the seventh build: "Seventh build: the down cell's weak S3 at
  start-up").
- **Re-enable at tt** (startup, reen = 1, no load: EN held low 1.0 to 1.1 us with V13 at
  1.271 V and V20 at 1.962 V, the settling read from 1.1 us; run by hand on a copy of the run
  folder, 2.7 us): settle_us 0 (every cycle mean from the second enable inside 3%: V13 1.261 to
  1.310 V, V20 1.96 to 2.014 V); REFR13 moved +2.7 mV when reset joined INP (tap 0.82 V) to it;
  at the second CALN edge (1.601 us) the taps read 4 to 6 mV off their ratio. cb_min_mv -328.2,
  well_margin_mv -137.1 (both from the first start). 59291 points (22.0 a ns), 2.7 iterations a
  point, 13.5 ms an iteration, 2181 s on the shared machine (mostly stopped; about 15 minutes at
  CI's rate, over the 14-minute aim: t_off could come earlier).

## Fourth build: the windows and timings the CI configuration runs
- **A window that waits for the codes to hold does not fit a run's budget with this
  controller.** The settled search of benches/measure.py (each running cell's code within 2
  steps and its slices unchanged for 0.2 us) finds the codes held only 1.1 to 1.2 us after the
  loads' ramp (regulation, tt, 1 mA / 1 mA, 3.3 us, outside CI; section "Settled windows" above),
  so a regulation run that waits for it is 2.84 us, about 25 minutes of analysis at CI's rate,
  and the thermometer DCO adds about 7% an iteration. The regulation deck therefore reads a
  stated window, 0.35 us after the ramp's end (t0 = 1.09 us) for 0.8 us where a cell carries a
  load (1.7 us with neither loaded), as the third build did relative to its ramp, and
  benches/measure.py prints when the codes first held (held_us, no line if they never did) and
  each code's range in the window. The void rule for an unsettled window stays in the
  measurement (tests/test_measure.py) for a deck that asks for it (no t0 in cfg.txt); the
  regulation deck asks for it once the loop holds its code in a few steps (pending: G8).
- **The load step's run ends 0.75 us after the step** (was 0.8) and its loads come on at
  0.54 us, as soon as calibration ends (the step at 1.26 us, 0.52 us after the ramp as
  before): the third build's load step took 1065 to 1161 s of analysis in CI's run, and the
  thermometer code adds about 7% an iteration, which put fast_hot's run near its 20-minute
  budget. V20's recovery reads about 0.6 us at tt with the restarted cell's wake.
- **A cell running alone needs a longer window.** With V20 at 0 and V13 at 1 mA the down
  cell made 7 cycles in the 0.8 us window at tt (8 asked: void); the window is 1.0 us where
  one cell runs alone, and the same point then reads 1.28% (V20) and 1.11% (V13) with 9
  down-cell cycles (regulation, tt, outside CI).
- **The unload rows are not in the CI configuration.** benches/unload.sp runs 3.2 us (its
  step at 1.2 us and 2 us after it for the row's 2 us), over a run's 20-minute budget; `make
  unload` runs it outside CI (pending unload_recovery).

## Eighth build: S3 whole once V13 stands high (lvl13); figures at every corner
Runs on this build's machine (an 8-core AMD EPYC guest), schematic, KLU, `signoff sim` on
copies of signoff/jescap.toml with patience 3 (the budget of a run tripled), seven or eight
runs at once; iterations and analysis time from each run's `rusage all`.

- **The seventh build's start-up rule cost efficiency under load** (regulation, 1 mA / 1 mA,
  seventh build): 66.23% at slow_cold and 61.26% at fast_hot, against 68.3% and 65.4% before
  it (fourth and fifth builds), V13's worst cycle mean 2.21% at fast_hot. Cause: the regulation
  deck begins from the running state, V13 at its target, but the controller's S3ON13 is low
  from reset, and with the loads ramping in at calibration's end V13 does not read high before
  the down cell reaches 4 slices and code 31; from 0.54 to about 0.9 us the down cell ran on
  its weak S3 (1.2 of 5 um), V13 sagged (mean 1.215 V from 0.74 to 0.90 us at fast_hot), both
  codes wound up to 31, and the window (1.09 to 1.89 us) read them still walking down from there
  (up cell 21 to 11, down cell 31 to 13 at fast_hot). A copy of the top level with S3OFFH13 held
  low (S3 whole from the start, as before the seventh build) read 64.80% and 67.65%, V13 1.94%
  and 1.12%, the down cell's code 6 to 17 at fast_hot. The same sag would come to the product
  wherever EN rises again with V13 charged and a load on it.
- **Fix: a V13 level, lvl13** (cells/lvl13.sp): an hv nmos (0.3 / 3 um) on V13 against an lv
  pmos load (0.15 / 3 um) and a kit inverter; LVL13 rises at V13 = 1.160 / 1.163 / 1.145 V and
  falls at 1.143 / 1.143 / 1.131 V (tt / slow_cold / fast_hot, benches/cells/lvl_tb.sp, a
  2 us ramp each way), and draws 1.9 / 1.8 / 2.4 uA from VDDL with V13 up. The top level's
  S3OFF13 is NOR(S3ON13, LVL13) in place of S3ON13 inverted, so S3 closes whole once either
  the controller's rule or the level says that V13 has risen. A start from rest keeps the weak
  S3 until about 1.15 V: downstart_tb at fast_hot with S3 made whole at V13 = 0.52, 0.71 and
  0.87 V gave CB -259, -249 and -204 mV (the weak S3 alone: -118 mV), so a level near 0.8 V, which a
  longer load device gives (0.15 / 10 um: 0.80 to 0.94 V in a DC sweep of the pair alone at
  five corner, temperature and supply settings), would leave the whole converter near the row's -300 mV. The
  controller's rule stays: under load the weak S3 alone may not lift V13 to 1.15 V (with the
  first rule alone, the seventh build's regulation run at tt held V13 22% low, at 1.01 V).
- **Start-up at slow_cold was void only because the deck ended too soon.** Copies of the
  startup deck run to 3.0 us (seventh build) settled at 1.620 us with no load and 1.898 us with
  the full load (row 4 us): the cold-start charge on the taps (cold_start_tap_charge) holds the
  rails low for longer there, and the no-load deck's 2.1 us ended before the stopped cell's
  first 1 us window closed, the full-load deck's 1.7 us before the settling itself. The deck now
  runs 2.7 us at no load and 2.4 us with the full load: 20% more iterations at no load (tt
  173149 against the seventh build's 143638 over 2.1 us), and the full-load run at slow_cold
  took 188623 over 2.4 us against 136630 to 153081 over 1.7 us at tt and fast_hot (sim_cost).
- **The eighth build's runs** (figures, iterations, analysis time; the load step's V20 goes
  from 0.1 to 1 mA; every run at 1 mA / 1 mA read its window while the codes still walked):

  | Bench, load | tt | slow_cold | fast_hot |
  |---|---|---|---|
  | regulation 1 / 1 mA: worst cycle mean V20 / V13; efficiency; ripple V20 / V13; codes up / down in the window | 0.45 / 1.85%; 66.17%; 84.5 / 75.7 mV; 21 to 6 / 27 to 13 (152813 iterations, 1234 s) | 0.36 / 1.12%; 67.62%; 55.1 / 54.9 mV; 24 to 18 / 30 to 26, held from 1.425 us (146567, 1200 s) | 1.13 / 1.94%; 64.75%; 107.3 / 88.1 mV; 21 to 6 / 17 to 6 (158146, 1300 s) |
  | regulation 0 / 0: V20 / V13 | 1.29 / 1.35% (144138, 1396 s) | 1.08 / 1.32% (144576, 1337 s) | 2.15 / 1.03% (146999, 1427 s) |
  | regulation 1 / 0 mA: V20 / V13 | void: the down cell, carrying 0.5 mA, paused with 2 bursts in the window (0.8 us: 143131 iterations, 1222 s; 1.0 us: 160486, 1516 s) | void, as at tt, 0.8 us window (171701, 1537 s) | 0.72 / 1.25%, 0.8 us window (151930, 1333 s) |
  | regulation 0 / 1 mA: V20 / V13 | 1.28 / 0.69% (152455, 1374 s) | 1.06 / 1.15% (147002, 1256 s) | 2.12 / 1.27% (157927, 1384 s) |
  | loadstep: V13 excursion; V20 back within 3%; V13 | 45.5 mV; 0.675 us; 0 (153076, 1465 s) | 46.4 mV; 0.413 us; 0 (156827, 1516 s) | 54.9 mV; 0.562 us; 0 (158608, 1281 s) |
  | startup, no load (2.7 us): settled; lowest V(CB); well margin | 1.032 us; -188.8 mV; -133.4 mV (173149, 1409 s) | 1.620 us; -133.9 mV; -126.8 mV (169478, 1402 s) | 1.060 us; -243.3 mV; -142.6 mV (183711, 1576 s) |
  | startup, full load | 1.276 us; -207.0 mV; -134.9 mV (1.7 us; 136630, 1233 s) | 1.898 us; -148.2 mV; -130.2 mV (2.4 us; 188623, 1711 s) | 1.272 us; -263.8 mV; -144.4 mV (1.7 us; 153081, 1226 s) |
  | startup, re-enable (EN low 1.3 to 1.4 us, no load, 3.3 us) | 0 us: both rails inside 3% throughout from the second enable (202595, 1881 s) | | |

  Every figure meets its row but the ripple rows (V20 84.5 and 107.3 mV at tt and fast_hot
  against 80, V13 75.7 and 88.1 mV against 60; review G5, the next step of the work): V13's
  ripple fails at every corner, slow_cold's 54.9 mV being read over the 0.8 us window; over a
  longer window once the codes have held it fails. The start-up's settling times and lowest
  V(CB) are the seventh build's (to 1 ns and 0.1 mV; the well margin at tt moved from -134.8 to
  -133.4 mV): the lowest V(CB) comes in the first down-cell cycles, before V13 reaches the
  level. At tt the worst cycle means and ripples moved from the seventh build's 0.52 / 1.50% and
  80.8 / 63.1 mV, a path of the bang-bang loop that the level's earlier S3 changed (the window
  still holds the codes walking down). Analysis took 8.0 to 9.7 ms an iteration, 20 to 31
  minutes a run (sim_cost).
- **The seventh build's runs at the other corners** (before lvl13, the same way): regulation
  1 / 1 mA at slow_cold V20 1.18%, V13 1.74%, 66.23%, ripple 56.8 / 55.0 mV (156966
  iterations, 1379 s); at fast_hot 1.01%, 2.21%, 61.26%, 87.5 / 90.2 mV (173563, 1515 s);
  regulation 0 / 0 at fast_hot 2.14 / 1.04%, at slow_cold 1.07 / 1.58%; load step 51.4 / 31.5 /
  53.6 mV, V20 back in 0.675 / 0.440 / 0.562 us (tt / slow_cold / fast_hot); re-enable at tt
  settled 0.758 us after the second enable (173430, 1437 s); copies of the startup deck to
  3.0 us at slow_cold: no load 1.620 us (186041, 1656 s), full load 1.898 us, V(CB) -148.2 mV,
  well margin -130.3 mV (241689, 1949 s).
- **The re-enable deck dropped EN before the rails were up.** With EN low from 1.0 to 1.1 us
  (eighth build, tt) V13 stood at 1.12 V when EN fell (the start-up settles at 1.03 us), rose
  to 1.329 V by 1.9 us after the second calibration and stayed there, but the run ended at
  2.7 us, 0.8 us after the down cell's last edge, shorter than a stopped cell's 1 us window:
  the last mean read was of a cycle from the rise, and the run was void (170518 iterations,
  1541 s). The deck now holds EN low from 1.3 to 1.4 us and runs 1.9 us after it: settle_us 0.
- **Mismatch at tt** (regulation 1 / 1 mA, `--samples 5`, the same way): worst cycle mean
  1.79 / 1.80 / 1.33 / 2.40 (V20) / 1.27% in samples 1 to 5 (met in each); efficiency 65.39 to
  67.97%; ripple V20 85.0 to 95.9 mV, V13 65.1 to 87.7 mV; 148902 to 156163 iterations, 1405
  to 1487 s each. The nominal run beside them repeated the earlier tt run to the iteration
  (152813) and every printed figure.
- **The partly loaded points' windows.** At V20 1 / V13 0 mA the down cell carries 0.5 mA and
  pauses: the 0.8 us window at tt and slow_cold, and a 1.0 us window at tt, held 2 bursts and
  no refresh with another on each side, so the runs were void (fast_hot read 0.72 / 1.25% in
  0.8 us); at 1 / 0.3 mA the down cell made 6 cycles in 0.8 us at tt (8 asked; void, 143785
  iterations, 1349 s). benches/regulation_body.sp now reads 0.8 us only with both rails at 1 mA,
  1.0 us with V13 alone at 1 mA, and 1.7 us at every other point; the points it lengthens were
  run again with it in the next section (29 to 35 minutes a run here).

## Eighth build: inside the load plane, light loads, the unload and the line step
Runs on the eighth build's circuit and controller (the regulation deck reading 1.7 us windows at
the partly loaded points), on this build's machine, schematic, KLU, `signoff sim` on copies of
signoff/jescap.toml and benches/extra.toml with patience 5, two to nine runs at once (mostly
eight); iterations and analysis time from each run's `rusage all`.

| Bench, load | tt | slow_cold | fast_hot |
|---|---|---|---|
| regulation 1 / 0 mA: worst cycle mean V20 / V13 | 2.00 / 1.16% (217510 iterations, 1783 s) | 1.52 / 2.89% (247349, 2096 s) | 0.72 / 1.25% (234108, 1748 s) |
| regulation 1 / 0.3 mA: V20 / V13; efficiency; ripple V20 / V13 | 0.78 / 3.56%: missed; 66.30%; 91.8 / 109.1 mV (219073, 1823 s) | | 1.20 / 2.33%; 62.18%; 115.9 / 91.6 mV (236128, 1901 s) |
| regulation 0.3 / 1 mA: V20 / V13; efficiency; ripple V20 / V13 | 0.55 / 3.32%: missed; 64.11%; 34.6 / 79.5 mV (219542, 1808 s) | | 2.28 / 1.40%; 59.98%; 66.0 / 72.2 mV (230249, 1906 s) |
| lightload 0.05 mA both rails (1.7 us window): V20 / V13 | 0.30 / 0.32% (167132, 1355 s) | | |
| lightload 0.15 mA, 1.7 us window | void: the up cell's 2 bursts in the window, no refresh with another on each side (195965, 1569 s) | | |
| lightload 0.4 mA, 1.7 us window | void: the down cell's 2 bursts, as at 0.15 mA (225511, 1886 s) | | |
| lightload 0.15 mA, a copy of the deck with a 2.7 us window | void: the up cell stopped once in the window (1.19 to 1.43 us) and ran on to the end (272366, 2014 s) | | |
| lightload 0.4 mA, the same copy | void: the down cell stopped once (2.30 to 2.51 us) and ran on to the end (307724, 2265 s) | | |
| regulation 1 / 1 mA at VIN 3.15 V (a copy of the deck): V20 / V13; efficiency; codes | 1.30 / 2.25%; 58.75%; down cell at four slices and code 31 through the window (162272, 1211 s) | | 1.19 / 6.55%: missed; 44.25%; both cells at four slices and code 31 (196378, 1421 s) |
| unload, V20 1 to 0 mA at 1.2 us | void: V20 stands 3.1 to 3.2% high from the up cell's stop to the run's end (250630, 1911 s) | | |
| unload, V13 1 to 0 mA | recovery 0 us (V13 never left 3%), excursion 62.7 mV (257049, 1976 s) | | |
| linestep, VIN 3.15 to 3.45 V and back | 2.49% (190998, 1453 s) | 1.37% (172388, 1319 s) | void: V13 6.5% low at 3.15 V from 0.95 us to the step at 1.6 us (230998, 1772 s) |

- **The means dip as the codes reach the bottom and the cells gear down.** Both misses at tt
  come late in the window: at 1 / 0.3 mA the down cell (carrying 0.8 mA) stepped its code down
  to 6 at two slices, geared down to one slice at code 10 (2.501 us), read one more high at
  code 9 (V13 1.287 V), then climbed one code a step (10, 11, 12) until three lows in a row
  added slices again (2.70 to 2.78 us); V13 fell to 1.249 V and its worst cycle mean to 3.56%
  low. At 0.3 / 1 mA the same cell went from four slices at code 6 to three and two: 3.3%
  low. The 1 / 0 mA runs show the same dips inside the limit (V20 2.0% at tt as the up cell
  geared 4 to 3 at code 6, V13 2.9% at slow_cold at one slice after gearing down from three).
  Three causes in the controller's rules (doc/design-notes.md, "Controller: the loop's
  rules"), none yet changed: a step reads high if the comparator read high at any edge since
  the last step, so at few slices, where each packet lifts the rail above its trip, the code
  walks below the load's need; the gear-down keeps code x k, but f_sw has an offset (about
  3.9 MHz at code 0 by a straight line through dco_tb's codes 4 and 16 at tt), so from two
  slices at candidate code 5 to one at code 10 the edge rate falls about 16%; and after a
  gear-down the search steps one code at a time until three lows add a slice. The gear rules
  and the packets are the next step of the work with the ripple rows (review G5); the
  unequal-load rows stay in signoff/pending with these figures.
- **Light loads.** At 0.05 mA each cell refreshes briefly and stops, and the 1.7 us window
  holds both rails within 0.32%. At 0.15 and 0.4 mA the cells run in bursts of 0.4 to 1.7 us
  with pauses of 0.2 to 0.25 us, and the 1.7 us window held two bursts with no refresh that
  has another refresh or a 1 us stop on each side (benches/measure.py), so both runs were void;
  their cycle means from the window's start stayed within -1.4 to +1.2% (read from the void
  runs' waveforms with benches/measure.py's cycle windows, not a row's figure). A copy of the
  deck with a 2.7 us window (t1 3.79 us) showed why a longer window does not help: at 0.15 mA
  the up cell and at 0.4 mA the down cell stopped once, for 0.21 to 0.24 us, and then ran to
  the run's end, so the window still held one stop with no refresh on its far side; the rails'
  cycle means stayed within -1.5 to +1.2% through 3.79 us. A window that holds a refresh with
  context on both sides would need runs of several more us at these loads; the deck keeps
  1.7 us and the row stays open with these figures.
- **The unload of V20.** The up cell's last edge came at 1.18 us, as the 1 mA step to 0 began,
  and the cell stopped with V20 3.1 to 3.2% high; with no load only the divider drains it, and
  its cycle means read +3.2% at 1.86 us and +3.1% at 2.53 us, still outside 3% at the run's end
  (3.2 us): the row's 2 us recovery is not shown (review R1 stays open). With the load gone
  the rail keeps the top of its last packets (V20's ripple at 1 mA is 84.5 mV at tt), so
  smaller packets (review G5) lower the step; a cell can also not pull its rail down.
- **The line step at fast_hot.** With VIN at 3.15 V, both rails at 1 mA and the kit at ff and
  85 C, V13 sat 6.5% low from 0.95 us until VIN stepped to 3.45 V at 1.6 us, then recovered:
  the down cell does not carry V13's 1 mA and half of V20's at the lowest input and the
  highest temperature. Copies of the regulation deck at 3.15 V, 1 / 1 mA (VIN held there),
  show the headroom: at fast_hot both cells sat at four slices and code 31 through the window,
  V13 6.55% low (1.215 V) and efficiency 44.25%; at tt the down cell sat at four slices and
  code 31 too, V13 2.25% low (inside 3%) at 58.75%. At its top (k = 4, code 31) the down
  cell's output resistance at ff and 85 C is then about (1.575 - 1.215) V / 1.5 mA, 240 ohm
  (its load is V13's 1 mA and half of V20's), against 157 ohm in downcell_tb at tt and 30 MHz;
  which part of it the switches' on-resistance at 85 C takes is not yet traced. The locked
  corners put fast_hot at 3.45 V and slow_cold at 3.15 V, so no locked row sees this point; the crossings (fast and hot at low supply) will, and it stands in
  signoff/pending as low_input_hot: the down cell needs a lower output resistance at the top
  of its range, a change of the power stage to make together with the packet work of review G5.
- **Profile of these runs** (from each run's `rusage all`; the 2.7 us light-load copies and the
  3.15 V copies not counted, their points not kept): regulation and lightload over 2.79 us 21.7
  to 23.8 points a ns, unload over 3.2 us 22.9, line step over 2.2 us 22.5 to 26.4; 2.8
  (lightload at 0.05 mA, cells mostly stopped) to 4.0 iterations a point; 7.5 to 8.5 ms an
  iteration. Every run took 1211 to 2265 s, two to three times the 10 or 14 minutes of its
  budget in signoff/jescap.toml (sim_cost).
- **drive_tb not rerun.** A run of benches/cells/drive_tb.sp at tt (blocks.toml, gear reltol
  1e-4, the third S3 driver of the seventh build in) did not finish in its 30 minutes beside
  the runs above; the README's gate-drive figure stays the earlier one, as it says.

## Ninth build: gear codes that keep k x f_sw, and a first run at 400 pF a rail
- **The gear code keeps the edge rate.** The eighth build's unequal-load misses at tt came as
  the down cell geared down at its bottom codes keeping code x k, while f_sw has an offset at
  code 0 (dco.sp's two always-on legs: f_sw ~ (code + 2) x slope; dco_tb's codes 4 and 16 put
  a straight line through 3.9 MHz at code 0 at tt, 3.2 at slow_cold and 5.7 at fast_hot, 2.3
  to 2.7 codes of slope). Fix (rtl/jescap_ctrl.sv, F0_HALF = 5): a gear step from k to k_n
  slices sets the code to round((code + 2.5) k / k_n - 2.5), so that k x f_sw holds across
  it: from two slices at candidate code 5 to one slice at code 13 (10 before), from one slice
  at code 20 to two at code 9 (10 before). GEAR_UP 20 and GEAR_DOWN 6 stay. The controller's
  Icarus bench checks every step against its reference model, which computes the same code
  in real arithmetic (tests/rtl/jescap_ctrl_tb.sv).
- **Runs of the ninth build** (the gear codes above, the eighth build's circuit; runs of
  2026-12-24, schematic, `signoff sim` on copies of signoff/jescap.toml and
  benches/extra.toml with patience 5, nine at once; iterations and analysis time from each
  run's `rusage all`):

  | Bench, load, corner | Figures (eighth build's in brackets) | Iterations, analysis |
  |---|---|---|
  | regulation 1 / 0.3 mA, tt | V20 1.12%, V13 1.29% (3.56%: missed); efficiency 66.27%; ripple 95.2 / 90.9 mV | 219877, 1461 s |
  | regulation 0.3 / 1 mA, tt | V20 0.30%, V13 2.10% (3.32%: missed); 63.67%; ripple 25.3 / 70.6 mV | 220767, 1465 s |
  | regulation 1 / 0.3 mA, fast_hot | V20 1.09%, V13 1.81% (2.33%); 62.06%; ripple 104.6 / 75.1 mV | 236478, 1553 s |
  | regulation 0.3 / 1 mA, fast_hot | V20 2.27% (2.28%), V13 1.00%; 60.09%; ripple 65.8 / 72.2 mV | 229620, 1515 s |
  | regulation 1 / 0 mA, tt | V20 1.85% (2.00%), V13 1.05% (1.16%) | 218178, 1451 s |
  | regulation 1 / 1 mA, tt | V20 0.45%, V13 1.85% (0.45 / 1.85%); 66.17% (66.17%); ripple 83.9 / 75.7 mV (84.5 / 75.7) | 152780, 1046 s |
  | regulation 1 / 1 mA, slow_cold | V20 0.36%, V13 1.12% (the same); 67.62%; ripple 55.1 / 54.9 mV (the same; V13's read over the 0.8 us window; over a longer window once the codes have held it fails) | 146567, 1032 s |
  | regulation 1 / 1 mA, fast_hot | V20 1.25%, V13 1.55% (1.13 / 1.94%); 64.14% (64.75%); ripple 111.0 / 82.3 mV (107.3 / 88.1) | 158437, 1087 s |
  | loadstep, tt | V13 excursion 45.5 mV, V20 back in 0.675 us, V13 0 us (the same) | 153076, 1055 s |

  Both unequal-load points are met at tt and fast_hot: the down cell no longer loses edge
  rate as it gears down. The full-load points move by the loop's path only (the gear code
  from one to two slices at code 20 is now 9, 10 before); slow_cold and the load step at tt
  read as before. These runs, nine at once on this day's machine, took 6.8 to 7.1 ms an
  iteration (1 / 1 mA) and 6.6 ms (the partly loaded points): 1032 to 1553 s of analysis,
  still over the 10- and 14-minute bars (sim_cost). Not rerun on this build: start-up, the
  zero-load and 0 / 1 mA points, light loads, the unload, the line step, the mismatch samples
  and the other corners of 1 / 0 mA; the figures in README for those are the eighth build's.
- **A first run at 400 pF a rail (attempt 1 for the ripple rows; not landed).** A copy of the
  design with one cout a rail, sized to read 400 pF at its rail's voltage at 30 MHz
  (benches/cells/cfly_tb.sp: 550 fingers of 17.3 um on V13, 16.8 um on V20; 400.1 pF at tt,
  390 at slow_cold, 411 at fast_hot; 433 pF at 1 MHz at tt), with the gear codes above and a
  loop that adds a slice by code only at code 31 and drops one below code 12 (so that fewer
  slices run at a higher edge rate). Runs of 2026-12-24, schematic, `signoff sim` on copies of
  the configuration with patience 5, eight to ten runs at once:

  | Bench, load, corner | Figures | Iterations, analysis |
  |---|---|---|
  | regulation 1 / 1 mA, tt | V20 1.07%, V13 2.85%; ripple V20 85.8 mV, V13 147.3 mV; efficiency 65.38%; codes 12 to 25 (up) and 16 to 27 (down) in the window, three to four slices | 150144, 1398 s |
  | regulation 1 / 1 mA, slow_cold | V20 1.26%, V13 2.26%; ripple 60.9 / 127.1 mV; 68.16% | 152627, 1406 s |
  | regulation 1 / 1 mA, fast_hot | stopped at 0.74 us, the loads' ramp's end: "timestep too small" | 46435, 452 s |
  | regulation 0 / 0, tt | V20 1.54%, V13 2.99%; ripple 4.6 / 3.5 mV | 144130, 1383 s |
  | loadstep, tt | void: V13's cycle means fell to -7.08% 0.6 us after the step and were -3.6% at the run's end | 152576, 1419 s |

  What it showed:
  - The catch of the loads is slow when a slice is added by code only at the top: at tt the
    cells climbed one code a step from 16 to 20 and pushed slices only after three lows, and
    V20 fell to 1.84 V and V13 to 1.12 V during the catch (0.74 to 0.95 us); the load step
    at tt failed the same way.
  - The ripple is the edge skip's limit cycle, not one packet. Over the window's last 0.3 us
    at tt V20 falls about 70 mV in 35 ns with no up-cell edge (1 mA on 400 pF is 2.5 mV a
    ns), then bursts of three to four slices lift it 60 mV in 30 ns; V13 dips as the up
    cell's bursts draw on it. With the skip deciding once a ring period (dco.sp's CKM, twice
    a switching cycle, 16 to 20 ns at these codes) and the cell's capacity above the load,
    the swing is about the cell's capacity over C times the decision's delay: about 50 mV
    on V20 and 75 mV on V13 (1.5 mA) with a ring period of 20 ns even with the capacity
    matched to the load. Meeting 80 / 60 mV with 400 pF therefore asks a skip that decides
    at each power edge (a finer skip in dco.sp), or a code loop that holds each cell's
    capacity near its load so that skips are rare; neither is built.
  - The copy went back to the eighth build's capacitors and gear thresholds; the gear codes
    that keep k x f_sw stay (the runs above).

## Seventh build: the down cell's weak S3 at start-up
Runs on this build's machine (an 8-core AMD EPYC guest, where the earlier sections' runs had a
Xeon at 2.0 GHz), schematic, KLU.

- **The fix of V(CB) at start-up** (startup_cb_min, review L5 and R3, the second review's case
  3; the cause is in "Fourth build: the sensing chain at enable"). Each down-cell slice's S3
  is two devices: S3W (1.2 um, on S4's gate, always) and S3M (3.8 um, its own NOR3 driver of
  PBB, SLB and S3OFF). The controller's S3ON13 flop, low from reset, rises at the first step
  of the running down cell that reads high, or that reads low at 4 slices and code 31; the top
  level carries it inverted through one ls_hv as S3OFFH13 to all 8 slices. With S3ON13 low only
  S3W closes in phase B, an eighth of S4's width, so the capacitor, charged to nearly VIN - V13,
  discharges through a divider that keeps CB near VSS. In operation both parts close together
  and S3 is the 5 um it was (sw_tb: ratio_g4_g3_dw 3.52 / 3.72 / 3.35 at tt / slow_cold /
  fast_hot, against 3.45 / 3.63 / 3.28).
- **The cell alone** (benches/cells/downstart_tb.sp, 4 slices at 30 MHz from rest, two cout
  cells, no load, S3ON13 from a source at 0.4 us): lowest CB -106.9 / -88.6 / -121.8 mV with
  S3W alone and -104.3 / -86.4 / -117.5 mV after S3M closes (tt / slow_cold / fast_hot; V13
  1.285 / 1.262 / 1.305 V at 0.4 us); the same deck with S3ON13 high from 1 ns gave -247.7 mV
  at tt and -307.9 mV at fast_hot. The one-slice copy of that deck with the whole S3 (before
  the change) gave -326 mV at tt and -394 mV at fast_hot, near the whole converter's -335 and
  -366 mV.
- **First rule, not taken: S3ON13 on the first high step alone.** Start-up at no load met its
  rows (tt: settled 1.339 us, V(CB) -112.2 mV; fast_hot 1.432 us, -121.8 mV; slow_cold void,
  -87.6 mV), but under load the weak cell cannot bring V13 to its target, so it never reads
  high: the regulation run at tt, 1 mA / 1 mA, held V13 22.2% low at code 31 and 4 slices
  (efficiency 47.95%), and start-up with the full load at fast_hot never settled. Fix: a low
  step at 4 slices and code 31 also raises S3ON13 (tests/rtl/jescap_ctrl_tb.sv checks both
  rules against its model and needs each to fire once; a copy of the controller without the
  second rule fails it with 34 mismatches).
- **Whole-converter runs with both rules** (`signoff sim` on a copy of signoff/jescap.toml and
  benches/extra.toml with patience 3, six runs at once):

  | Bench, load, corner | Figures | Before (fifth build, outside CI) | Iterations | Analysis |
  |---|---|---|---|---|
  | startup, no load, tt | settled 1.032 us; V(CB) -188.8 mV; well margin -134.8 mV | 0.924 us; -334.6 mV; -136.0 mV | 143638 | 949 s |
  | startup, no load, fast_hot | settled 1.060 us; V(CB) -243.3 mV; well -142.6 mV | 0.956 us; -366.0 mV; -144.4 mV (fourth build, 2.3 us) | 154047 | 1027 s |
  | startup, no load, slow_cold | void (V13 outside 3% at 2.1 us: the cold-start tap charge, taps 19 to 26 mV above REFR at 1.1 us with both rails 4% low); V(CB) -133.9 mV; well -126.7 mV | void; -260.9 mV; -125.9 mV (fourth build, 2.3 us) | 136360 | 939 s |
  | startup, full load, fast_hot | settled 1.272 us; V(CB) -263.9 mV; well -144.2 mV | 1.126 us; -383.0 mV (fourth build, 2.3 us) | 152850 | 1026 s |
  | regulation 1 / 1 mA, tt | V20 0.52%, V13 1.50%; efficiency 65.52%; ripple V20 80.8 mV, V13 63.1 mV; codes 7 to 25 / 17 to 31 in the window | 0.46%, 1.52%; 65.7%; 83.8 / 59.2 mV (fourth build) | 155851 | 1032 s |

  V(CB) now stays above the row's -300 mV in every start-up run; the lowest, -263.9 mV at
  fast_hot with the full load, comes where the second rule closes S3M before V13 has risen. The
  start-up takes 0.1 us longer at tt. The regulation figures at tt lie within the spread that
  the loop's path gives (the ripple rows were missed before too; review G5). A copy of the
  regulation deck that began with V13 at 1.33 V, so that the first step reads high, gave V20
  0.72%, V13 1.46%, 64.98%, ripple 79.6 / 67.0 mV: no better, not taken.
- **Cost of the change.** 68 more PSP transistors (7 a slice; a kit inverter and an ls_hv at
  the top level), 7% more than the 963 before. The open-loop down cell (downcell_tb, tt, k = 4, 30 MHz, 1.5 mA)
  reads 73.23% against 73.91% before and 2897 against 2872 uW at the input: the third driver's
  gates on PBB and its drains on G3. On this machine the runs above took 6.6 to 7.1 ms an
  iteration six at once (the fifth build's runs on CI's machine: 11.2 to 11.6 ms eight at
  once), so a start-up run took 16 to 17 minutes and a regulation run 17: still over the bars
  of 14 and 10 minutes (sim_cost).

## Sixth build: where the time points go, the offset ramp
Measured on the machine CI runs on (an 8-core KVM guest, Xeon at 2.0 GHz), schematic, KLU.

- **The offset bench's trimmed ramp missed two trips** (CI's signoff run of the fifth build,
  2026-12-23, offset bench, fast_hot: samples 2 and 7 gave no value, CMP13 low at both ends of
  the +-8 mV ramp). Cause: the ramp must span where the tap stands against REFR with the rail at
  its target, not only the offset: REFR is still settling from calibration's end when the ramp
  begins (sample 2: tap - REFR -7.9 mV at 0.97 us, REFR 1.4 mV above VREF; sample 1: -2.0 mV),
  on top of the divider's ratio error. Fix: the ramp spans +-16 mV at the tap (128 decisions of
  0.25 mV, 1.0 to 1.64 us; benches/offset.sp). `signoff sim signoff/jescap.toml offset --corner
  fast_hot --samples 8` then gave a value in every sample: trimmed 0.17 to 1.60 mV for each
  comparator but sample 2's V13 comparator, raw up to 14.3 mV, 202 to 228 s of analysis and 133
  to 137 k iterations a sample (the bench's budget is 6 minutes).
- **Sample 2's V13 comparator trims to 2.62 mV** (the same run; row limit 2 mV; raw 0.85 mV).
  Cause: the trim's step from code 31 to code 32 (its major carry, every bit switching) is
  about two LSBs in this sample, and the binary search, which ends on the highest code that
  reads low, leaves the trip anywhere inside the step above that code. Runs that showed it
  (copies of the offset deck, fast_hot, mismatch samples 1 and 2, `signoff sim`, schematic,
  the V13 comparator's trip read as V(TAP) - V(REFR) at the clock's edge, from a raw file):
  with the V13 trim lines held by sources at a fixed code and a ramp of 0.25 mV a decision,
  one decision every 60 ns, the trip in operation (INP on the tap) lies at -0.58 to -0.33 mV at
  code 32 and 2.40 to 2.65 mV at code 31 in sample 2 (a step of 2.73 to 3.23 mV against an LSB
  of 1.38 to 1.44 mV at fast_hot, comparator_tb), -0.99 to -0.38 mV and 1.05 to 1.44 mV in
  sample 1 (1.4 to 2.4 mV). Calibration's own reading agrees: its first trial, code 32 with
  both inputs on REFR (held difference 0.006 mV), read high, as a trip at -0.4 mV asks. What
  it is not: the comparator's clock rate (code 31 under the controller's search: 2.62 mV at
  200 MHz, 2.40 to 2.65 mV at one decision every 60 ns) nor the direction of approach (a
  falling ramp, 60 ns a decision: 2.54 to 2.70 mV; sample 1 1.04 to 1.20 mV against 1.05 to
  1.44 rising); the held difference V(GP) - V(GN) at the clock's edge was within 0.06 mV of V(INP) -
  V(INN) at every edge of the two runs so checked (the deck as it is and code 32 held, sample
  2). The raw ramp's 0.85 mV at code 32 is one 1.66 mV step of that ramp above the
  trip. The mend is in the trim: a major carry that matches (the MSB's 32 units against the
  31 of the lower bits, each side of the latch) or an extra, overlapping LSB so that the
  search's residue stays under 2 mV with a step of 2 LSBs; not built (pending
  offset_trimmed).
- **Where a regulation run's time points go** (a copy of the regulation deck, tt, 1 mA / 1 mA,
  to 0.84 us, `save all` and a raw file, alone on the machine): with the 50 ps cap, 18603
  points and 52513 iterations in 539 s; 21.0 points a ns in calibration (92% of the steps at
  the cap), 21.8 while the loads ramp (80%), 22.5 in the full-load switching from 0.74 us (72%
  at the cap, median step 50 ps). With a 0.1 ns cap: 11784 points (1338 rejected), 39361
  iterations (-25%), 294.7 s; 11.3 points a ns in calibration, 14.0 in the ramp, 15.5 in the
  full-load switching (-31%; 29% of the steps at the cap, median 65 ps).
- **Which nodes ask the short steps** (the same 0.1 ns-cap copy, 0.74 to 0.84 us: for each step
  under 45 ps, the node with the largest third difference of its voltage, a proxy for the
  truncation error): the comparators 272 of 478 (57%: their internal clock buffers and the
  latch), the controller's clock path 86 (18%), the DCOs 38, the slices 26, the level shifters
  25, the nonoverlap cells 11. Slewing faster than 0.5 V/ns: a DCO node 90% of the time, a
  nonoverlap node 63%, a slice's gate 49%. A comparator, clocked at the DCO's mid tap, decides
  on every cycle although the controller reads it once a step; a comparator clocked once a
  controller step is the lever this points at (not built, not run).
- **The DCO alone** (a copy of its bench at code 12, 24.4 MHz f_sw, the converter's options): 20
  points a ns and 3.2 iterations a point with the 50 ps cap, 10.6 with 0.1 ns, 6.2 with 0.2 ns;
  with 0.5 ns "timestep too small" (at its supply node). xtrtol 20 in place of 7 changed
  nothing; trapezoidal integration 4236 points against gear's 4412.

- **Whole runs with a 0.1 ns cap** (copies of the whole-converter decks with `.tran ... 0.1n`
  in place of 0.05n, `signoff sim` on a copy of the configuration with tripled time-outs, eight
  runs at once, KLU, schematic, 2026-12-23; iterations, points and analysis time from each
  run's `rusage all`; the 50 ps figures are the fifth build's runs, section "Fifth build: what
  a run costs and what CI can run"):

  | Bench, load, corner | Iterations, 50 ps | Iterations, 0.1 ns | Points a ns | Iterations a point | ms an iteration | Analysis |
  |---|---|---|---|---|---|---|
  | regulation 0 / 0, fast_hot (2.79 us) | 147616 | 95036 (-36%) | 12.3 | 2.76 | 14.4 | 1368 s |
  | regulation 1 / 1 mA, slow_cold (1.89 us) | 146582 | 119379 (-19%) | 15.2 | 4.13 | 14.2 | 1693 s |
  | regulation 1 / 1 mA, tt and fast_hot | 154114 (tt) | not finished in 30 minutes | | | | > 1800 s |
  | startup, no load, tt (2.1 us) | 137404 | 101179 (-26%) | 13.9 | 3.47 | 14.2 | 1437 s |
  | startup, no load, slow_cold (2.1 us) | not run | 93492 | 12.9 | 3.44 | 14.4 | 1347 s |
  | loadstep, tt (2.01 us) | 150999 | 118846 (-21%) | 15.0 | 3.93 | 13.8 | 1644 s |
  | loadstep, fast_hot (2.01 us) | not run | 135749 | 16.4 | 4.11 | 13.7 | 1863 s |

  The machine gave 13.7 to 14.4 ms an iteration that day against 11.2 to 11.6 in the fifth
  build's runs: the regulation copy at tt reached the loads' ramp's end (0.74 us) in 30200
  iterations and 443 s (14.7 ms an iteration), where the fifth build's 0.1 ns-cap section
  copy took 30062 iterations and 334 s (11.1 ms): the same iterations, a slower machine, so
  the slowdown is not the cap's. At 11.3 ms an iteration the runs above would take 18 to 22
  minutes, still over the bars of 10 (regulation) and 14 minutes. Figures against the 50 ps
  runs: regulation 0 / 0 fast_hot the same (V20 2.145%, V13 1.040%); startup tt the same
  (0.924 us, V(CB) -334.7 mV, well margin -137.5 mV); load step tt 73.3 mV against 63.75 mV,
  V20 back in 0.675 us against 0.67; regulation 1 / 1 mA slow_cold V20 0.99%, V13 1.35%,
  efficiency 66.60%, ripple V20 49.9 mV and V13 56.1 mV against the fourth build's 0.48%,
  1.60%, 68.3%, 58.4 and 56.6 mV; load step fast_hot 55.0 mV and 0.56 us (fourth build 87.1 mV,
  0.56 us); startup slow_cold settled at 1.72 us (V(CB) -262.5 mV, well margin -128.6 mV),
  where the fourth build's 2.3 us run was void. Not taken: the two full-load regulation runs
  at tt and fast_hot did not end in 30 minutes, and at slow_cold the efficiency read 1.7
  points lower and the load step at tt 9.5 mV higher; whether that is the integration's error
  on the edges or a different path of the loop was not separated (no run at both caps on the
  same day with the codes compared). The decks keep the 50 ps cap.

## Fifth build: what a run costs and what CI can run
Measured on the machine CI runs on (an 8-core KVM guest, Xeon at 2.0 GHz), schematic.

- **Where an iteration goes** (the regulation deck, tt, 1 mA / 1 mA, cut to 0.1 us, so
  calibration only, run alone, ngspice `rusage all`): 4477 iterations, 67.9 s of transient
  analysis, 15.2 ms an iteration; device load 50.3 s (74%), factorisation 8.7 s, solve 2.4 s.
  The whole converter holds 1268 OSDI instances: 963 PSP transistors (279 lv nmos, 200 lv
  pmos, 243 hv nmos, 241 hv pmos), 191 varactor units and 92 rhigh legs and divider units.
  `perf record` of the same run (with KLU): 44.8% of the samples in the PSP model's code,
  13.6% in the maths library (its exp, log and pow), 33.1% in ngspice itself, 1.5% in the
  varactor model and 0.9% in the resistor model. The cost of an iteration is the PSP
  transistors' evaluation, in proportion to their number.
- **KLU** (`.option klu`, ngspice's KLU sparse solver in place of its default): the same run
  took 55.6 s, 12.4 ms an iteration (-18%): factorisation 8.7 -> 3.4 s, solve 2.4 -> 1.0 s,
  load 50.3 -> 44.0 s; the same 4477 iterations. Taken: every deck runs with it
  (signoff/jescap.toml's options).
- **The step cap costs only where nothing switches.** Copies of the regulation deck (tt,
  1 mA / 1 mA) run to 0.94 us with `rusage` at 0.54 us (calibration's end) and 0.74 us (the
  ramp's end), six at once, all with KLU:

  | Copy | 0 to 0.54 us (calibrating) | 0.54 to 0.74 us (loads ramping) | 0.74 to 0.94 us (both cells at full load) |
  |---|---|---|---|
  | 50 ps cap (as the decks) | 11488 points, 25208 iterations, 279 s | 4641, 17241, 205 s | 4980, 20608, 221 s |
  | 0.1 ns cap | 6310, 15020, 165 s | 3476, 15042, 169 s | 4213, 19779, 237 s |
  | 0.5 ns cap | 2718, 7921, 89 s | 3243, 17188, 178 s | 4262, 22477, 269 s |
  | 50 ps cap, vntol 0.1 mV (1 uV by default) | 11488, 25100, 286 s | 4652, 16537, 207 s | 4963, 19593, 208 s |

  While both cells switch, the points come from the edges themselves (about 21 to 25 a ns
  with any cap) and a point takes 4.1 to 5.3 iterations; the cap sets the points only while
  the DCOs are halted: calibration takes a third of the iterations without it. But without
  it a run does not live: with a 0.5 ns cap the regulation deck stopped with "timestep too
  small" at every corner (tt 0.596 us, slow_cold 0.625 us, fast_hot 0.634 us), as did the
  startup deck at slow_cold (0.592 us) and the load step at fast_hot (0.670 us), each a few
  tens of nanoseconds after the DCOs start; so did a 0.5 ns-cap copy at reltol 2e-3, one at
  xtrtol 14 and one with trapezoidal integration (0.67 us). The cap is set once by the .tran
  line, and no way to change it inside a run was found, so it stays at 50 ps. vntol 0.1 mV saves 3%: not taken.
- **What a switching microsecond costs.** With both cells at full load a microsecond is about
  100000 iterations (above: 20608 in 0.2 us), about 19 minutes at the 11.2 to 11.6 ms an
  iteration that eight runs at once give with KLU (table below); calibration (0.54 us) is about 25000. Every whole-
  converter bench holds at least 1.3 us of switching after calibration (a ramp, the catch and
  an 8-cycle window; a step and the recovery after it; a start-up and the settled time after
  it), so none ends inside 20 minutes on this machine.
- **Whole runs with KLU, eight at once** (`signoff sim` on a copy of the configuration with
  tripled time-outs; analysis time from each run's `rusage all`; iterations against the
  fourth build's same runs without KLU, section "Fourth build: run times" below):

  | Bench, load, corner | Iterations | Analysis | ms an iteration | Without KLU |
  |---|---|---|---|---|
  | regulation 1 / 1 mA, tt | 154114 | 1732 s | 11.2 | 154404 iterations, 2355 s |
  | regulation 1 / 1 mA, slow_cold | 146582 | 1646 s | 11.2 | 146795, 2223 s |
  | regulation 0 / 0, fast_hot | 147616 | 1708 s | 11.6 | 147932, 2512 s |
  | startup, no load, tt | 137404 | 1559 s | 11.3 | 137582, 2080 s |
  | loadstep, tt | 150999 | 1702 s | 11.3 | 151277, 2313 s |
  | noload, tt | 129905 | 1492 s | 11.5 | not run |

  The figures that can be set beside the fourth build's moved by little: regulation 1 / 1 mA
  worst cycle mean V13 from 1.515% to 2.695% over the three corners (1.52% to 2.70% without
  KLU; the three runs of the signoff sim were not kept apart by corner), 2.695% at fast_hot, efficiency
  65.39% fast_hot (65.4%), ripple V20 104.4 mV fast_hot (104.4); startup at tt 0.924 us
  (0.924), V(CB) -334.6 mV (-334.6); load step at tt 63.75 mV, V20 back in 0.67 us (63.8 mV,
  0.67 us). The no-load run is void: the measurement found no refresh of the up cell in its
  window (pending noload_input_current).
- **What CI can run.** Every whole-converter run takes 25 to 29 minutes here, over any
  budget CI can give: the locked rows ask 27 whole-converter runs (regulation at four load
  points at three corners and five mismatch samples, start-up, load step and line step at
  three corners, no load at tt) and 60 offset samples (about 4 minutes each, eight at once),
  some 1000 core-minutes against the 960 that 8 cores give in CI's 120 minutes. The budgets
  in signoff/jescap.toml are therefore the project's bars for a run's cost (10 minutes for
  regulation, 14 for the other whole-converter benches): each whole-converter row fails in CI
  as a time-out and stands in signoff/pending with its figure from the runs above. The
  whole CI run took 71 minutes on a clean clone (`bash .ci/run`, 2026-12-23), SIGNOFF OPEN;
  in it every whole-converter run (27) was stopped at its budget, so CI's run gives none of
  them a run time or a profile, and none finished within 70% of its budget. The project's
  rows that add runs (start-up with the full load and a re-enable, the unequal loads, the
  light loads) moved to benches/extra.toml, run outside CI (`make extra`, `make lightload`).
- **Not done, the levers left:** fewer PSP transistors (the slices' SLICE inverters, 32, could
  come from the level shifters' complementary nodes; the DCO's 62 leg switches), a DCO ring
  at f_sw rather than 2 f_sw (fewer edges a ns), a comparator clocked once a controller step,
  calibration in 18 CLK (CAL_WAIT 3, trimmed as well at tt), and benches that start from the
  calibrated state. Each cuts the iterations or their cost by a tenth or so; together they do
  not reach the factor of 2 to 3 that a 10-minute regulation run asks here.

## Fourth build: what a run costs on this build's machine
- **A Newton iteration of the whole converter costs about 2.4 times what it cost on the
  machine of the third build's CI run** (an 8-core KVM guest, Xeon at 2.0 GHz). The landed
  third build's regulation deck (tt, 1 mA / 1 mA, cut to 0.1 us: calibration only), run
  alone: 4488 transient iterations in 66.6 s of transient analysis, 14.8 ms an iteration; the
  third build's own record of the same deck's first 60 ns, alone, was 6.10 ms (section "Binary-
  weighted DCO code" above). The fourth build's deck, the same cut, alone: 14.6 ms an
  iteration. With eight runs at once (five whole-converter runs, three offset samples):
  16 ms an iteration (regulation, tt, 42750 iterations in 685 s up to the loads' ramp).
- **So every whole-converter run exceeds its 20-minute budget on this machine**, the third
  build's as well as this one's: regulation at 1 mA / 1 mA (tt, slow_cold, fast_hot) and the
  load step (tt, fast_hot), `signoff sim` with eight runs at once, were stopped by the budget
  before their windows. A regulation run (1.89 us) takes about 160000 iterations: about 43
  minutes here. The locked rows alone need about 27 whole-converter runs and 60 offset
  samples, some 1200 core-minutes here against the 960 that eight cores give in CI's 120
  minutes: a whole `signoff run` cannot end inside CI's time on this machine, whatever the
  budget of a run. The figures of this build in README and signoff/pending come from runs of
  a copy of the configuration with its time-outs tripled (build/, not kept), named as such.

## Comparator: history moved from the cell file
- **Why the inputs are sampled.** Without the sample-and-hold, the pair's gate charge (about
  18 fC a side in evaluation) came from the tap and REFR: the sampling instant saw them raised
  by the mean held charge over C (+6 mV on REFR at 200 MHz, rising with the clock's duty), so
  calibration (CMPCK, rare decisions, both inputs on REFR) and operation (DCO tap, 50% duty, INP
  on the tap) trimmed different offsets (benches/offset.sp, tt, sample 2: no trip in the
  +-4 mV trimmed ramp).
- **comparator_tb with the third build's cal_mux** (150 fF on INP and INN; schematic, gear
  reltol 1e-4, step cap 150 ps; trips read as V(TAP) - V(REFR) at the sampling edge): range
  (code 0 / 63) 41.7 mV (+21.8 / -19.9) at slow_cold, 63.3 mV (+33.1 / -30.2) at tt, 86.8 mV
  (+45.2 / -41.6) at fast_hot; LSB mean / at 31-32 0.66 / 0.74, 1.00 / 1.21, 1.38 / 1.44 mV;
  trip at code 32 -0.25, -0.32, -0.58 mV; decision 1.35, 1.21, 0.84 ns (CKC rising to OUT at
  50% with the tap 5 mV from REFR, the slower edge); I(VDDL) at 250 MHz 70, 72, 87 uA (60 uA at
  tt before CPP/CPQ and the skewed inverters). The range at slow_cold falls short of +-25 mV:
  the trim's effect scales with the input pair's overdrive and with the part of X's fall
  during which the trim channels stay inverted, both smallest at slow_cold, and the LSB at
  fast_hot leaves no room to enlarge the unit. At the whole converter's tolerance (gear reltol
  1e-3, xtrtol 7, rshunt 1e10, 150 ps cap) the decisions matched those at reltol 1e-4.

## sw_down: history moved from the cell file
- With 6 pF a slice the cell's output resistance was set by the flying capacitor (slow-
  switching limit about 1/(8 C f k) = 174 ohm at 30 MHz, k = 4) and the switches were wider
  than it needed; with 12 pF a slice the switches are 0.55x the first cut (about 530 ohm each
  at tt). downcell_tb (tt, 4 slices, 30 MHz, 1.5 mA, trap 1e-3): r_out 153 ohm, ripple
  14.4 mV, efficiency 72.8% at 1.419 V (first cut with 6 pF and the wider switches: 178 ohm,
  22.2 mV, 66.1% at 1.382 V); with the make-edge drivers halved (gear 1e-3 on a copy) r_out
  153.4 -> 156.3 ohm, ripple 16.5 -> 14.7 mV, efficiency 72.86 -> 73.92%.
- S4 at 17 um against S3's 9 um gave at least 3x S3's conductance at every corner, 16 um
  2.94x at fast_hot (sw_tb); the 0.55x slice keeps the ratio. In the dead time before phase
  A, CT and CB float and the falling gates of S3/S4 and of S1 couple them down together
  (-0.27 V at tt, sw_tb); a much wider S4 does not help (22 um: -0.273 V, more gate coupling).
- Not done: S3 on a gate of its own swinging V13..VIN (its source sits on V13). It saves about
  0.1 pJ a slice a cycle (S3 gate about 16 fF, 1.3 V less swing) for four more devices a
  slice, about +25% of the slice's simulation cost.

## Fourth build: run times of its whole-converter benches (runs outside CI)
`signoff sim` on a copy of signoff/jescap.toml with its time-outs tripled, eight runs at once
on this build's machine (doc/design-notes.md above: 2.4x the third build's cost an
iteration), schematic, from each run's `rusage all`:

| Bench, load, corner | Simulated | Points (accepted + rejected) / iterations | Analysis | ms an iteration | At 6.2 ms |
|---|---|---|---|---|---|
| regulation 1 / 1 mA, tt | 1.89 us | 44083 / 154404 | 2355 s | 15.3 | 957 s |
| regulation 1 / 1 mA, slow_cold | 1.89 us | 42402 / 146795 | 2223 s | 15.1 | 910 s |
| regulation 1 / 1 mA, fast_hot | 1.89 us | 45037 / 158035 | 2419 s | 15.3 | 980 s |
| regulation 0 / 0, tt | 2.79 us | 60159 / 144431 | 2257 s | 15.6 | 895 s |
| regulation 0 / 1 mA, tt | 1.89 us | 42550 / 136771 | 2086 s | 15.3 | 848 s |
| loadstep, tt | 2.01 us | 45486 / 151277 | 2313 s | 15.3 | 938 s |
| loadstep, fast_hot | 2.01 us | 47085 / 161391 | 2482 s | 15.4 | 1001 s |
| startup, no load, tt | 2.1 us | 46621 / 137582 | 2080 s | 15.1 | 853 s |
| startup, no load, tt (a second run) | 2.1 us | - / 137582 | 2319 s | 16.9 | 853 s |
| loadstep, slow_cold | 2.01 us | - / 153365 | 2536 s | 16.5 | 951 s |
| regulation 0 / 0, fast_hot | 2.79 us | - / 147932 | 2512 s | 17.0 | 917 s |
| regulation 0 / 1 mA, tt, 1.0 us window | 2.09 us | - / 151833 | 2502 s | 16.5 | 941 s |
| regulation 1 / 1 mA, tt, mismatch sample 1 | 1.89 us | - / 155711 | 2560 s | 16.4 | 965 s |

Profile: 23.3 points a ns and 3.5 iterations a point (regulation 1 / 1 mA, tt); 21.6 points a
ns and 2.4 iterations a point with both cells stopped (0 / 0). Even at the third build's
machine's rate each run is 14 to 17 minutes, over the 14-minute (70%) aim and, for regulation,
the 10-minute aim (pending sim_cost).
