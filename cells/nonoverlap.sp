* nonoverlap: two-phase non-overlap generator for both phases of one cell, VIN domain.
* Phase n (1 from CKA, 2 from CKB): PAn high while CKx is high (charge), PBn high while
* CKx is low (discharge); PAnB/PBnB are their complements.  PAn and PBn are never high
* together: each side's NAND3 waits until the other side's output has fallen and one slow
* inverter has followed it, so the dead time is that slow inverter plus one NAND3 and one
* output inverter (target 1 to 3 ns at every corner).  ENH low forces PAn = PBn = low.
* Energy per clock edge is kept low: every internal node drives only the next small gate,
* the NAND3 outputs are themselves PAnB/PBnB (no separate complement inverters), and each
* delay is one inverter of small w and long l (1 stage, a few fF) in place of a chain.
* Outputs drive 4 slices' driver inputs (heaviest, 4 up slices: PA ~60 fF, PB, PBB ~45 fF;
* PAB ~25 fF from 4 down slices), each plus an estimated wire load of 20 fF.
* Measured (schematic): dead time PAn/PBn 1.43-1.86 ns at tt, 1.39-1.79 ns at slow_cold,
* 1.45-1.93 ns at fast_hot; at the switch gates 1.35, 1.25, 1.40 ns or more
* (benches/cells/nonoverlap_tb.sp).  Harness power of one cell (this cell, 7 ls_hv, the
* driver inputs of 8 slices) at 30 MHz, k = 0: 197 uW down, 224 uW up, from 295 / 325 uW
* with the first cut's three-gate-deep delay chains and separate complement inverters
* (benches/cells/drive_tb.sp, tt).
* With the narrower slices (sw_down 0.55x, sw_up 0.6x) the outputs carry less load and the
* dead time shrinks: PAn/PBn 1.25-1.53 ns at tt, 1.22-1.48 ns at slow_cold, 1.27-1.57 ns
* at fast_hot; at the switch gates at least 1.12, 1.04 and 1.17 ns (nonoverlap_tb, trap
* reltol 1e-3 on a copy).  1.04 ns at slow_cold is near the 1 ns floor: open.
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
* slices' PAB inputs (~50 fF).  Rising (A off) through the CK pmos 1.5 um; falling (A on,
* after the dead time) through three series nmos 1.2 um (timing only, ~0.3 ns).  The ENH
* and FBA pmos only hold the node (those inputs never make the edge): minimum size.
XNAP1 PAB CK  VIN VIN sg13_hv_pmos w=1.5u l=0.40u
XNAP2 PAB ENH VIN VIN sg13_hv_pmos w=0.3u l=0.40u
XNAP3 PAB FBA VIN VIN sg13_hv_pmos w=0.3u l=0.40u
XNAN1 PAB CK  NAM1 VSS sg13_hv_nmos w=1.2u l=0.45u
XNAN2 NAM1 ENH NAM2 VSS sg13_hv_nmos w=1.2u l=0.45u
XNAN3 NAM2 FBA VSS VSS sg13_hv_nmos w=1.2u l=0.45u
* PBB = NAND3(CKN, ENH, FBB): as PAB; heavier load (slices' PBB, ~65 fF), pmos 2 um.
XNBP1 PBB CKN VIN VIN sg13_hv_pmos w=2u l=0.40u
XNBP2 PBB ENH VIN VIN sg13_hv_pmos w=0.3u l=0.40u
XNBP3 PBB FBB VIN VIN sg13_hv_pmos w=0.3u l=0.40u
XNBN1 PBB CKN NBM1 VSS sg13_hv_nmos w=1.2u l=0.45u
XNBN2 NBM1 ENH NBM2 VSS sg13_hv_nmos w=1.2u l=0.45u
XNBN3 NBM2 FBB VSS VSS sg13_hv_nmos w=1.2u l=0.45u
* PA, PB output inverters: ~80 fF in about 0.4 ns (pmos 2 um ~2.2 kohm, nmos 1 um).
XPAP PA PAB VIN VIN sg13_hv_pmos w=2u l=0.40u
XPAN PA PAB VSS VSS sg13_hv_nmos w=1u l=0.45u
XPBP PB PBB VIN VIN sg13_hv_pmos w=2u l=0.40u
XPBN PB PBB VSS VSS sg13_hv_nmos w=1u l=0.45u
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
