* sw_up: one unit slice of an up-cell phase (2:1 between VIN and V13 -> V20), VIN domain.
* Phase A (PA high): S1 VIN-CT, S2 CB-V20 closed.  Phase B (PB high): S3 CT-V20, S4 CB-V13.
* SLICE low holds all four switches open; one stage of final drivers per gate.  The n-wells
* of S2 and S3 sit on VIN (at start-up CB can rise above V20); the price is body effect.
* On-resistance per um at the operating bias (kit models, tt, Vds 50 mV): hv pmos l 0.40 at
* Vgs -3.3 V 4.3 kohm um, at Vgs -2.0 V with the well on VIN 10.3 kohm um; hv nmos l 0.45 at
* Vgs 2.0 V, source on V13, 2.6 kohm um.  Measured with cfly_up (benches/cells/upcell_tb.sp,
* tt, 4 slices, 30 MHz, 1 mA): r_out 165 ohm, ripple 22.2 mV, efficiency 71.3%.
* PAB is not used here (every phase-A gate is active low); the pin keeps the slices alike.
.subckt sw_up VIN V20 V13 VSS CT CB PA PAB PB PBB SLICE
* ---- power switches -------------------------------------------------------------------
* S1: pmos, source VIN: 4.3 kohm um / 9 um = 480 ohm, matched to 9.1 pF at 30 MHz.
XS1 CT GA VIN VIN sg13_hv_pmos w=9u l=0.40u ng=4
* S2: pmos CB-V20, source near V20, well on VIN (body effect): 10.3 kohm um / 22 um = 470 ohm.
XS2 CB GA V20 VIN sg13_hv_pmos w=22u l=0.40u ng=7
* S3: pmos CT-V20, same bias as S2: 22 um.
XS3 CT GB V20 VIN sg13_hv_pmos w=22u l=0.40u ng=7
* S4: nmos CB-V13, source on V13: 18 um = 145 ohm, at least 3x S3's conductance at every
*     corner (benches/cells/sw_tb.sp, ratio_g4_g3_up), so CB stays near V13 while S3/S4
*     divide the step across C_fly.
XS4 CB G4 V13 VSS sg13_hv_nmos w=18u l=0.45u ng=6
* ---- final drivers (one stage from PA/PB to each gate) --------------------------------
* Break edges (a switch opening) must end well inside the dead time; make edges (a switch
* closing) are half as strong: they load PA/PB/PBB less, soften the current step into the
* flying capacitor and widen the break-before-make gap at the gates (nonoverlap_tb).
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
* G4 = NOR(PBB, SLB) = PB and SLICE: drives S4 (~42 fF).  Series pmos 3 um each (make):
*      G4 rising is not a gap edge, so its make edge keeps the break edges' strength.
XD4P1 G4 PBB D4M VIN sg13_hv_pmos w=3u l=0.40u
XD4P2 D4M SLB VIN VIN sg13_hv_pmos w=3u l=0.40u
XD4N1 G4 PBB V13 VSS sg13_hv_nmos w=1.2u l=0.45u
XD4N2 G4 SLB V13 VSS sg13_hv_nmos w=1.2u l=0.45u
.ends sw_up
