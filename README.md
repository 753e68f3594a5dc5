# JESCAP

JESCAP is analog power IP for IHP SG13G2: a fully integrated dual-output switched-capacitor
converter that makes a 2.0 V rail (V20) and a 1.3 V rail (V13), each regulated from no load to
1 mA, from one 3.3 V supply, with no inductor and no extra supply pin. It stacks two 2:1 cells
4-to-3: a down cell makes V13 from VIN and VSS, and an up cell between VIN and V13 makes V20, so
V13 also carries half of V20's load. Each cell has two phases a quarter period apart, each of
four unit slices; a current-starved ring DCO with a 5-bit binary-weighted bias code clocks each
cell, a StrongARM comparator with a 6-bit capacitive offset trim watches each rail through an
rhigh divider, and one SystemVerilog controller calibrates both comparators, sets the DCO codes
and the number of slices (gears), and stops a cell at light load. A high comparator reading also skips the next
power edges of its cell directly, so a packet is never sent into a rail that already reads high.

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

Status: every leaf block, the top level, the controller and every transistor bench exist. In
the whole `signoff run` of signoff/jescap.toml in CI (2026-12-22, clean clone, schematic; the
third build: binary-weighted DCO code, the code loop's push-down on full-high steps only, the
0.8 us regulation window) both rails regulate from enable, calibration included, at every
corner: 8 of 22 specification items passed, among them function_typical. The run ends SIGNOFF
OPEN: every other row stands in signoff/pending with its figure, and nothing is signed off (only
the last line SIGNOFF PASS would be).

Whole converter, from that run (each bench at the corners named; schematic):

| Row (limit) | Bench, load | tt | slow_cold | fast_hot | tt mismatch, 5 samples |
|---|---|---|---|---|---|
| function_typical / function_corners / function_mismatch (worst cycle mean within 3%) | regulation, 1 mA / 1 mA | 1.81% (V13), 0.55% (V20): met | 1.51% / 1.07%: met | 1.64% / 0.90%: met | 1.36 to 2.43%: met |
| efficiency (at least 55%) | regulation, 1 mA / 1 mA | 65.0%: met | 66.1%: met | 64.0%: met | 64.6 to 66.2% |
| v13_ripple (at most 60 mV) | regulation, 1 mA / 1 mA | 70.8 mV: missed | 56.3 mV: met | 75.7 mV: missed | 58.9 to 79.3 mV |
| v20_ripple (at most 80 mV) | regulation, 1 mA / 1 mA | 75.4 mV: met | 54.6 mV: met | 104.8 mV: missed | 75.8 to 95.1 mV |
| v20_mean / v13_mean at zero load | regulation, 0 / 0 | no figure (see below) | no figure | no figure | |
| loadstep_excursion (at most 200 mV) | loadstep, V20 0.1 to 1 mA | 50.8 mV: met | 34.8 mV: met | 52.2 mV: met | |
| loadstep_recovery / loop_stability (within 2 us) | loadstep | 0 / 0.35 us: met | 0 / 0.37 us: met | 0 / 0.39 us: met | |
| line_step (stretch, within 5%) | linestep, VIN 3.15 to 3.45 V | void: V13 4.2% off before the step | 1.48% | did not finish in 20 min | |
| offset_trimmed (at most 2 mV) | offset, 20 samples a corner | at most 1.29 mV: met | 0.82 mV: met | 1.49 mV: met | raw up to 15.3 mV |

The zero-load regulation points finished (1045 to 1157 s) but the measurement voided them by a
rounding error at the window's end, since fixed in benches/measure.py (tests/test_measure.py);
the same waveforms re-measured with the fixed script read 1.23% / 1.39% (V20 / V13) at tt and
1.04% / 1.36% at slow_cold, and at fast_hot the point is void (the up cell refreshes every
0.8 us or so: neither 8 cycles nor 2 us stopped in the window). The regulation points with one
rail at 0 mA and the other at 1 mA, start-up, no-load and the line step at fast_hot did not
finish inside their 20 minutes.

Run times in that run (analysis time from each run's `rusage all`, eight runs at once on 8
cores): regulation at 1 mA / 1 mA 959 to 1039 s (1.93 us simulated, about 23 points a ns),
zero-load regulation 1045 to 1157 s, load step 1065 to 1161 s, line step 1115 to 1184 s, the
offset bench 90 to 118 s of wall time a sample (from its run folders' file times; 60 samples); the spec checks took 5387 s and the whole of
`make test` about 92 minutes of wall time (the aim is 60; the bar of 8 minutes of one core for
a regulation run is missed: signoff/pending sim_cost).

![regulation at tt](doc/regulation_tt.png)

doc/regulation_tt.png: V20, V13, each cell's active slices and DCO code over time in that
run's regulation bench at tt, 1 mA / 1 mA (made by benches/plot_regulation.py, `make plots`);
the shaded span is the measurement window.

Block figures, all from the schematic at the typical corner (tt: 3.3 V, 1.2 V, 27 C) unless a
corner is named, each from the block bench named (`signoff sim benches/cells/blocks.toml NAME
--corner tt`):

| Block | Figure | Value | Bench |
|---|---|---|---|
| down cell, open loop, k = 4, 30 MHz, 1.5 mA | efficiency, output resistance, ripple | 73.9%, 156 ohm, 14.7 mV | downcell_tb (gear 1e-3) |
| up cell, open loop, k = 4, 30 MHz, 1 mA | efficiency, output resistance, ripple | 71.3%, 165 ohm, 22.2 mV | upcell_tb (gear 1e-3) |
| both cells | gate drive and harness at k = 4, 30 MHz | 779 uW | drive_tb (gear 1e-3) |
| sw_down / sw_up | S4 / S3 conductance, lowest V(CB) | 3.28 to 3.79 over three corners, -0.13 V or above | sw_tb |
| nonoverlap | dead time | 1.37 to 1.84 ns over three corners | nonoverlap_tb |
| ls_hv | delay rise / fall at slow_cold | 0.81 / 0.78 ns | ls_tb |
| dco | f_sw at code 31 / 16 / 15 / 4, binary legs | 55.1 / 31.0 / 29.3 / 10.7 MHz (slow_cold 37.4 at 31, fast_hot 74.6); every printed step positive at three corners | dco_tb (gear 1e-4) |
| comparator | trim range, LSB, decision time | 41.7 to 86.8 mV, 0.66 to 1.44 mV, 0.81 to 1.35 ns over three corners | comparator_tb |
| comparator | trimmed offset through the divider (20 samples) | 0.53 to 1.49 mV at fast_hot | `signoff sim signoff/jescap.toml offset --corner fast_hot --samples 20` |
| connect element | kit buffer's output resistance rise / fall | 4.0 / 3.2 kohm (tt) | connect_tb |
| controller | self-checking Icarus bench (make unit) | 0 failures, 0 unknown outputs, calibration 24 CLK | tests/rtl/jescap_ctrl_tb.sv |

The corners, the loss table and the rows that signoff/pending lists are open; doc/review.md
says what shows each review finding closed or open, doc/design-notes.md each failure met and
each run's cost.

## Two commands, on a fresh machine

The main job, the regulation bench at the typical corner with both rails at 1 mA, printing its
figures:

    make regulation

The tests (what `.ci/run` calls): builds everything from source, runs the unit tests, runs
`signoff run` whole on each configuration in signoff/, and prints signoff/pending (about an hour
and a half on 8 cores: 92 minutes in the CI run above; whole-converter runs have a 20-minute
budget each):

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
  `benches/review.toml` the second review's light-load and unload benches, run outside CI
- `doc/` design notes (each failure with cause and fix), the review table
- `tests/` unit tests of the measurement code (`tests/cases/` holds the project's test inputs)
