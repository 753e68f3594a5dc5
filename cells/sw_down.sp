* sw_down: one unit slice of a down-cell phase (2:1, VIN/VSS -> V13), VIN domain.
* Phase A (PA high): S1 VIN-CT, S2 CB-V13 closed.  Phase B (PB high): S3 CT-V13, S4 CB-VSS.
* SLICE low holds all four switches open.  PA/PAB, PB/PBB come from nonoverlap (shared by
* the 4 slices of a phase); the final drivers below combine them with SLICE in one stage.
* Switch target: about 290 ohm each at tt (unit slice of 4, C_fly 6 pF, architecture budget).
* On-resistance per um of width at the operating bias (kit models, tt, Vds 50 mV):
*   hv pmos l 0.40, Vgs -3.3 V, source on VIN:       ~4.3 kohm um
*   hv nmos l 0.45, Vgs  3.3 V, source on VSS:       ~1.5 kohm um
*   hv nmos l 0.45, Vgs  2.0 V, source on V13 1.3 V: ~2.6 kohm um (body effect, bulk on VSS)
* Measured (benches/cells/sw_tb.sp, tt, schematic): S1 301, S2 278, S3 278, S4 85 ohm;
* switching charge from VIN 0.44 pC a cycle (drivers, gates, CT junctions), 43 uW at
* 30 MHz, with the reduced nonoverlap driving PA/PB (0.43 pC, 42 uW before).
.subckt sw_down VIN V13 VSS CT CB PA PAB PB PBB SLICE
* ---- power switches -------------------------------------------------------------------
* S1: pmos, source VIN, full 3.3 V drive: 4.3 kohm um / 15 um = 290 ohm.
XS1 CT G1 VIN VIN sg13_hv_pmos w=15u l=0.40u ng=6
* S2: nmos, source on V13 (Vgs 2.0 V, Vsb 1.3 V): 2.6 kohm um / 9 um = 290 ohm.
XS2 CB G2 V13 VSS sg13_hv_nmos w=9u l=0.45u ng=4
* S3: nmos, source on V13, same bias as S2: 9 um.
XS3 CT G34 V13 VSS sg13_hv_nmos w=9u l=0.45u ng=4
* S4: nmos, source on VSS (Vgs 3.3 V): 17 um = 85 ohm, at least 3x S3's conductance at the
*     operating bias at every corner (16 um gave 2.94x at fast_hot), so the phase-B divider
*     S3/S4 keeps CB near VSS (about -0.7 V / 4 static for a 0.7 V step across C_fly).
*     The lowest CB is set otherwise: in the dead time before phase A, CT and CB float, and
*     the falling gates of S3/S4 and of S1 couple them down together (-0.27 V at tt,
*     benches/cells/sw_tb.sp).  A much wider S4 does not help (22 um: -0.273 V, more gate
*     coupling).
XS4 CB G34 VSS VSS sg13_hv_nmos w=17u l=0.45u ng=6
* ---- final drivers (one stage from PA/PB to each gate) --------------------------------
* SLB: SLICE inverted for the NOR drivers; static, small.
XIP SLB SLICE VIN VIN sg13_hv_pmos w=0.6u l=0.40u
XIN SLB SLICE VSS VSS sg13_hv_nmos w=0.3u l=0.45u
* G1 = NAND(PA, SLICE): drives S1's gate (~40 fF).  Pull-down (S1 on) is two series nmos
*      1.6 um each (~1.9 kohm); pull-up (S1 off, the break edge) one pmos 2 um (~2.2 kohm).
XD1P1 G1 PA    VIN VIN sg13_hv_pmos w=2u l=0.40u
XD1P2 G1 SLICE VIN VIN sg13_hv_pmos w=2u l=0.40u
XD1N1 G1 PA    D1M VSS sg13_hv_nmos w=1.6u l=0.45u
XD1N2 D1M SLICE VSS VSS sg13_hv_nmos w=1.6u l=0.45u
* G2 = NOR(PAB, SLB) = PA and SLICE: drives S2's gate (~25 fF).  Series pmos 3 um each
*      (~2.9 kohm, S2 on); pull-down nmos 0.8 um (~1.9 kohm, S2 off, the break edge).
XD2P1 G2 PAB D2M VIN sg13_hv_pmos w=3u l=0.40u
XD2P2 D2M SLB VIN VIN sg13_hv_pmos w=3u l=0.40u
XD2N1 G2 PAB VSS VSS sg13_hv_nmos w=0.8u l=0.45u
XD2N2 G2 SLB VSS VSS sg13_hv_nmos w=0.8u l=0.45u
* G34 = NOR(PBB, SLB) = PB and SLICE: drives S3 and S4 together (~65 fF; they close and
*      open on the same edges).  Series pmos 5 um each (~1.7 kohm); pull-down 1.6 um.
XD3P1 G34 PBB D3M VIN sg13_hv_pmos w=5u l=0.40u
XD3P2 D3M SLB VIN VIN sg13_hv_pmos w=5u l=0.40u
XD3N1 G34 PBB VSS VSS sg13_hv_nmos w=1.6u l=0.45u
XD3N2 G34 SLB VSS VSS sg13_hv_nmos w=1.6u l=0.45u
.ends sw_down
