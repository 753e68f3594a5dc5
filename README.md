# JESCAP

JESCAP is analog power IP for IHP SG13G2: a fully integrated dual-output switched-capacitor
converter that makes a 2.0 V rail (V20) and a 1.3 V rail (V13), each regulated from no load to
1 mA, from one 3.3 V supply, with no inductor and no extra supply pin. It stacks two 2:1 cells
4-to-3: a down cell makes V13 from VIN and VSS, and an up cell between VIN and V13 makes V20, so
V13 also carries half of V20's load. Each cell has two phases a quarter period apart, each of
four unit slices; a current-starved ring DCO with a 31-level thermometer-coded bias clocks each
cell, a StrongARM comparator with a 6-bit capacitive offset trim watches each rail through an
rhigh divider, and one SystemVerilog controller calibrates both comparators, sets the DCO codes
and the number of slices (gears), and stops a cell at light load. A high comparator reading also
skips the next power edges of its cell directly, so a packet is never sent into a rail that
already reads high. EN must be low while VIN and VDDL come up, and rise once both are within
range and CLK runs: the controller has no power-on reset, and calibration runs only from EN's
rise.

```
                 VIN 3.3 V
                    |
  +-----------------+--------------------------------+
  | UP CELL   2 phases x 4 slices (sw_up + cfly_up)  |--> V20 --+-- cout 400 pF, load
  |           between VIN and V13                    |          +-- div20 ---------------+
  | DOWN CELL 2 phases x 4 slices (sw_down+cfly_down)|--> V13 --+-- 2 x cout 900 pF, load|
  |           between VIN and VSS                    |          +-- div13 -----------+   |
  +------^---------------^---------------------------+                             |   |
   PA/PB | 0..VIN   SLICE| enables (ls_hv)                                         |   |
  nonoverlap x2 <- ls_hv(CK), ls_hv(EN.RUN) <- dco (quadrature, skip, mid tap) x2  |   |
                      ^ CODE, RUN, SLICE per cell    ^ SKIP    VREF -> replica RC  |   |
  CLK, EN --> jescap_ctrl.sv <-- CMP20, CMP13 <-- comparator x2 (TRIM) <-- cal_mux x2
                 '--> CAL, TRIM20, TRIM13, CKSEL ------^   (clock: DCO tap, or CLK)
```

## Results

Status: every leaf block, the top level, the controller and every transistor bench exist; this
is the eighth build: the thermometer-coded DCO, the sensing chain's reset state at the analog
boundary, div13 recovering like div20, a restarted cell's wake, the code search, the down
cell's S3 weak until V13 has risen (the controller's S3ON13 or the V13 level lvl13), simulated
with ngspice's KLU solver. Nothing is signed off: only the last line SIGNOFF PASS of
`signoff run` would be.

**No whole-converter row gets a figure in CI.** Every whole-converter run of this build takes
20 to 31 minutes of analysis with seven or eight at once on this build's machine (an 8-core
AMD EPYC guest; about 100000 Newton iterations a switching microsecond at 8 to 10 ms each;
doc/design-notes.md, "Eighth build" and "Fifth build: what a run costs and what CI can run"),
against the project's bars for a run's cost, which are the benches' budgets in
signoff/jescap.toml (10 minutes for regulation, 14 for the other whole-converter benches). So
in CI's signoff run each whole-converter row fails as a time-out and stands in signoff/pending
with its figure from the runs outside CI below; the offset rows and the controller's unit
bench are the checks CI completes. The project's rows that add whole-converter runs (start-up
at full load and after a re-enable, unequal and light loads) are in benches/extra.toml, run
outside CI. The last whole `signoff run` in which whole-converter rows finished is the third
build's in CI (2026-12-22, clean clone, schematic): 8 of 22 specification items passed.

Eighth build, runs outside CI (`signoff sim` on copies of signoff/jescap.toml with patience 3,
one run a bench, load and corner, seven or eight at once; schematic; figures, iterations and
analysis time of each in doc/design-notes.md, "Eighth build"):

| Row (limit) | Bench, load | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| function_typical / function_corners (worst cycle mean within 3%) | regulation, 1 mA / 1 mA | 1.85% (V13), 0.45% (V20), read while the codes still walked down; once the walk-down has ended, V13's worst cycle mean at tt comes close to the 3% limit | 1.12% / 0.36% | 1.94% / 1.13% |
| efficiency (at least 55%) | regulation, 1 mA / 1 mA | 66.17% | 67.62% | 64.75% |
| v13_ripple (at most 60 mV; fails at every corner) | regulation, 1 mA / 1 mA | 75.7 mV: missed | 54.9 mV, read over the 0.8 us window; over a longer window once the codes have held it fails | 88.1 mV: missed |
| v20_ripple (at most 80 mV) | regulation, 1 mA / 1 mA | 84.5 mV: missed | 55.1 mV | 107.3 mV: missed |
| v20_mean / v13_mean, zero load | regulation, 0 / 0 | 1.29% / 1.35% | 1.08% / 1.32% | 2.15% / 1.03% |
| v20_mean / v13_mean, V20 1 / V13 0 mA (1.7 us window, runs of 2026-12-24) | regulation, 1 / 0 mA | 2.00% / 1.16% | 1.52% / 2.89% | 0.72% / 1.25% |
| v20_mean / v13_mean, V20 0 / V13 1 mA | regulation, 0 / 1 mA | 1.28% / 0.69% | 1.06% / 1.15% | 2.12% / 1.27% |
| mean_unequal_v20_full / mean_unequal_v13_full (within 3%; ninth build, runs of 2026-12-24) | regulation, 1 / 0.3 and 0.3 / 1 mA | 1.29% (V13) / 2.10% (V13) (eighth build 3.56% / 3.32%: missed) | | 1.81% (V13) / 2.27% (V20) |
| light_load_mean (within 3%; runs of 2026-12-24) | lightload, 0.05 / 0.15 / 0.4 mA | 0.32% / void / void (a cell stops once in the window, no refresh on its far side) | | |
| unload (second review, case 1; runs of 2026-12-24) | unload, 1 to 0 mA | V13: 0 us, 62.7 mV up; V20: void, 3.1% high to the run's end | | |
| line_step (stretch, within 5%; runs of 2026-12-24) | linestep, 3.15 to 3.45 V | 2.49% | 1.37% | void: V13 6.5% low at 3.15 V before the step |
| function_mismatch (5 samples, tt) | regulation, 1 mA / 1 mA | worst cycle mean 1.27% to 2.40% over samples 1 to 5; efficiency 65.39% to 67.97% | | |
| loadstep_excursion (at most 200 mV) | loadstep, V20 0.1 to 1 mA | 45.5 mV | 46.4 mV | 54.9 mV |
| loop_stability / loadstep_recovery (within 2 us) | loadstep | 0.675 / 0 us | 0.413 / 0 us | 0.562 / 0 us |
| startup (within 4 us), no load | startup | 1.032 us | 1.620 us | 1.060 us |
| startup_cb_min (above -300 mV) / startup_well_margin (above -300 mV), no load | startup | -188.8 / -133.4 mV | -133.9 / -126.8 mV | -243.3 / -142.6 mV |
| startup_full (within 4 us); V(CB); well margin | startup, full = 1 | 1.276 us; -207.0; -134.9 mV | 1.898 us; -148.2; -130.2 mV | 1.272 us; -263.8; -144.4 mV |
| startup_reenable (within 4 us) | startup, reen = 1 | 0 us (both rails inside 3% throughout) | | |
| noload_input_current (at most 150 uA) | noload | no figure: the up cell's first refresh comes about 9 us after enable (pending) | | |

The runs of 2026-12-24 (the same circuit; patience 5, two to nine at once; doc/design-notes.md,
"Eighth build: inside the load plane, light loads, the unload and the line step") found two
faults of the design that no locked corner shows: inside the load plane at tt the down cell
geared down at the bottom codes keeping code x k and V13 dipped 3.3 to 3.6% (mended in the ninth
build, whose gear step keeps k x f_sw: 1.29% and 2.10%), and at VIN 3.15 V the down cell runs at
its top (four slices, code 31) even at tt, and at ff and 85 C holds V13 6.55% low with both
rails at 1 mA; it fails at ss, 85 C, 3.15 V as well: both rails' means more than 3% low,
efficiency under 55%, and no start-up (pending low_input_hot).

Every regulation window at 1 mA / 1 mA was read while the codes still walked down (up cell
21 to 6 at tt and fast_hot; pending regulation_window_settled). Analysis time of each run:
regulation 1200 to 1537 s, load step 1281 to 1516 s, start-up 1226 to 1881 s (the longest the
3.3 us re-enable), at 8.0 to 9.7 ms an iteration. The ripple rows are the next step of the work, with one 400 pF
capacitor a rail (pending output_capacitance).

Ninth build (the controller's gear step keeps k x f_sw, taking the DCO's f_sw as (code + 2.5) x
slope; the circuit is the eighth build's), runs outside CI of 2026-12-24 (`signoff sim` on
copies of the configuration with patience 5, nine at once, schematic; doc/design-notes.md,
"Ninth build"): 1 mA / 1 mA worst cycle mean 1.85% / 1.12% / 1.55% (tt / slow_cold / fast_hot,
V13; read while the codes still walked down; once the walk-down has ended, V13's worst cycle
mean at tt comes close to the 3% limit), efficiency 66.17 / 67.62 / 64.14%, ripple V20 83.9 /
55.1 / 111.0 mV (missed at tt and fast_hot) and V13 75.7 / 54.9 / 82.3 mV (V13 fails at every
corner: slow_cold's 54.9 mV was read over the 0.8 us window; over a longer window once the codes
have held it fails); the unequal loads and 1 / 0 mA at tt as in the table above; the load step
at tt 45.5 mV, V20 back in 0.675 us. The table's other figures are the eighth build's, not
rerun. A first copy with one 400 pF capacitor a rail read V13 ripple 147.3 mV at tt and was not
landed (pending output_capacitance).

Offset bench in CI's signoff run of the fifth build (2026-12-23, clean clone, 20 mismatch
samples a corner, schematic): trimmed 0.30 to 1.16 mV at tt, 0.23 to 1.04 mV at slow_cold,
0.53 to 1.51 mV at fast_hot (limit 2 mV), raw up to 12.7 / 11.1 / 14.3 mV; fast_hot samples 2
and 7 gave no value there, their V13 comparator tripping outside the trimmed ramp, which is now
+-16 mV at the tap: fast_hot samples 1 to 8 outside CI (`signoff sim`, schematic) trim to 0.17
to 1.60 mV but for sample 2's V13 comparator, 2.62 mV (raw 0.85 mV): its trim's step from code
31 to 32 is about two LSBs, which the search leaves as residue (pending offset_trimmed).
CI's last whole run (`bash .ci/run` on a clean clone of the ninth build, commit 59aeb09, empty
HOME, 8 cores, 2026-12-25) took 81 minutes (the spec check 4825 s) and ended SIGNOFF OPEN: 0
of 22 specification items passed, every failure on the pending list: each whole-converter row
timed out at its budget, offset_trimmed read 0.24 to 2.62 mV over 60 samples (fast_hot sample
2 over 2 mV), and the model's and controller's rows are not built.

![regulation at tt](doc/regulation_tt.png) ![start-up at tt](doc/startup_tt.png)

doc/regulation_tt.png: V20, V13, each cell's active slices and DCO code over time in the
eighth build's regulation run at tt, 1 mA / 1 mA, outside CI (the table's run; made by
benches/plot_regulation.py); the shaded span is the measurement window. doc/startup_tt.png:
V20, V13 and each rail's trip point (the rail voltage at which its tap would equal its
reference replica) over the table's no-load start-up at tt (benches/plot_startup.py).

Block figures, all from the schematic at the typical corner (tt: 3.3 V, 1.2 V, 27 C) unless a
corner is named, each from the block bench named (`signoff sim benches/cells/blocks.toml NAME
--corner tt`):

| Block | Figure | Value | Bench |
|---|---|---|---|
| down cell, open loop, k = 4, 30 MHz, 1.5 mA | efficiency, output resistance, ripple | 73.2%, 156.8 ohm, 15.3 mV | downcell_tb |
| down cell from rest, k = 4, S3 weak until 0.4 us | lowest V(CB) | -107 / -89 / -122 mV at tt / slow_cold / fast_hot | downstart_tb |
| up cell, open loop, k = 4, 30 MHz, 1 mA | efficiency, output resistance, ripple | 71.3%, 165 ohm, 22.2 mV | upcell_tb (gear 1e-3) |
| both cells | gate drive and harness at k = 4, 30 MHz | 779 uW (before the seventh build's third S3 driver; not rerun) | drive_tb (gear 1e-3) |
| sw_down / sw_up | S4 / S3 conductance, lowest V(CB) | 3.15 to 3.79 over three corners (down cell 3.52 / 3.72 / 3.35 at tt / slow_cold / fast_hot), -0.13 V or above | sw_tb |
| nonoverlap | dead time | 1.37 to 1.84 ns over three corners | nonoverlap_tb |
| ls_hv | delay rise / fall at slow_cold | 0.81 / 0.78 ns | ls_tb |
| dco | f_sw at code 31 / 16 / 4, thermometer legs | 55.25 / 31.11 / 10.72 MHz (slow_cold 37.54 / 22.41 / 8.03, fast_hot 74.76 / 42.17 / 14.83); every printed step positive at three corners | dco_tb (gear 1e-4) |
| div20 / div13 | tap time constant after a charge step | 0.416 / 0.417 us (slow_cold 0.660 / 0.662, fast_hot 0.248 / 0.249) | div_tb |
| comparator | trim range, LSB, decision time | 62.9 mV, 1.00 mV, 1.01 ns at tt (third build's cells at slow_cold / fast_hot: 41.7 / 86.8 mV, 0.66 / 1.44 mV) | comparator_tb |
| V13 level (lvl13) | rising / falling trip of V13, current from VDDL with V13 up | 1.160 / 1.143 V, 1.9 uA (slow_cold 1.163 / 1.143 V, 1.8 uA; fast_hot 1.145 / 1.131 V, 2.4 uA) | lvl_tb |
| connect element | kit buffer's output resistance rise / fall | 4.0 / 3.2 kohm (tt) | connect_tb |
| controller | self-checking Icarus bench (make unit) | 0 failures, 0 unknown outputs, calibration 24 CLK | tests/rtl/jescap_ctrl_tb.sv |
| controller in d_cosim | CALN, trims, gears, stop, restart with its wake | 0 mismatches | cosim_tb |

The corners, the loss table and the rows that signoff/pending lists are open;
doc/design_review.rst gives every review finding with its severity, fix and the run that
shows it, doc/design-notes.md each failure met and each run's cost.

## Two commands, on a fresh machine

The main job, the regulation bench at the typical corner with both rails at 1 mA, printing its
figures:

    make regulation

The tests (what `.ci/run` calls): builds everything from source, runs the unit tests, runs
`signoff run` whole on each configuration in signoff/, and prints signoff/pending (whole-
converter runs have a budget of 10 minutes for regulation and 14 for the others, which no such
run meets on CI's machine: see Results):

    make test

## Tools the project needs

`signoff`, the sign-off command installed on the machine, judges every row of the
specification; only its last line `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means that all
that failed stands in signoff/pending). Also ngspice 45 with XSPICE d_cosim and its Icarus link
(ivlng), Icarus Verilog, Python 3, GNU make, and the IHP SG13G2 kit under `$PDK_ROOT`.

## Layout of the project

- `cells/` leaf subcircuits, one block a file, each size with its reason
- `top/jescap.sp` the top level (ports VIN VDDL VSS VREF CLK EN V20 V13)
- `rtl/` the controller and its d_cosim wrapper; `tests/rtl/` its Icarus bench
- `benches/` the transient decks that signoff runs, their fixture, `measure.py` (the cycle
  means, ripple, efficiency, settling) and `plot_regulation.py` (doc/regulation_tt.png); `benches/cells/` the block benches (benches/cells/blocks.toml, run with `signoff sim`)
- `signoff/` the configuration, the locked limits, and `pending` (what is not met or not built);
  `benches/extra.toml` the project's rows that CI does not run
- `doc/` design notes (each failure with cause and fix), the review table design_review.rst
- `tests/` unit tests of the measurement code (`tests/cases/` holds the project's test inputs)
