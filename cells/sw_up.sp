* sw_up: one unit slice of an up-cell phase (2:1 between VIN and V13 -> V20), VIN domain.
* Phase A (PA high): S1 VIN-CT, S2 CB-V20 closed.  Phase B (PB high): S3 CT-V20, S4 CB-V13.
* SLICE low holds all four switches open.  PA/PAB, PB/PBB come from nonoverlap (shared by
* the 4 slices of a phase); the final drivers below combine them with SLICE in one stage.
* The n-wells of S2 and S3 sit on VIN, not on V20: at start-up CB can rise above V20, and a
* well on V20 would forward-bias S2's drain-to-well junction.  The price is body effect:
* Vsb = VIN - V20 = 1.3 V on both, sized for below.
* Sizing: with 6 pF a slice the output resistance was mostly the flying capacitor's
* (slow-switching limit about 174 ohm at 30 MHz, k = 4).  With 9.1 pF a slice (cfly_up,
* 12 varactor units) the switches are 0.6x the first cut (about 480 ohm each at tt) and
* the output resistance still falls; gate charge, drivers and their load on nonoverlap
* fall with them.  On-resistance per um at the operating bias
* (kit models, tt, Vds 50 mV):
*   hv pmos l 0.40, Vgs -3.3 V, source and well on VIN:          ~4.3 kohm um
*   hv pmos l 0.40, Vgs -2.0 V, source on V20, well on VIN:      ~10.3 kohm um
*   hv nmos l 0.45, Vgs  2.0 V, source on V13 1.3 V, bulk VSS:   ~2.6 kohm um
* Measured (benches/cells/upcell_tb.sp, tt, schematic, 4 slices, 30 MHz, 1 mA, trap
* reltol 1e-3): r_out 163 ohm, ripple 24.4 mV, efficiency 70.3% at V20 2.137 V (first
* cut, 6 pF and the wider switches: 201 ohm, 31.8 mV, 63.4% at 2.098 V).  With the GA/GB
* make-edge drivers halved and the harness of the same round (gear reltol 1e-3 on a copy):
* r_out 162.6 -> 165.4 ohm, ripple 23.7 -> 22.2 mV, efficiency 70.59 -> 71.29% at V20
* 2.1368 -> 2.1340 V.
* PAB is not used here (every phase-A gate is active low); the pin keeps the slices alike.
.subckt sw_up VIN V20 V13 VSS CT CB PA PAB PB PBB SLICE
* ---- power switches -------------------------------------------------------------------
* S1: pmos, source VIN: 4.3 kohm um / 9 um = 480 ohm.
XS1 CT GA VIN VIN sg13_hv_pmos w=9u l=0.40u ng=4
* S2: pmos CB-V20, source near V20, well on VIN (body effect): 10.3 kohm um / 22 um = 470 ohm.
XS2 CB GA V20 VIN sg13_hv_pmos w=22u l=0.40u ng=7
* S3: pmos CT-V20, same bias as S2: 22 um.
XS3 CT GB V20 VIN sg13_hv_pmos w=22u l=0.40u ng=7
* S4: nmos CB-V13, source on V13: 18 um = 145 ohm, S3's width x 0.82 as in the first cut
*     (29 um against 36 um gave at least 3x S3's conductance at every corner, 27 um 2.87x
*     at fast_hot; benches/cells/sw_tb.sp prints ratio_g4_g3_up), so CB stays near V13
*     while S3/S4 divide the step across C_fly.
XS4 CB G4 V13 VSS sg13_hv_nmos w=18u l=0.45u ng=6
* ---- final drivers (one stage from PA/PB to each gate) --------------------------------
* Break edges (a switch opening) keep the first cut's time scaled with the switches (0.6x):
* they must end well inside the dead time.  Make edges (a switch closing) are half that
* again: they load PA/PB/PBB less (the nonoverlap outputs' energy a cycle), soften the
* current step into the flying capacitor and widen the break-before-make gap at the gates
* (benches/cells/nonoverlap_tb.sp, gate_gap_up_ba_ns, slow_cold: 1.05 -> 1.41 ns with the
* nonoverlap changes of the same round).
* SLB: SLICE inverted for the NOR driver; static, small.
XIP SLB SLICE VIN VIN sg13_hv_pmos w=0.6u l=0.40u
XIN SLB SLICE VSS VSS sg13_hv_nmos w=0.3u l=0.45u
* GA = NAND(PA, SLICE): drives S1 and S2 together (~80 fF, they close and open on the same
*      edges).  Series nmos 1.2 um each (~2.5 kohm, switches on, make); pmos 3 um
*      (~1.5 kohm, break).
XDAP1 GA PA    VIN VIN sg13_hv_pmos w=3u l=0.40u
XDAP2 GA SLICE VIN VIN sg13_hv_pmos w=3u l=0.40u
XDAN1 GA PA    DAM VSS sg13_hv_nmos w=1.2u l=0.45u
XDAN2 DAM SLICE VSS VSS sg13_hv_nmos w=1.2u l=0.45u
* GB = NAND(PB, SLICE): drives S3 (~55 fF).  Series nmos 0.9 um each (make); pmos 2.1 um
*      (break).
XDBP1 GB PB    VIN VIN sg13_hv_pmos w=2.1u l=0.40u
XDBP2 GB SLICE VIN VIN sg13_hv_pmos w=2.1u l=0.40u
XDBN1 GB PB    DBM VSS sg13_hv_nmos w=0.9u l=0.45u
XDBN2 DBM SLICE VSS VSS sg13_hv_nmos w=0.9u l=0.45u
* G4 = NOR(PBB, SLB) = PB and SLICE: drives S4 (~42 fF).  Series pmos 3 um each (make).
*      Not halved with the other make edges: G4 rising is not a gap edge, so it gives no
*      gate-gap margin, and the variant with it halved was the slowest to simulate
*      (benches/cells/sw_tb.sp at fast_hot, gear reltol 1e-3, stopped after 5 min; 172 s
*      as drawn here, 2773 of its 4648 points under 1 ps at 6.3 ns, the first phase-B
*      closure after the bench's uic start; about 40 s with the first-round drivers).
XD4P1 G4 PBB D4M VIN sg13_hv_pmos w=3u l=0.40u
XD4P2 D4M SLB VIN VIN sg13_hv_pmos w=3u l=0.40u
XD4N1 G4 PBB V13 VSS sg13_hv_nmos w=1.2u l=0.45u
XD4N2 G4 SLB V13 VSS sg13_hv_nmos w=1.2u l=0.45u
.ends sw_up
