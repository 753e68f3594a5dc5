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
  junction conduct. Not fixed in this build: S3 weak until V13 has risen needs a V13 level
  (per cell, in the top level) and a third input on S3's driver, and a new start-up run at
  three corners; row startup_cb_min stays open.
- **Re-enable at tt** (startup, reen = 1, no load: EN held low 1.0 to 1.1 us with V13 at
  1.271 V and V20 at 1.962 V, the settling read from 1.1 us; run by hand on a copy of the run
  folder, 2.7 us): settle_us 0 (every cycle mean from the second enable inside 3%: V13 1.261 to
  1.310 V, V20 1.96 to 2.014 V); REFR13 moved +2.7 mV when reset joined INP (tap 0.82 V) to it;
  at the second CALN edge (1.601 us) the taps read 4 to 6 mV off their ratio. cb_min_mv -328.2,
  well_margin_mv -137.1 (both from the first start). 59291 points (22.0 a ns), 2.7 iterations a
  point, 13.5 ms an iteration, 2181 s on the shared machine (mostly stopped; about 15 minutes at
  CI's rate, over the 14-minute aim: t_off could come earlier).
