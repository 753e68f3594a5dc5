* nonoverlap: two-phase non-overlap generator for both phases of one cell, VIN domain.
* Phase n (1 from CKA, 2 from CKB): PAn high while CKx is high, PBn while it is low, never
* together; ENH low forces PAn = PBn = low. Dead time 1 to 3 ns at every corner: measured
* 1.37 to 1.84 ns, gate gap at least 1.34 ns (benches/cells/nonoverlap_tb.sp, three corners).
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
