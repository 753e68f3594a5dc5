* dco: thermometer-coded, resistor-biased, current-starved ring oscillator, VDDL domain.
* The ring runs at 2 f_sw (five stages). Two latches, each opened in a window taken from two
* adjacent ring phases, form a divide-by-two Johnson counter: CKA, CKB are 50% clocks at f_sw,
* CKB a quarter period after CKA. Each step of CKA or CKB is a power edge. SKIP high closes
* the slave's window: CKA holds, and CKB, which copies CKA, holds too (the edges are skipped).
* CKM = R2 AND ARM rises once a ring period, twice a switching cycle, midway between power
* edges (after CKB's step, before CKA's), and keeps rising while SKIP holds the counter.
* Timing: with the ring's stage delay d (a tenth of a ring period), CKB steps as the master
* window opens (R0 rising), CKM rises 2 d later (R2 rising), and CKA steps 5 d after CKB as
* the slave window opens (R0 falling): SKIP must settle within about 3 d of CKM's rise to
* block the next CKA step; a later SKIP blocks the one after.
* RUN low: the ring halts in a forced state (R0, R2, R4 high; R1, R3 low), the bias legs turn
* off, CKA = CKB = CKM = 0. ARM is cleared while RUN is low and set when R2 first falls after
* RUN rises, so CKM's first rise after a start is the ring's own, 8 d after RUN, after the
* start's first two power edges (CKA at d, CKB at 6 d), and never RUN's edge.
* Bias: the diode MPB sinks I = (VDDL - Vsg)/R_unit through each selected unit leg (T_i high
* closes the foot switch of leg i; the code is thermometer, T_i high when the code is above i,
* so f_sw is monotonic in the code by construction). Two always-on unit legs on RUN keep the
* low codes defined, so f_sw ~ (code + 2) x slope. MPB's gate BP starves the ring's pmos
* directly; MPC/MNB mirror it to BN for the ring's nmos.
* Measured: benches/cells/dco_tb.sp (figures in its header).
.subckt dco VDDL VSS RUN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 SKIP CKA CKB CKM

* ---- bias ------------------------------------------------------------------------------
* MPB: wide, long diode (w 8 / l 1): weak inversion keeps Vsg near |Vt| (~0.55 V at tt),
*      leaving the most headroom across the legs; long l for mirror accuracy.
XMPB BP BP VDDL VDDL sg13_lv_pmos w=8u l=1u ng=4
* code legs: 31 unit legs, leg i switched by T_i. A unit is rhigh w 0.5 u, l 400 u (~1.2 Mohm,
*   ~0.5 uA at tt), bn to VSS; all legs alike, so each code step adds one unit whatever the
*   code. A leg's plate (about 20 fF) charges BP through R_unit/(code + 2) after a code step:
*   about 84 ns at code 8 and 140 ns at code 4.
* Foot switches: minimum lv nmos (a few kohm on, negligible beside the leg's 1.2 Mohm).
XR0 BP L0 VSS rhigh w=0.5e-6 l=400e-6
XS0 L0 T0 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR1 BP L1 VSS rhigh w=0.5e-6 l=400e-6
XS1 L1 T1 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR2 BP L2 VSS rhigh w=0.5e-6 l=400e-6
XS2 L2 T2 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR3 BP L3 VSS rhigh w=0.5e-6 l=400e-6
XS3 L3 T3 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR4 BP L4 VSS rhigh w=0.5e-6 l=400e-6
XS4 L4 T4 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR5 BP L5 VSS rhigh w=0.5e-6 l=400e-6
XS5 L5 T5 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR6 BP L6 VSS rhigh w=0.5e-6 l=400e-6
XS6 L6 T6 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR7 BP L7 VSS rhigh w=0.5e-6 l=400e-6
XS7 L7 T7 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR8 BP L8 VSS rhigh w=0.5e-6 l=400e-6
XS8 L8 T8 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR9 BP L9 VSS rhigh w=0.5e-6 l=400e-6
XS9 L9 T9 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR10 BP L10 VSS rhigh w=0.5e-6 l=400e-6
XS10 L10 T10 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR11 BP L11 VSS rhigh w=0.5e-6 l=400e-6
XS11 L11 T11 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR12 BP L12 VSS rhigh w=0.5e-6 l=400e-6
XS12 L12 T12 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR13 BP L13 VSS rhigh w=0.5e-6 l=400e-6
XS13 L13 T13 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR14 BP L14 VSS rhigh w=0.5e-6 l=400e-6
XS14 L14 T14 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR15 BP L15 VSS rhigh w=0.5e-6 l=400e-6
XS15 L15 T15 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR16 BP L16 VSS rhigh w=0.5e-6 l=400e-6
XS16 L16 T16 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR17 BP L17 VSS rhigh w=0.5e-6 l=400e-6
XS17 L17 T17 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR18 BP L18 VSS rhigh w=0.5e-6 l=400e-6
XS18 L18 T18 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR19 BP L19 VSS rhigh w=0.5e-6 l=400e-6
XS19 L19 T19 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR20 BP L20 VSS rhigh w=0.5e-6 l=400e-6
XS20 L20 T20 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR21 BP L21 VSS rhigh w=0.5e-6 l=400e-6
XS21 L21 T21 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR22 BP L22 VSS rhigh w=0.5e-6 l=400e-6
XS22 L22 T22 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR23 BP L23 VSS rhigh w=0.5e-6 l=400e-6
XS23 L23 T23 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR24 BP L24 VSS rhigh w=0.5e-6 l=400e-6
XS24 L24 T24 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR25 BP L25 VSS rhigh w=0.5e-6 l=400e-6
XS25 L25 T25 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR26 BP L26 VSS rhigh w=0.5e-6 l=400e-6
XS26 L26 T26 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR27 BP L27 VSS rhigh w=0.5e-6 l=400e-6
XS27 L27 T27 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR28 BP L28 VSS rhigh w=0.5e-6 l=400e-6
XS28 L28 T28 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR29 BP L29 VSS rhigh w=0.5e-6 l=400e-6
XS29 L29 T29 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR30 BP L30 VSS rhigh w=0.5e-6 l=400e-6
XS30 L30 T30 FT VSS sg13_lv_nmos w=0.3u l=0.13u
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
* sets the top code's f_sw, which the power stage bounds (its cells gain no current above about
* 30 MHz, downcell_tb): code 31 near 55 MHz at tt (w 1.2: 80 MHz, 1.3: 90, 1.5: 112; dco_tb, tt, trap 1e-3),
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
* halt state forced (with the bias off the stages float, and a mid-rail node would draw
* current through the squarers): R1, R3 pulled low by RST, R2, R4 high by RUN (minimum devices).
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
* ARM latch: ARM = NOR(RST, ARMN), ARMN = NOR(R2N, ARM): cleared while RUN is low, set once
*   R2 falls after RUN rises (3 d), so the halt state's R2 high is never a CKM edge (minimum
*   devices: it drives two gates).
XK1 K1 RST VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u
XK2 ARM ARMN K1 VDDL sg13_lv_pmos w=0.5u l=0.13u
XK3 ARM RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XK4 ARM ARMN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XK5 K5 R2N VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u
XK6 ARMN ARM K5 VDDL sg13_lv_pmos w=0.5u l=0.13u
XK7 ARMN R2N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XK8 ARMN ARM VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* CKM = NOR(R2N, ARMN) = R2 AND ARM: 1.2 / 0.5 drive 15 fF (cal_mux and comparator clock
* buffer) with edges near those of a kit inv_1.
XM1 M1 R2N VDDL VDDL sg13_lv_pmos w=1.2u l=0.13u
XM2 CKM ARMN M1 VDDL sg13_lv_pmos w=1.2u l=0.13u
XM3 CKM R2N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XM4 CKM ARMN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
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
