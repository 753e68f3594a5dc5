* dco: thermometer-coded, resistor-biased, current-starved ring oscillator, VDDL domain.
* The ring runs at 4 f_sw; a two-flop Johnson counter on the ring clock's rising edge gives
* two 50% clocks CKA, CKB at f_sw, CKB a quarter period after CKA. Each counter step is one
* power edge; SKIP high at a ring rising edge holds the counter (the edge is skipped) through
* the kit's latch clock gate. CKM is the ring clock inverted: its rising edge lies midway
* between two possible power edges and clocks the rail's comparator.
* RUN low: the ring halts (NAND stage), the bias legs turn off, CKA = CKB = 0, CKM low.
*
* Bias: the diode MPB sinks I = (VDDL - Vsg)/R_leg through each selected rhigh leg (T_i high
* closes its nmos foot switch). Two always-on legs on RUN keep the low codes defined, so
* f_sw ~ (code + 2) x slope. MPB's gate BP starves the ring's pmos directly; MPC/MNB mirror
* it to BN for the ring's nmos. Pull-up and pull-down currents are 1/4 of the leg current.
* Corner spread: rhigh is +25% at wcs and -2300 ppm/K, and Vsg rises at ss/cold while VDDL
* falls, so the leg current at slow_cold is about half of tt; the tt slope is set so that
* code 31 still reaches 40 MHz at slow_cold.
.subckt dco VDDL VSS RUN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18
+ T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 SKIP CKA CKB CKM

* ---- bias ------------------------------------------------------------------------------
* MPB: wide, long diode (w 8 / l 1): weak inversion keeps Vsg near |Vt| (~0.55 V at tt),
*      leaving the most headroom across the legs; long l for mirror accuracy.
XMPB BP BP VDDL VDDL sg13_lv_pmos w=8u l=1u ng=4
* unit legs: rhigh w 0.5 u, l 400 u (~1.2 Mohm, ~0.55 uA at tt), one per code bit; bn to VSS.
*   Longer legs (less current) settle slower: a leg's plate capacitance charges through its
*   own resistance when its foot opens, and l 800 u (4x the RC) left f_sw still drifting
*   300 ns after a code step (code 16 -> 8 on dco_tb's sources, tt, schematic).
* Foot switches: minimum lv nmos (a few kohm on, negligible beside the leg).
XR0  BP L0 VSS rhigh w=0.5e-6 l=400e-6
XS0  L0 T0 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR1  BP L1 VSS rhigh w=0.5e-6 l=400e-6
XS1  L1 T1 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR2  BP L2 VSS rhigh w=0.5e-6 l=400e-6
XS2  L2 T2 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR3  BP L3 VSS rhigh w=0.5e-6 l=400e-6
XS3  L3 T3 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR4  BP L4 VSS rhigh w=0.5e-6 l=400e-6
XS4  L4 T4 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR5  BP L5 VSS rhigh w=0.5e-6 l=400e-6
XS5  L5 T5 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR6  BP L6 VSS rhigh w=0.5e-6 l=400e-6
XS6  L6 T6 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR7  BP L7 VSS rhigh w=0.5e-6 l=400e-6
XS7  L7 T7 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR8  BP L8 VSS rhigh w=0.5e-6 l=400e-6
XS8  L8 T8 FT VSS sg13_lv_nmos w=0.3u l=0.13u
XR9  BP L9 VSS rhigh w=0.5e-6 l=400e-6
XS9  L9 T9 FT VSS sg13_lv_nmos w=0.3u l=0.13u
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
* always-on floor of two unit legs, switched by RUN so a halted DCO draws nothing: the ring
* never runs starved below two units' current, where its slow edges sat at the squaring
* inverter's threshold and stopped the transient (dco_tb, tt, near code 2 with a quarter leg).
* f_sw ~ (code + 2) x slope; the light-load packets are set by the edge skip, not by f_sw.
XRA1 BP LA VSS rhigh w=0.5e-6 l=400e-6
XRA2 BP LA VSS rhigh w=0.5e-6 l=400e-6
XSA  LA RUN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* MPC/MNB: BP -> BN mirror: MPC (w 0.5 / l 1) copies 1/16 of the leg current into the nmos
*          diode MNB (w 0.25 / l 1), a quarter of the starve nmos, which therefore carries
*          1/4 of the leg current, as the starve pmos does: pull-down equals pull-up. A 1:1
*          branch (w 2 / w 1) cost 1/4 of the leg current, 4 uA at code 31, for nothing.
XMPC BN BP VDDL VDDL sg13_lv_pmos w=0.5u l=1u
XMNB BN BN VSS VSS sg13_lv_nmos w=0.25u l=1u

* ---- ring: one starved NAND (RUN) and four starved inverters ---------------------------
* starve pmos w 2 / l 1 = 1/4 of MPB; starve nmos w 1 / l 1 = 4 MNB: 1/4 of the leg current each.
* The ratio sets code 31 near 80 MHz at tt, so that slow_cold (about 0.55 x tt) still reaches 40.
* switching devices minimum size: the ring's node capacitance sets the current per MHz.
* stage 0: NAND(R4, RUN) -> R0; XP0R pulls R0 to VDDL while RUN is low (halt state R0 high).
XP0S P0 BP VDDL VDDL sg13_lv_pmos w=2u l=1u
XP0  R0 R4 P0 VDDL sg13_lv_pmos w=0.5u l=0.13u
XP0R R0 RUN VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u
XN0  R0 R4 N0A VSS sg13_lv_nmos w=0.3u l=0.13u
XN0R N0A RUN N0 VSS sg13_lv_nmos w=0.3u l=0.13u
XN0S N0 BN VSS VSS sg13_lv_nmos w=1u l=1u
* stages 1..4: starved inverters
XP1S P1 BP VDDL VDDL sg13_lv_pmos w=2u l=1u
XP1  R1 R0 P1 VDDL sg13_lv_pmos w=0.5u l=0.13u
XN1  R1 R0 N1 VSS sg13_lv_nmos w=0.3u l=0.13u
XN1S N1 BN VSS VSS sg13_lv_nmos w=1u l=1u
XP2S P2 BP VDDL VDDL sg13_lv_pmos w=2u l=1u
XP2  R2 R1 P2 VDDL sg13_lv_pmos w=0.5u l=0.13u
XN2  R2 R1 N2 VSS sg13_lv_nmos w=0.3u l=0.13u
XN2S N2 BN VSS VSS sg13_lv_nmos w=1u l=1u
XP3S P3 BP VDDL VDDL sg13_lv_pmos w=2u l=1u
XP3  R3 R2 P3 VDDL sg13_lv_pmos w=0.5u l=0.13u
XN3  R3 R2 N3 VSS sg13_lv_nmos w=0.3u l=0.13u
XN3S N3 BN VSS VSS sg13_lv_nmos w=1u l=1u
XP4S P4 BP VDDL VDDL sg13_lv_pmos w=2u l=1u
XP4  R4 R3 P4 VDDL sg13_lv_pmos w=0.5u l=0.13u
XN4  R4 R3 N4 VSS sg13_lv_nmos w=0.3u l=0.13u
XN4S N4 BN VSS VSS sg13_lv_nmos w=1u l=1u

* ---- ring clock, comparator tap --------------------------------------------------------
* Two plain inverters square the starved ring's slow edges; RCK is high while halted.
XI1 RB R4 VDDL VSS sg13g2_inv_1
XI2 RCK RB VDDL VSS sg13g2_inv_1
* CKM = RCK inverted; inv_2 drives the cal_mux and its wire.
XI3 CKM RCK VDDL VSS sg13g2_inv_2

* ---- edge skip and divide-by-4 ---------------------------------------------------------
* lgcp latches GATE = not SKIP while RCK is low; a skipped edge never reaches the counter.
XI4 SKIPB SKIP VDDL VSS sg13g2_inv_1
XCG GCK RCK SKIPB VDDL VSS sg13g2_lgcp_1
* Johnson counter 00 -> 10 -> 11 -> 01: CKA = Q1, CKB = Q2 (a quarter period later).
* RUN low clears both (RB input). The flops are dco_dff below; their clock inverters are
* shared: GN = not GCK, GP = GCK buffered.
XI5 GN GCK VDDL VSS sg13g2_inv_1
XI6 GP GN VDDL VSS sg13g2_inv_1
XI7 RST RUN VDDL VSS sg13g2_inv_1
XF1 VDDL VSS Q2N GP GN RUN RST CKA Q1N dco_dff
XF2 VDDL VSS CKA GP GN RUN RST CKB Q2N dco_dff
* estimated wire load of the ring clock to the gate and the buffers
CW1 RCK VSS 2f
.ends dco

* dco_dff: static positive-edge master-slave flop with asynchronous clear, for the DCO's
* counter (transistor level: 20 devices). CP/CN are the clock and its inverse; RB low and
* R high clear it. The master's NAND and the slave's NOR both clear, so master and slave
* agree while the clock is high and a clear released with the clock high leaves Q = 0.
* Output Q: NOR2 sized for 15 fF of level-shifter input and wire plus the other flop's D;
* QN = not Q.
.subckt dco_dff VDD VSS D CP CN RB R Q QN
* TG1 D -> M while CP is low
XT1N D CN M VSS sg13_lv_nmos w=0.3u l=0.13u
XT1P D CP M VDD sg13_lv_pmos w=0.3u l=0.13u
* MB = NAND(M, RB)
XA1 MB M VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XA2 MB RB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XA3 MB M A3 VSS sg13_lv_nmos w=0.3u l=0.13u
XA4 A3 RB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* MF = not MB, back to M while CP is high (TG2)
XB1 MF MB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XB2 MF MB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XT2N MF CP M VSS sg13_lv_nmos w=0.3u l=0.13u
XT2P MF CN M VDD sg13_lv_pmos w=0.3u l=0.13u
* TG3 MB -> S while CP is high
XT3N MB CP S VSS sg13_lv_nmos w=0.3u l=0.13u
XT3P MB CN S VDD sg13_lv_pmos w=0.3u l=0.13u
* Q = NOR(S, R)
XO1 O1 S VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XO2 Q R O1 VDD sg13_lv_pmos w=1.2u l=0.13u
XO3 Q S VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XO4 Q R VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* QN = not Q, back to S while CP is low (TG4)
XC1 QN Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XC2 QN Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XT4N QN CN S VSS sg13_lv_nmos w=0.3u l=0.13u
XT4P QN CP S VDD sg13_lv_pmos w=0.3u l=0.13u
.ends dco_dff
