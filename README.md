# JESCAP

JESCAP is analog power IP for IHP SG13G2: a fully integrated dual-output switched-capacitor
converter that makes a 2.0 V rail (V20) and a 1.3 V rail (V13), each regulated from no load to
1 mA, from one 3.3 V supply, with no inductor and no extra supply pin. It stacks two 2:1 cells
4-to-3: a down cell makes V13 from VIN and VSS, and an up cell between VIN and V13 makes V20, so
V13 also carries half of V20's load. Each cell has two phases a quarter period apart, each of
four unit slices; a thermometer-coded current-starved ring DCO clocks each cell, a StrongARM
comparator with a 6-bit capacitive offset trim watches each rail through an rhigh divider, and
one SystemVerilog controller calibrates both comparators, sets the DCO codes and the number of
slices (gears), and stops a cell at light load. A high comparator reading also skips the next
power edge of its cell directly, so a packet is never sent into a rail that already reads high.

```
                 VIN 3.3 V
                    |
  +-----------------+--------------------------------+
  | UP CELL   2 phases x 4 slices (sw_up + cfly_up)  |--> V20 --+-- cout 400 pF, load
  |           between VIN and V13                    |          +-- div20 ---------------+
  | DOWN CELL 2 phases x 4 slices (sw_down+cfly_down)|--> V13 --+-- cout 400 pF, load    |
  |           between VIN and VSS                    |          +-- div13 -----------+   |
  +------^---------------^---------------------------+                             |   |
   PA/PB | 0..VIN   SLICE| enables (ls_hv)                                         |   |
  nonoverlap x2 <- ls_hv(CK), ls_hv(EN.RUN) <- dco (quadrature, skip, mid tap) x2  |   |
                      ^ CODE, RUN, SLICE per cell    ^ SKIP    VREF -> replica RC  |   |
  CLK, EN --> jescap_ctrl.sv <-- CMP20, CMP13 <-- comparator x2 (TRIM) <-- cal_mux x2
                 '--> CAL, TRIM20, TRIM13, CKSEL ------^   (clock: DCO tap, or CLK)
```

## Results

Status: every leaf block, the top level, the controller and every transistor bench exist; no
whole-converter figure has been measured yet. A full-circuit run (about 1900 kit MOS devices, the
controller in d_cosim) needs 7.5 minutes of one core for the 0.66 us of calibration alone and did
not finish a 2.0 us regulation run in 30 minutes (tt, gear integration with reltol 1e-4); under
the default integration it stops with "timestep too small" at the first power edges. Every row
of the specification therefore stands in signoff/pending, with its reason. `make test` on a
clean clone with an empty HOME (8 cores) took 37 minutes, 36 of them in `signoff run`, whose
whole-converter runs each stop at their 12-minute budget; it printed SIGNOFF OPEN, not SIGNOFF
PASS: nothing is signed off.

One regulation run (tt, both rails at 1 mA, schematic) was run outside CI with a 110-minute
budget: it took 63 minutes of one core for 1.6 us. The loop caught the 1 mA loads about 0.7 us
after they stepped in; over the settled 1.42 to 1.6 us (4 to 6 cycles) the cycle means were 0.13%
(V20) and 1.27% (V13) off target, the ripple 35 mV (V20) and 73 mV (V13, over its 60 mV row) and
the efficiency 53.7% (under its 55% row); figures from benches/measure.py on that run's waveforms,
docs/design-notes.md.

Block figures, all from the schematic at the typical corner (tt: 3.3 V, 1.2 V, 27 C), each from
the block bench named (`signoff sim benches/cells/blocks.toml NAME --corner tt`):

| Block | Figure | Value | Bench |
|---|---|---|---|
| sw_down / sw_up | on-resistance S1 / S2 / S3 / S4 | 301 / 278 / 278 / 85 ohm (down), 301 / 283 / 283 / 85 ohm (up) | sw_tb |
| sw_down | lowest V(CB) in steady switching | -0.21 V | sw_tb |
| nonoverlap | dead time at PA/PB (4 slices of load) | 1.43 to 1.86 ns (1.39 to 1.93 ns over tt, slow_cold, fast_hot) | nonoverlap_tb |
| ls_hv | delay rise / fall | 0.83 / 0.95 ns (1.11 / 1.00 ns at slow_cold) | ls_tb |
| both cells | gate drive and harness at k = 4, 30 MHz | 551 uW (down) + 755 uW (up) | drive_tb |
| cfly_up / cfly_down | capacitance | 5.92 to 6.27 pF (CT-CB 0.7 to 2.0 V) / 6.01 pF | cfly_tb |
| cout | capacitance at 30 MHz, 1.3 V / 2.0 V | 451 / 462 pF | cfly_tb |
| dco | f_sw at code 31 / 24 / 16 / 8 / 4 | 90.8 / 72.9 / 49.7 / 25.8 / 14.7 MHz; 69.8 uA at code 31 | dco_tb (stops at 2.8 us, see docs/design-notes.md) |
| comparator | trim range, LSB, systematic offset | +40.1 to -37.5 mV, 1.23 mV, about 0.5 mV | comparator_tb |
| comparator | decision with +-2 mV at 250 MHz | 0.47 / 0.42 ns | comparator_tb |
| div20 / div13 | divider current | 1.14 / 0.29 uA | div_tb |
| controller | self-checking Icarus bench (make unit) | 7627 steps, 0 failures, 0 unknown outputs after reset, calibration 30 CLK | tests/rtl/jescap_ctrl_tb.sv |

The whole-converter rows (regulation, startup, loadstep, noload, linestep, offset) and their
status are in signoff/pending; docs/review.md says what shows each review finding closed or open.

## Two commands, on a fresh machine

The main job, the regulation bench at the typical corner with both rails at 1 mA, printing its
figures:

    make regulation

The tests (what `.ci/run` calls): builds everything from source, runs the unit tests, runs
`signoff run` whole on each configuration in signoff/, and prints signoff/pending:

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
- `signoff/` the configuration, the locked limits, and `pending` (what is not met or not built)
- `docs/` design notes (each failure with cause and fix), the review table
- `tests/` unit tests of the measurement code (`tests/cases/` holds the project's test inputs)
