* comparator: StrongARM latch with 6-bit capacitive offset trim and SR output latch, VDDL.
* Evaluates while CLK is high, resets while it is low; a NOR SR latch behind two inverters
* holds OUT between decisions. OUT = 1 when V(INP) + trim > V(INN); INP is the divider tap (OUT high = rail high).
* Offset budget: raw sigma <= 5 mV; trim range >= +-25 mV, LSB <= 1.5 mV (architecture.md).
* Trim: offset-binary code TRIM5..TRIM0. Each bit is an lv nmos capacitor, gate on the INP
* side's integrating node X, source and drain on its (buffered) TRIM line: a low line leaves
* the channel inverted while X falls (full gate capacitance), a high line keeps it off
* (overlap only); a twin on node Y sits on the inverted line.
* A higher code therefore unloads X and loads Y (whose units sit on the inverted lines), X
* falls sooner and OUT = 1 is favoured: trim(code) rises with the code. At code 31 X carries
* 32 units on and Y 31, at code 32 the reverse, so the trim is zero between codes 31 and 32.
.subckt comparator VDDL VSS CLK INP INN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUT

* clock buffer: CLK -> CKN -> CKI; inv_4 drives the tail and the four reset gates (~15 fF).
XB1 CKN CLK VDDL VSS sg13g2_inv_1
XB2 CKI CKN VDDL VSS sg13g2_inv_4

* M0 tail: w 4 / l 0.13, sets the integration current (~150 uA peak at tt) and hence speed.
XM0 T CKI VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
* M1/M2 input pair: w 10 / l 0.3 each (WL 3 um2): sigma(dVt) = 3.9 mV/sqrt(WL) = 2.25 mV per
*       device from the kit's mismatch coefficient, 3.2 mV for the pair; drawn one by one.
*       Input common mode 0.8 V leaves ~0.5 V Vgs at the start of integration.
XM1 X INP T VSS sg13_lv_nmos w=10u l=0.3u ng=2
XM2 Y INN T VSS sg13_lv_nmos w=10u l=0.3u ng=2
* M3/M4 cross-coupled nmos: w 2 / l 0.2; their offset is divided by the pair's gain.
XM3 P Q X VSS sg13_lv_nmos w=2u l=0.2u
XM4 Q P Y VSS sg13_lv_nmos w=2u l=0.2u
* M5/M6 cross-coupled pmos: w 2 / l 0.2, they regenerate once P/Q fall below VDDL - |Vtp|.
XM5 P Q VDDL VDDL sg13_lv_pmos w=2u l=0.2u
XM6 Q P VDDL VDDL sg13_lv_pmos w=2u l=0.2u
* reset pmos: P, Q, X, Y to VDDL while CLK is low (w 1 / l 0.13: ~1 ns reset at 200 MHz).
XR1 P CKI VDDL VDDL sg13_lv_pmos w=1u l=0.13u
XR2 Q CKI VDDL VDDL sg13_lv_pmos w=1u l=0.13u
XR3 X CKI VDDL VDDL sg13_lv_pmos w=1u l=0.13u
XR4 Y CKI VDDL VDDL sg13_lv_pmos w=1u l=0.13u

* Trim, differential: bit i is 2^i units on X (source and drain on TRIMi, buffered) and 2^i
* units on Y (on TRIMi inverted). Unit = lv nmos w 0.15 / l 0.13 (w 0.2 gave 86 mV of range,
* LSB 1.37 mV, too near 1.5 for the corners; stiff inputs, tt, schematic); bit i is one
* device of 2^i fingers
* of the unit width, so every bit has the unit's edges and the code-31/32 step matches the
* others. Trim units on one side only (Y fixed at the code-32 state) topped out near 50 mV
* of range even at w 0.45 (trip at code 0 minus code 63; benches/cells/comparator_tb.sp,
* tt, schematic), since the range nears (I/gm) x dC/C and dC/C then stays below 1/2;
* both sides double dC for the same load.
* trim lines: TBi = not TRIMi drives the Y units, TAi = not TBi the X units, so both sides
* meet the same driver: the units' channel charge bounces a line as X and Y fall (-140 mV
* on a minimum inverter under 32 units, while an undriven side sat on its source: a +7 mV
* shift; stiff inputs, tt, schematic). Drive grows with the bit (inv_1 up to bit 2, then
* inv_2, inv_4, inv_8), about 4 units an inv_1 of drive, so the bounce is alike on all bits.
XT0 TB0 TRIM0 VDDL VSS sg13g2_inv_1
XU0 TA0 TB0 VDDL VSS sg13g2_inv_1
XT1 TB1 TRIM1 VDDL VSS sg13g2_inv_1
XU1 TA1 TB1 VDDL VSS sg13g2_inv_1
XT2 TB2 TRIM2 VDDL VSS sg13g2_inv_1
XU2 TA2 TB2 VDDL VSS sg13g2_inv_1
XT3 TB3 TRIM3 VDDL VSS sg13g2_inv_2
XU3 TA3 TB3 VDDL VSS sg13g2_inv_2
XT4 TB4 TRIM4 VDDL VSS sg13g2_inv_4
XU4 TA4 TB4 VDDL VSS sg13g2_inv_4
XT5 TB5 TRIM5 VDDL VSS sg13g2_inv_8
XU5 TA5 TB5 VDDL VSS sg13g2_inv_8
XC0 TA0 X TA0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XC1 TA1 X TA1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=2
XC2 TA2 X TA2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=4
XC3 TA3 X TA3 VSS sg13_lv_nmos w=1.2u l=0.13u ng=8
XC4 TA4 X TA4 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
XC5 TA5 X TA5 VSS sg13_lv_nmos w=4.8u l=0.13u ng=32
XD0 TB0 Y TB0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XD1 TB1 Y TB1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=2
XD2 TB2 Y TB2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=4
XD3 TB3 Y TB3 VSS sg13_lv_nmos w=1.2u l=0.13u ng=8
XD4 TB4 Y TB4 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
XD5 TB5 Y TB5 VSS sg13_lv_nmos w=4.8u l=0.13u ng=32

* P and Q each drive one inverter, whose input load does not depend on the latch state.
* A NAND SR latch straight on P and Q loaded the side of the last decision more (its NAND
* was the active one), a hysteresis of +-3.3 mV (trip 3.0 mV rising, -3.5 mV falling,
* a ramp on stiff inputs at code 32, tt, schematic).
XIP PB P VDDL VSS sg13g2_inv_1
XIQ QB Q VDDL VSS sg13g2_inv_1
* SR latch of two NORs: PB high (P fell, INP won) sets OUT, QB high resets it; both low
* while the StrongARM resets, so OUT holds between decisions.
XL1 OUTB PB OUT VDDL VSS sg13g2_nor2_1
XL2 OUT QB OUTB VDDL VSS sg13g2_nor2_1
.ends comparator
