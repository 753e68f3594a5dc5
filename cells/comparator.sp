* comparator: StrongARM latch with 6-bit capacitive offset trim and SR output latch, VDDL.
* Evaluates while CLK is high, resets while it is low; the NAND SR latch holds OUT between
* decisions. OUT = 1 when V(INP) + trim > V(INN); INP is the divider tap (OUT high = rail high).
* Offset budget: raw sigma <= 5 mV; trim range >= +-25 mV, LSB <= 1.5 mV (architecture.md).
* Trim: offset-binary code TRIM5..TRIM0. Each bit is one lv nmos capacitor, gate on the INP
* side's integrating node X, source and drain on its TRIM line: a low line leaves the channel
* inverted while X falls (full gate capacitance), a high line keeps it off (overlap only).
* A higher code therefore unloads X, X falls sooner and OUT = 1 is favoured: trim(code) rises
* with the code. Node Y carries the code-32 state (a 32-unit capacitor held off, a 31-unit one
* held on), so the trim is zero between codes 31 and 32.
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

* trim capacitors on X: bit i is 2^i units, unit = lv nmos w 0.3 / l 0.13 (one device a bit,
* widths scale; l fixed so units ratio by width).
XC0 TRIM0 X TRIM0 VSS sg13_lv_nmos w=0.3u l=0.13u
XC1 TRIM1 X TRIM1 VSS sg13_lv_nmos w=0.6u l=0.13u
XC2 TRIM2 X TRIM2 VSS sg13_lv_nmos w=1.2u l=0.13u
XC3 TRIM3 X TRIM3 VSS sg13_lv_nmos w=2.4u l=0.13u
XC4 TRIM4 X TRIM4 VSS sg13_lv_nmos w=4.8u l=0.13u
XC5 TRIM5 X TRIM5 VSS sg13_lv_nmos w=9.6u l=0.13u
* fixed code-32 state on Y: 32 units off (lines on VDDL), 31 units on (lines on VSS).
XCY5 VDDL Y VDDL VSS sg13_lv_nmos w=9.6u l=0.13u
XCY4 VSS Y VSS VSS sg13_lv_nmos w=9.3u l=0.13u

* SR latch of two NANDs, set by P falling (INP wins), reset by Q falling; P and Q see one
* NAND input each, so the latch loads them alike.
XL1 OUT P OUTB VDDL VSS sg13g2_nand2_1
XL2 OUTB Q OUT VDDL VSS sg13g2_nand2_1
.ends comparator
