* sw_down: one unit slice of a down-cell phase (2:1, VIN/VSS -> V13), VIN domain.
* Phase A (PA high): S1 VIN-CT, S2 CB-V13 closed.  Phase B (PB high): S3 CT-V13, S4 CB-VSS.
* SLICE low holds all four switches open; one stage of final drivers per gate. S3OFF (VIN
* level, high until V13 has reached its target: the controller's S3ON13, inverted) keeps S3 to
* its weak part, so that the phase-B edges of a start-up, with the flying capacitor charged to
* nearly VIN - V13 and V13 low, do not pull CB far below VSS through the S3/S4 divider.
* On-resistance per um of width at the operating bias (kit models, tt, Vds 50 mV): hv pmos
* l 0.40 at Vgs -3.3 V 4.3 kohm um; hv nmos l 0.45 at Vgs 3.3 V, source on VSS, 1.5 kohm um;
* at Vgs 2.0 V, source on V13, 2.6 kohm um.  Measured with cfly_down (benches/cells/
* downcell_tb.sp, tt, 4 slices, 30 MHz, 1.5 mA): r_out 156 ohm, ripple 14.7 mV, efficiency
* 73.9%.
.subckt sw_down VIN V13 VSS CT CB PA PAB PB PBB SLICE S3OFF
* ---- power switches -------------------------------------------------------------------
* S1: pmos, source VIN, full 3.3 V drive: 4.3 kohm um / 8 um = 540 ohm.
XS1 CT G1 VIN VIN sg13_hv_pmos w=8u l=0.40u ng=3
* S2: nmos, source on V13 (Vgs 2.0 V, Vsb 1.3 V): 2.6 kohm um / 5 um = 520 ohm.
XS2 CB G2 V13 VSS sg13_hv_nmos w=5u l=0.45u ng=2
* S3: nmos, source on V13, same bias as S2: 5 um in two parts.  S3W, 1.2 um on S4's gate,
*     always: the weak S3 of a start-up, an eighth of S4's width (4 slices from rest, S3M
*     closed once V13 is at 1.3 V: lowest CB -122 mV at fast_hot, -107 mV at tt, against -308
*     and -248 mV with the whole S3 from the first edge; benches/cells/downstart_tb.sp).
*     S3M, the other 3.8 um, closes only once V13 has reached
*     its target (G3 low while S3OFF is high).
XS3W CT G34 V13 VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
XS3M CT G3 V13 VSS sg13_hv_nmos w=3.8u l=0.45u ng=2
* S4: nmos, source on VSS (Vgs 3.3 V): 10 um = 150 ohm, 2x S3's width
*     (at least 3x S3's conductance at every corner: benches/cells/sw_tb.sp,
*     ratio_g4_g3_dw), so the phase-B divider S3/S4 keeps CB near VSS; wider does not lift
*     the lowest CB, which the gates' coupling in the dead time sets (sw_tb).
XS4 CB G34 VSS VSS sg13_hv_nmos w=10u l=0.45u ng=4
* ---- final drivers (one stage from PA/PB to each gate) --------------------------------
* Break edges (a switch opening) must end well inside the dead time; make edges (a switch
* closing) are half as strong: a closing edge only has to finish well inside the 16.7 ns phase, and a slower one
* loads PA/PAB/PBB less (the nonoverlap outputs' energy a cycle), softens the current step
* into the flying capacitor, and widens the break-before-make gap at the gates
* (benches/cells/nonoverlap_tb.sp, gate_gap_min_ns, slow_cold: 1.05 -> 1.41 ns with the
* nonoverlap changes of the same round).
* SLB: SLICE inverted for the NOR drivers; static, small.
XIP SLB SLICE VIN VIN sg13_hv_pmos w=0.6u l=0.40u
XIN SLB SLICE VSS VSS sg13_hv_nmos w=0.3u l=0.45u
* G1 = NAND(PA, SLICE): drives S1's gate (~22 fF).  Pull-down (S1 on, make) two series
*      nmos 0.45 um each (~7 kohm, about 0.15 ns RC); pull-up (S1 off, the break edge) one
*      pmos 1.1 um (~4 kohm).
XD1P1 G1 PA    VIN VIN sg13_hv_pmos w=1.1u l=0.40u
XD1P2 G1 SLICE VIN VIN sg13_hv_pmos w=1.1u l=0.40u
XD1N1 G1 PA    D1M VSS sg13_hv_nmos w=0.45u l=0.45u
XD1N2 D1M SLICE VSS VSS sg13_hv_nmos w=0.45u l=0.45u
* G2 = NOR(PAB, SLB) = PA and SLICE: drives S2's gate (~14 fF).  Series pmos 0.8 um each
*      (~11 kohm, S2 on, make); pull-down nmos 0.44 um (~3.5 kohm, S2 off, the break edge).
XD2P1 G2 PAB D2M VIN sg13_hv_pmos w=0.8u l=0.40u
XD2P2 D2M SLB VIN VIN sg13_hv_pmos w=0.8u l=0.40u
XD2N1 G2 PAB VSS VSS sg13_hv_nmos w=0.44u l=0.45u
XD2N2 G2 SLB VSS VSS sg13_hv_nmos w=0.44u l=0.45u
* G34 = NOR(PBB, SLB) = PB and SLICE: drives S4 and S3W together (~27 fF; they close and
*      open on the same edges).  Series pmos 1.4 um each (~6 kohm, make); pull-down
*      0.88 um (break).
XD3P1 G34 PBB D3M VIN sg13_hv_pmos w=1.4u l=0.40u
XD3P2 D3M SLB VIN VIN sg13_hv_pmos w=1.4u l=0.40u
XD3N1 G34 PBB VSS VSS sg13_hv_nmos w=0.88u l=0.45u
XD3N2 G34 SLB VSS VSS sg13_hv_nmos w=0.88u l=0.45u
* G3 = NOR(PBB, SLB, S3OFF): drives S3M (~10 fF) on G34's edges once V13 has risen.  Three
*      series pmos 0.8 um each (about G34's make time on its smaller load), PBB's nearest the
*      gate; pull-down nmos 0.44 um each (break, as G2's), so S3M opens with S4.
XD4P1 G3 PBB D4M VIN sg13_hv_pmos w=0.8u l=0.40u
XD4P2 D4M SLB D4N VIN sg13_hv_pmos w=0.8u l=0.40u
XD4P3 D4N S3OFF VIN VIN sg13_hv_pmos w=0.8u l=0.40u
XD4N1 G3 PBB VSS VSS sg13_hv_nmos w=0.44u l=0.45u
XD4N2 G3 SLB VSS VSS sg13_hv_nmos w=0.44u l=0.45u
XD4N3 G3 S3OFF VSS VSS sg13_hv_nmos w=0.44u l=0.45u
.ends sw_down
