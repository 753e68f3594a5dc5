* comparator: StrongARM latch behind a sample-and-hold input, with 6-bit capacitive offset trim
* and an SR output latch, VDDL.
* Evaluates while CLK is high, resets while it is low; a NOR SR latch behind two inverters
* holds OUT between decisions. OUT = 1 when V(INP) + trim > V(INN); INP is the divider tap
* (OUT high = rail high). INP and INN are sampled onto hold capacitors while the latch is in
* reset, and the gates open before the tail turns on, so the latch's kickback lands on the hold
* capacitors alone and the charge the tap exchanges does not depend on the decision.
* Trim: offset-binary TRIM5..TRIM0, lv nmos capacitors on X (on the lines) and Y (on the
* inverted lines): a higher code unloads X and loads Y, so trim(code) rises with the code and is
* zero between codes 31 and 32.
* Offset budget: raw sigma <= 5 mV; trim range >= +-25 mV, LSB <= 1.5 mV. Measured at tt
* (benches/cells/comparator_tb.sp, schematic): range 62.9 mV, LSB 1.00 mV, trip at code 32
* -0.39 mV, decision 1.01 ns. Open: the range at slow_cold, 41.7 mV (pending
* comparator_trim_range).
.subckt comparator VDDL VSS CLK INP INN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUT

* clock: CLK -> CKN -> CKD -> CKDN -> CKI, four stages (~100 ps at tt) so that the input
* gates are open before the tail turns on; inv_4 drives the tail and the five reset gates.
XB1 CKN CLK VDDL VSS sg13g2_inv_1
XB2 CKD CKN VDDL VSS sg13g2_inv_1
XB3 CKDN CKD VDDL VSS sg13g2_inv_1
XB4 CKI CKDN VDDL VSS sg13g2_inv_4
* reset clock CKR: CKI two stages later, so the gates close only once the reset pmos have
* pulled P, Q, X, Y and T most of the way to VDDL
XB5 CKRN CKI VDDL VSS sg13g2_inv_1
XB6 CKR CKRN VDDL VSS sg13g2_inv_1
* sample enable S = CLK nor CKR (high while sampling), SB its inverse for the pmos
XS1 S CLK CKR VDDL VSS sg13g2_nor2_1
XS2 SB S VDDL VSS sg13g2_inv_1
* input transmission gates, l 0.13: nmos w 1, pmos w 2 (at 0.8 V the pmos, |Vgs| 0.8 V, does
* the conduction: 2.4 kohm at 0.8 V, tt; the nmos adds little, 1.5 Mohm, but balances the pmos's
* charge injection); one per side, drawn alike
XSN1 INP S GP VSS sg13_lv_nmos w=1u l=0.13u
XSP1 INP SB GP VDDL sg13_lv_pmos w=2u l=0.13u
XSN2 INN S GN VSS sg13_lv_nmos w=1u l=0.13u
XSP2 INN SB GN VDDL sg13_lv_pmos w=2u l=0.13u
* hold capacitors: 150 fF MIM (10 um square) a side, six times the pair's gate capacitance
* that shares the held difference as the tail falls (about 25 fF). With the 2.4 kohm gate the
* held value lags a 0.1 mV/ns input by 3.3 ns at 250 MHz (4.7 ns with 300 fF; inputs through
* 1 kohm and 150 fF, tt); 300 fF also moved the trip at code 32 from +1.8 to +3.4 mV in the
* rail-timed ramps of benches/cells/comparator_tb.sp (tt, schematic) and did not improve the
* offset bench.
XCHP GP VSS cap_cmim w=10e-6 l=10e-6
XCHN GN VSS cap_cmim w=10e-6 l=10e-6

* M0 tail: w 4 / l 0.13, sets the integration current (~150 uA peak at tt) and hence speed.
XM0 T CKI VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
* M1/M2 input pair: w 10 / l 0.3 each (WL 3 um2): sigma(dVt) = 3.9 mV/sqrt(WL) = 2.25 mV per
*       device from the kit's mismatch coefficient, 3.2 mV for the pair; drawn one by one.
*       Input common mode 0.8 V leaves ~0.5 V Vgs at the start of integration.
XM1 X GP T VSS sg13_lv_nmos w=10u l=0.3u ng=2
XM2 Y GN T VSS sg13_lv_nmos w=10u l=0.3u ng=2
* M3/M4 cross-coupled nmos: w 2 / l 0.2; their offset is divided by the pair's gain.
XM3 P Q X VSS sg13_lv_nmos w=2u l=0.2u
XM4 Q P Y VSS sg13_lv_nmos w=2u l=0.2u
* M5/M6 cross-coupled pmos: w 2 / l 0.2, they regenerate once P/Q fall below VDDL - |Vtp|.
XM5 P Q VDDL VDDL sg13_lv_pmos w=2u l=0.2u
XM6 Q P VDDL VDDL sg13_lv_pmos w=2u l=0.2u
* CPP/CPQ: 20 fF MIM (3.65 um square, bottom plate on VSS) on P and Q. They slow the latch's
* regeneration so that the whole converter's integration (gear reltol 1e-3, xtrtol 7, rshunt
* 1e10, 150 ps step cap) follows it: without them the latch regenerates with a 35 to 40 ps time
* constant; the last accepted steps were 50 to 54 ps while P - Q grew 16 -> 66 -> 310 mV, and
* the next, longer attempt diverged to a NaN ("timestep too small" at 288.6 ns, about 70
* decisions into a 0.05 mV-a-decision ramp at code 32, tt; a copy of comparator_tb's source
* chain; with a 50 ps cap it ran, at 101 points a decision). With 20 fF that ramp ran at tt,
* slow_cold and fast_hot and every decision matched reltol 1e-4 (trip within 0.05 mV, output
* rising once); comparator_tb at fast_hot under those options gave the same trips as at 1e-4
* at all four codes (within 0.01 mV) at 70 points a decision in place of 148. 10 fF also ran
* (fast_hot, the ramp; not tried further); 37.5 fF decided alike but slower. Cost: the trim
* range at slow_cold fell from 51.5 to 41.7 mV (44.2 mV with 10 fF) and I(VDDL) rose by about
* 12 uA at 250 MHz (comparator_tb).
XCPP P VSS cap_cmim w=3.65e-6 l=3.65e-6
XCPQ Q VSS cap_cmim w=3.65e-6 l=3.65e-6
* reset pmos: P, Q, X, Y to VDDL while CKI is low (w 1 / l 0.13: ~0.3 ns).
XR1 P CKI VDDL VDDL sg13_lv_pmos w=1u l=0.13u
XR2 Q CKI VDDL VDDL sg13_lv_pmos w=1u l=0.13u
XR3 X CKI VDDL VDDL sg13_lv_pmos w=1u l=0.13u
XR4 Y CKI VDDL VDDL sg13_lv_pmos w=1u l=0.13u
* tail reset: T to VDDL too (w 1 / l 0.13), so every decision starts from the same state,
* however long the latch has rested; a floating T crept up through the pair and set the
* gates' charge by the time since the last decision.
XR5 T CKI VDDL VDDL sg13_lv_pmos w=1u l=0.13u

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
* The inverters are skewed (nmos w 4 / l 0.13, pmos w 0.5 / l 0.5: threshold 0.42 V at tt,
* 0.46 V at ss, 0.38 V at ff, DC sweep at 27 C) so that only the side that falls to VSS turns
* its inverter over. Near the trip P and Q both sag to 0.53 to 0.54 V before they part (the
* 0.05 mV ramp at tt, with and without 37.5 fF on P and Q); kit inverters (threshold about
* 0.6 V) then raised PB and QB together and the NOR latch dropped OUT for a moment between two
* high decisions (to 0 V with 37.5 fF on P and Q, to 1.08 V without). With the skewed pair OUT
* stayed at VDDL (within 1 mV) over the high decisions of comparator_tb's code-32 ramp at
* slow_cold and fast_hot. A pmos of w 0.15 / l 1 pulled up too slowly (1.55 ns to decide, tt).
XNP PB P VSS VSS sg13_lv_nmos w=4u l=0.13u
XPP PB P VDDL VDDL sg13_lv_pmos w=0.5u l=0.5u
XNQ QB Q VSS VSS sg13_lv_nmos w=4u l=0.13u
XPQ QB Q VDDL VDDL sg13_lv_pmos w=0.5u l=0.5u
* SR latch of two NORs: PB high (P fell, INP won) sets OUT, QB high resets it; both low
* while the StrongARM resets, so OUT holds between decisions.
XL1 OUTB PB OUT VDDL VSS sg13g2_nor2_1
XL2 OUT QB OUTB VDDL VSS sg13g2_nor2_1
.ends comparator
