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

Status: every leaf block, the top level, the controller and every transistor bench exist, and
the whole converter regulates both rails from enable at tt on the schematic; no whole
`signoff run` of signoff/jescap.toml has been recorded for this build, so every specification
row stands in signoff/pending with its best figure, and nothing is signed off (only the last
line SIGNOFF PASS would be). `make test` prints SIGNOFF OPEN while the rows are pending.

Whole converter, regulation bench (`signoff sim signoff/jescap.toml regulation --corner tt
--samples 0 --at i20=1e-3 --at i13=1e-3`), tt, schematic, both rails at 1 mA, from enable with
calibration; two runs, of the build before and after the comparator's P/Q capacitors
(docs/design-notes.md):

| Figure | Row | Run A (50 ps step cap) | Run B (0.1 ns step cap) |
|---|---|---|---|
| worst cycle mean off target, V13 / V20 | within 3% | 1.89% / 0.89% | 2.71% / 2.35% |
| efficiency | at least 55% | 64.2% | 66.7% |
| ripple V20 / V13 | at most 80 / 60 mV | 65 / 106 mV | 103 / 144 mV |
| run time, one core | bar 8 min | 16.9 min (1.43 us) | 14.3 min (1.63 us) |

The whole `signoff run` of signoff/jescap.toml in CI (2026-12-22, clean clone, schematic, with two
cout cells on V13, 50 ps step cap) gave, at 1 mA / 1 mA: slow_cold 3.80% / 2.14% (V13 / V20),
efficiency 64.1%, ripple 90 / 92 mV (V13 / V20); tt mismatch samples 3 and 2: 1.34% / 0.61% and
2.39% / 5.83%, efficiency 63.9% and 64.5%, V13 ripple 59.9 and 93.8 mV, V20 ripple 95 and 161 mV.
The tt run itself, fast_hot and three mismatch samples were voided by the measurement's 8-cycle
window check (the up cell made 6 to 7 cycles in the 0.6 us window), so function_typical is not
met; each regulation run took 980 to 1075 s of analysis. The offset row is met at all three
corners (60 samples, trimmed at most 1.49 mV). The load step at tt: V13 excursion 71.6 mV, recovery
0.40 us (V13) and 0.32 us (V20); at slow_cold and fast_hot it was voided (no whole cycle before
the step). The line step at tt was voided (V13 6.13% off before the step). Zero-load regulation
points, start-up, no-load and the line step at slow_cold and fast_hot did not finish inside their
20 minutes. signoff/pending lists each row.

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

The corners, the loss table and the rows that signoff/pending lists are open; docs/review.md
says what shows each review finding closed or open, docs/design-notes.md each failure met and
each run's cost.

## Two commands, on a fresh machine

The main job, the regulation bench at the typical corner with both rails at 1 mA, printing its
figures:

    make regulation

The tests (what `.ci/run` calls): builds everything from source, runs the unit tests, runs
`signoff run` whole on each configuration in signoff/, and prints signoff/pending (about an hour
and a half on 8 cores by estimate: whole-converter runs have a 20-minute budget each):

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
- `benches/` the transient decks that signoff runs, their fixture and `measure.py` (the cycle
  means, ripple, efficiency, settling); `benches/cells/` the block benches (benches/cells/blocks.toml, run with `signoff sim`)
- `signoff/` the configuration, the locked limits, and `pending` (what is not met or not built);
  `benches/review.toml` the second review's light-load and unload benches, run outside CI
- `docs/` design notes (each failure with cause and fix), the review table
- `tests/` unit tests of the measurement code (`tests/cases/` holds the project's test inputs)
