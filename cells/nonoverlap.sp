* nonoverlap: two-phase non-overlap generator for both phases of one cell, VIN domain.
* Phase n (1 from CKA, 2 from CKB): PAn high while CKx is high (charge), PBn high while
* CKx is low (discharge); PAnB/PBnB are their complements.  PAn and PBn are never high
* together: each side's NAND3 waits until the other side's output has fallen and one slow
* inverter has followed it, so the dead time is that slow inverter plus one NAND3 and one
* output inverter (target 1 to 3 ns at every corner).  ENH low forces PAn = PBn = low.
* Energy per clock edge is kept low: every internal node drives only the next small gate,
* the NAND3 outputs are themselves PAnB/PBnB (no separate complement inverters), and each
* delay is one inverter of small w and long l (1 stage, a few fF) in place of a chain.
* Outputs drive 4 slices' driver inputs (heaviest, 4 up slices: PA ~45 fF, PBB ~40 fF,
* PB ~30 fF; PAB ~15 fF from 4 down slices), each plus an estimated wire load of 20 fF.
* History: the first cut's three-gate-deep delay chains and separate complement inverters
* took 295 / 325 uW of harness power a cell (down / up, k = 0, 30 MHz, drive_tb, tt); one
* slow inverter a side and NAND3 outputs as PAnB/PBnB brought that to 197 / 224 uW.
* With the narrower slices (sw_down 0.55x, sw_up 0.6x) the dead time had shrunk to 1.05 ns
* at the switch gates at slow_cold.  Margin is now taken from slower make edges, which also
* cost less energy: the PA/PB inverters' pull-ups (A or B closing) and the NAND3 stacks (A
* or B closing after the dead time) are smaller, and so are the slices' make-edge devices;
* the break edges (PAB/PBB rising through the CK pmos, PA/PB falling) stay fast, and the
* delay inverters are unchanged (l 4 um in place of 2.5 um gave the same margin for +7 uW
* a cell: more gate on PA/PB; a restoring inverter pair after a sharper delay stage cost
* +3.6 uW more).
* Energy: at k = 0 this cell is mostly CV^2 of its 8 outputs; the 20 fF wire estimates are
* 80 of about 140 fF a phase, and what is left was cut: this cell alone with its wire
* estimates and no slices 90.8 -> 79.4 uW at 30 MHz (tt, gear reltol 1e-3, a bench copy
* with separate VIN sources; the two CK ls_hv 42.4 -> 32.1 uW).
* Measured (benches/cells/nonoverlap_tb.sp, schematic, gear reltol 1e-3 on a copy):
*                 dead time PAn/PBn   gate gap (min, at VIN/2)
*   tt            1.37 - 1.81 ns      1.42 ns   (first-round sizes: 1.27 - 1.55, 1.15)
*   slow_cold     1.38 - 1.78 ns      1.34 ns   (                   1.24 - 1.50, 1.05)
*   fast_hot      1.37 - 1.84 ns      1.47 ns   (                   1.29 - 1.59, 1.18)
* The smallest gap is the up slice's S3/S4 off -> S1/S2 on (gate_gap_up_ba_ns).
.subckt nonoverlap VIN VSS CKA CKB ENH PA1 PA1B PB1 PB1B PA2 PA2B PB2 PB2B
X1 VIN VSS CKA ENH PA1 PA1B PB1 PB1B nonoverlap_phase
X2 VIN VSS CKB ENH PA2 PA2B PB2 PB2B nonoverlap_phase
.ends nonoverlap

* one phase of nonoverlap (a subcircuit used only in this file)
.subckt nonoverlap_phase VIN VSS CK ENH PA PAB PB PBB
* CKN = not CK for the discharge side: minimum size (drives one NAND3 input pair).
XCIP CKN CK VIN VIN sg13_hv_pmos w=0.6u l=0.40u
XCIN CKN CK VSS VSS sg13_hv_nmos w=0.3u l=0.45u
* PAB = NAND3(CK, ENH, FBA): the A-side complement itself; drives the PA inverter and the
* slices' PAB inputs (~40 fF).  Rising (A off, break) through the CK pmos 1.0 um (~0.2 ns);
* falling (A on, make, after the dead time) through three series nmos 0.8 um (~0.4 ns,
* part of the dead time).  The ENH and FBA pmos only hold the node (those inputs never
* make the edge): minimum size.
XNAP1 PAB CK  VIN VIN sg13_hv_pmos w=1.0u l=0.40u
XNAP2 PAB ENH VIN VIN sg13_hv_pmos w=0.3u l=0.40u
XNAP3 PAB FBA VIN VIN sg13_hv_pmos w=0.3u l=0.40u
XNAN1 PAB CK  NAM1 VSS sg13_hv_nmos w=0.8u l=0.45u
XNAN2 NAM1 ENH NAM2 VSS sg13_hv_nmos w=0.8u l=0.45u
XNAN3 NAM2 FBA VSS VSS sg13_hv_nmos w=0.8u l=0.45u
* PBB = NAND3(CKN, ENH, FBB): as PAB; heavier load (slices' PBB, ~55 fF), pmos 1.4 um.
XNBP1 PBB CKN VIN VIN sg13_hv_pmos w=1.4u l=0.40u
XNBP2 PBB ENH VIN VIN sg13_hv_pmos w=0.3u l=0.40u
XNBP3 PBB FBB VIN VIN sg13_hv_pmos w=0.3u l=0.40u
XNBN1 PBB CKN NBM1 VSS sg13_hv_nmos w=0.8u l=0.45u
XNBN2 NBM1 ENH NBM2 VSS sg13_hv_nmos w=0.8u l=0.45u
XNBN3 NBM2 FBB VSS VSS sg13_hv_nmos w=0.8u l=0.45u
* PA, PB output inverters: up to ~60 fF.  Rising (make) through pmos 1.2 um (~3.6 kohm,
* about 0.5 ns 10-90%); falling (break) through nmos 0.7 um (~2 kohm).
XPAP PA PAB VIN VIN sg13_hv_pmos w=1.2u l=0.40u
XPAN PA PAB VSS VSS sg13_hv_nmos w=0.7u l=0.45u
XPBP PB PBB VIN VIN sg13_hv_pmos w=1.2u l=0.40u
XPBN PB PBB VSS VSS sg13_hv_nmos w=0.7u l=0.45u
* dead-time delay: FBB = not PA, FBA = not PB, each one inverter.  Its rising edge (the
* other side may close) is the delay: pmos w 0.3 um, l long; its falling edge (this side
* is closing, the other side must stay blocked) is fast through a minimum nmos.
XDAP FBB PA VIN VIN sg13_hv_pmos w=0.3u l=2.5u
XDAN FBB PA VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XDBP FBA PB VIN VIN sg13_hv_pmos w=0.3u l=2.5u
XDBN FBA PB VSS VSS sg13_hv_nmos w=0.3u l=0.45u
* estimated wire load: each output runs along the 4 slices of its phase
XCWPA  PA  VSS cparasitic c=20f
XCWPAB PAB VSS cparasitic c=20f
XCWPB  PB  VSS cparasitic c=20f
XCWPBB PBB VSS cparasitic c=20f
.ends nonoverlap_phase
