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

RESULTS_TABLE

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
  means, ripple, efficiency, settling); `benches/cells/` the block benches (`tools/unitsim`)
- `signoff/` the configuration, the locked limits, and `pending` (what is not met or not built)
- `docs/` design notes (each failure with cause and fix), the review table
- `tests/` unit tests of the measurement code (`tests/cases/` holds the project's test inputs)
