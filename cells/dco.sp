* dco: binary-coded, resistor-biased, current-starved ring oscillator, VDDL domain.
* The ring runs at 2 f_sw (five stages). Two latches, each opened in a window taken from two
* adjacent ring phases, form a divide-by-two Johnson counter: CKA, CKB are 50% clocks at f_sw,
* CKB a quarter period after CKA. Each step of CKA or CKB is a power edge. SKIP high closes
* the slave's window: CKA holds, and CKB, which copies CKA, holds too (the edges are skipped).
* CKM = R2 AND RUN rises once a ring period, twice a switching cycle, midway between power
* edges (after CKB's step, before CKA's), and keeps rising while SKIP holds the counter.
* Timing: with the ring's stage delay d (a tenth of a ring period), CKB steps as the master
* window opens (R0 rising), CKM rises 2 d later (R2 rising), and CKA steps 5 d after CKB as
* the slave window opens (R0 falling): SKIP must settle within about 3 d of CKM's rise (0.15
* of a switching period: 1.7 ns at code 31 tt, 1.2 ns at fast_hot) to block the next CKA
* step; a later SKIP blocks the one after. dco_tb raises SKIP asynchronously (not checked:
* SKIP changing inside a slave window).
* RUN low: the ring halts in a forced state (R0, R2, R4 high; R1, R3 low), the bias legs turn
* off, CKA = CKB = CKM = 0.
*
* There is no edge-triggered flop: the first build's flops took their two clock lines from an
* inverter chain, and while both were low the D -> Q loop raced through, so at loose tolerance
* the counter dropped ring edges. Here master and slave windows are a half ring period apart.
*
* Bias: the diode MPB sinks I = (VDDL - Vsg) x n/R_unit through each selected rhigh leg (T_i
* high closes the foot switch of leg i, of n = 2^i units; T0..T4 are the code in binary, T0 the
* LSB). Two always-on unit legs on RUN keep the low codes defined, so f_sw ~ (code + 2) x
* slope. MPB's gate BP starves the ring's pmos directly; MPC/MNB mirror it to BN for the
* ring's nmos.
* Corner spread: rhigh is +25% at wcs and -2300 ppm/K, and Vsg rises at ss/cold while VDDL
* falls, so the leg current at slow_cold is about two thirds of tt. The top code is set by
* the power stage: with 12 pF slices its cells gain no current above about 30 MHz (downcell_tb,
* tt, k = 4: 155 ohm at 30 and 40 MHz), and a DCO that reached 90 MHz let the loop push the
* down cell to where its dead times and switch edges ate half of each phase (V13 settled 3%
* low at 90 MHz, regulation bench, tt); code 31 is now 55 MHz at tt, 37 at slow_cold.
*
* Measured (benches/cells/dco_tb.sp: the chip's VDDL package and 100 pF decoupling, 15 fF
* loads; see the figures in the bench's header):
*   f_sw at codes 31 / 24 / 16 / 15 / 8 / 4, gear reltol 1e-4 xtrtol 7 rshunt 1e10, schematic,
*   starve w 0.9, binary legs: tt 55.06 / 44.10 / 31.01 / 29.34 / 17.56 / 10.70 MHz;
*   slow_cold 37.44 / 30.69 / 22.29 / 21.18 / 13.01 / 7.98; fast_hot 74.62 / 59.69 / 42.14 /
*   39.92 / 24.11 / 14.82. The major carry 15 -> 16 is +1.67 MHz at tt, +1.11 at slow_cold,
*   +2.23 at fast_hot; every printed step is positive at each corner. The 31 unit legs gave the
*   same f_sw within 0.8% at each printed code and corner (tt 55.06 / 44.16 / 31.03 / 17.57 /
*   10.72).
*   With starve w 1.3 and unit legs (tt 89.9 / 71.6 / 49.5 / 27.4 / 16.4 MHz at codes 31 / 24 /
*   16 / 8 / 4, slow_cold 58.7, fast_hot 121.4 at code 31) gear 1e-3 and trap 1e-3 were within
*   0.5% of gear 1e-4 at every code and corner.
*   CKA duty 50.04-50.09%, CKB lag 0.255-0.259 of a period, CKM rise at 0.48-0.50 of the way
*   from CKB's rise to CKA's fall, twice a cycle; SKIP high: CKA, CKB move < 3 mV, CKM runs on.
*   Supply at code 31: 31.1 uA tt, 18.0 slow_cold, 54.6 fast_hot.
*   Devices: 80 lv MOS, 2 kit inv_1, 7 rhigh (31 unit legs: 106 lv MOS, 33 rhigh).
.subckt dco VDDL VSS RUN T0 T1 T2 T3 T4 SKIP CKA CKB CKM

* ---- bias ------------------------------------------------------------------------------
* MPB: wide, long diode (w 8 / l 1): weak inversion keeps Vsg near |Vt| (~0.55 V at tt),
*      leaving the most headroom across the legs; long l for mirror accuracy.
XMPB BP BP VDDL VDDL sg13_lv_pmos w=8u l=1u ng=4
* code legs, binary-weighted: leg i is n = 2^i units, T0 the LSB. A unit is rhigh w 0.5 u,
*   l 400 u (~1.2 Mohm, ~0.5 uA at tt); leg n is one rhigh of l 400 u carrying n units'
*   conductance (`m` is not used: it does not scale every kit subcircuit), bn to VSS. Five
*   legs in place of 31 unit legs: each leg is one rhigh and one MOS in every Newton iteration
*   of the whole converter, and the two DCOs' 62 legs were a large part of its matrix load.
*   Widths: the kit's rhigh conducts as w - 0.08 u (0.04 u taken off in its subcircuit and
*   0.04 u more by the model's xw), so a unit conducts as 0.42 u and leg n is drawn at
*   w = 0.42 n + 0.08 u (ratios 2.000 / 4.000 / 8.000 / 16.00 to a unit, tt operating point).
*   w = 0.5 n u made the legs 1.09 to 1.18 units each (code 31 36 units, 62.5 MHz at tt).
*   Monotonicity, the major carry 15 -> 16 above all, is measured in dco_tb at each corner.
*   A plate (about 20 fF a unit) charges BP through R_unit/(code + 2) after a code step:
*   about 84 ns at code 8 and 140 ns at code 4, so f_sw settles within 250 ns at the low
*   codes. Longer legs settle slower (l 800 u still drifted 300 ns after a step, first build).
* Foot switches: lv nmos of w n x 0.3 u, l 0.13 u: the minimum switch scaled with its leg, so
*   its on resistance (a few kohm / n) stays a small part of the leg's (1.2 Mohm / n).
* leg 0, T0: 1 unit (the LSB): rhigh w 0.5 u; switch w 0.3 u (minimum)
XR0 BP L0 VSS rhigh w=0.5e-6 l=400e-6
XS0 L0 T0 FT VSS sg13_lv_nmos w=0.3u l=0.13u
* leg 1, T1: 2 units: rhigh w 2 x 0.42 + 0.08 = 0.92 u; switch w 2 x 0.3 u
XR1 BP L1 VSS rhigh w=0.92e-6 l=400e-6
XS1 L1 T1 FT VSS sg13_lv_nmos w=0.6u l=0.13u
* leg 2, T2: 4 units: rhigh w 4 x 0.42 + 0.08 = 1.76 u; switch w 4 x 0.3 u
XR2 BP L2 VSS rhigh w=1.76e-6 l=400e-6
XS2 L2 T2 FT VSS sg13_lv_nmos w=1.2u l=0.13u
* leg 3, T3: 8 units: rhigh w 8 x 0.42 + 0.08 = 3.44 u; switch w 8 x 0.3 u
XR3 BP L3 VSS rhigh w=3.44e-6 l=400e-6
XS3 L3 T3 FT VSS sg13_lv_nmos w=2.4u l=0.13u
* leg 4, T4: 16 units (the MSB): rhigh w 16 x 0.42 + 0.08 = 6.8 u; switch w 16 x 0.3 u
XR4 BP L4 VSS rhigh w=6.8e-6 l=400e-6
XS4 L4 T4 FT VSS sg13_lv_nmos w=4.8u l=0.13u
* XSR: common foot of the code legs, open while RUN is low, so a halted DCO draws no bias
*      whatever its code (w 2: ~1 kohm, 20 uA at most).
XSR  FT RUN VSS VSS sg13_lv_nmos w=2u l=0.13u
* always-on floor of two unit legs, switched by RUN: the ring never runs starved below two
* units' current. f_sw ~ (code + 2) x slope; light load is set by the edge skip, not by f_sw.
XRA1 BP LA VSS rhigh w=0.5e-6 l=400e-6
XRA2 BP LA VSS rhigh w=0.5e-6 l=400e-6
XSA  LA RUN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* MPC/MNB: BP -> BN. MPC (w 0.5 / l 1) copies 1/16 of the leg current into the nmos diode
*          MNB (w 0.5 / l 1); the starve nmos (w 0.9 / l 1) then carries 0.9/0.5 x 1/16 of
*          the leg current, as the starve pmos (w 0.9 / l 1 against MPB's 8) does: pull-down
*          equals pull-up, so the ring nodes' duty stays near 50% at every code.
XMPC BN BP VDDL VDDL sg13_lv_pmos w=0.5u l=1u
XMNB BN BN VSS VSS sg13_lv_nmos w=0.5u l=1u

* ---- ring: one starved NAND (RUN) and four starved inverters, 2 f_sw -------------------
* starve pmos w 0.9 / l 1, starve nmos w 0.9 / l 1: 0.11 of the leg current each; the width
* sets code 31 near 55 MHz at tt (w 1.2: 80 MHz, 1.3: 90, 1.5: 112; dco_tb, tt, trap 1e-3),
* 37 MHz at slow_cold, 75 at fast_hot (dco_tb, gear 1e-4).
* switching devices minimum size: the ring's node capacitance sets the current per MHz.
* stage 0: NAND(R4, RUN) -> R0; XP0R pulls R0 to VDDL while RUN is low.
XP0S P0 BP VDDL VDDL sg13_lv_pmos w=0.9u l=1u
XP0  R0 R4 P0 VDDL sg13_lv_pmos w=0.5u l=0.13u
XP0R R0 RUN VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u
XN0  R0 R4 N0A VSS sg13_lv_nmos w=0.3u l=0.13u
XN0R N0A RUN N0 VSS sg13_lv_nmos w=0.3u l=0.13u
XN0S N0 BN VSS VSS sg13_lv_nmos w=0.9u l=1u
* stages 1..4: starved inverters
XP1S P1 BP VDDL VDDL sg13_lv_pmos w=0.9u l=1u
XP1  R1 R0 P1 VDDL sg13_lv_pmos w=0.5u l=0.13u
XN1  R1 R0 N1 VSS sg13_lv_nmos w=0.3u l=0.13u
XN1S N1 BN VSS VSS sg13_lv_nmos w=0.9u l=1u
XP2S P2 BP VDDL VDDL sg13_lv_pmos w=0.9u l=1u
XP2  R2 R1 P2 VDDL sg13_lv_pmos w=0.5u l=0.13u
XN2  R2 R1 N2 VSS sg13_lv_nmos w=0.3u l=0.13u
XN2S N2 BN VSS VSS sg13_lv_nmos w=0.9u l=1u
XP3S P3 BP VDDL VDDL sg13_lv_pmos w=0.9u l=1u
XP3  R3 R2 P3 VDDL sg13_lv_pmos w=0.5u l=0.13u
XN3  R3 R2 N3 VSS sg13_lv_nmos w=0.3u l=0.13u
XN3S N3 BN VSS VSS sg13_lv_nmos w=0.9u l=1u
XP4S P4 BP VDDL VDDL sg13_lv_pmos w=0.9u l=1u
XP4  R4 R3 P4 VDDL sg13_lv_pmos w=0.5u l=0.13u
XN4  R4 R3 N4 VSS sg13_lv_nmos w=0.3u l=0.13u
XN4S N4 BN VSS VSS sg13_lv_nmos w=0.9u l=1u
* halt state forced (floating ring nodes drifted to mid-rail and drew 1.2 uA through the
* squarers, candidate v1): R1, R3 pulled low by RST, R2, R4 high by RUN (minimum devices).
XH1 R1 RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XH2 R2 RUN VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u
XH3 R3 RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XH4 R4 RUN VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u

* ---- squaring: minimum inverters on R0, R1, R2 (their input is one more ring load) ------
XRAP RA R0 VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u
XRAN RA R0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XR1P R1N R1 VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u
XR1N R1N R1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XR2P R2N R2 VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u
XR2N R2N R2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* CKM = NOR(R2N, RST) = R2 AND RUN: 1.2 / 0.5 drive 15 fF (cal_mux and comparator clock
* buffer) with edges near those of a kit inv_1.
XM1 M1 R2N VDDL VDDL sg13_lv_pmos w=1.2u l=0.13u
XM2 CKM RST M1 VDDL sg13_lv_pmos w=1.2u l=0.13u
XM3 CKM R2N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XM4 CKM RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIR RST RUN VDDL VSS sg13g2_inv_1
XIS SKIPB SKIP VDDL VSS sg13g2_inv_1

* ---- windows ---------------------------------------------------------------------------
* slave window G = R0 low AND R1 low AND SKIP low (GN = NAND3(RA, R1N, SKIPB)): one stage
* delay after R0 falls. Series nmos w 0.5 keep GN's fall near a single device's.
XG1 GN RA VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u
XG2 GN R1N VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u
XG3 GN SKIPB VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u
XG4 GN RA G4 VSS sg13_lv_nmos w=0.5u l=0.13u
XG5 G4 R1N G5 VSS sg13_lv_nmos w=0.5u l=0.13u
XG6 G5 SKIPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XG7 G GN VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u
XG8 G GN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* master window ME = R0 high AND R1 high (NOR2(RA, R1N)): one stage delay after R0 rises,
* half a ring period from the slave's window, so the two never open together.
XE1 E1 RA VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u
XE2 ME R1N E1 VDDL sg13_lv_pmos w=0.6u l=0.13u
XE3 ME RA VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XE4 ME R1N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XE5 MEB ME VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u
XE6 MEB ME VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* ---- counter: two latches, minimum pass gates ------------------------------------------
* slave (window G): S <- CKB; CKA = NOR(S, RST); SF = not CKA; S <- SF outside the window.
* So CKA = not CKB after each slave window. NOR 1.2 / 0.5: 15 fF of level shifter and wire.
XA1 S G CKB VSS sg13_lv_nmos w=0.3u l=0.13u
XA2 S GN CKB VDDL sg13_lv_pmos w=0.3u l=0.13u
XA3 S GN SF VSS sg13_lv_nmos w=0.3u l=0.13u
XA4 S G SF VDDL sg13_lv_pmos w=0.3u l=0.13u
XA9 A9 S VDDL VDDL sg13_lv_pmos w=1.2u l=0.13u
XA10 CKA RST A9 VDDL sg13_lv_pmos w=1.2u l=0.13u
XA11 CKA S VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XA12 CKA RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XA13 SF CKA VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u
XA14 SF CKA VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* master (window ME): M <- SF; CKB = NOR(M, RST) = CKA after each master window.
XB1 M ME SF VSS sg13_lv_nmos w=0.3u l=0.13u
XB2 M MEB SF VDDL sg13_lv_pmos w=0.3u l=0.13u
XB3 M MEB MF VSS sg13_lv_nmos w=0.3u l=0.13u
XB4 M ME MF VDDL sg13_lv_pmos w=0.3u l=0.13u
XB9 B9 M VDDL VDDL sg13_lv_pmos w=1.2u l=0.13u
XB10 CKB RST B9 VDDL sg13_lv_pmos w=1.2u l=0.13u
XB11 CKB M VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XB12 CKB RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XB13 MF CKB VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u
XB14 MF CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends dco
