* nonoverlap: two-phase non-overlap generator for both phases of one cell, VIN domain.
* Phase n (1 from CKA, 2 from CKB): PAn high while CKx is high (charge), PBn high while
* CKx is low (discharge); PAnB/PBnB are their complements.  PAn and PBn are never high
* together: each side's NAND3 waits for the other side's complement, taken through two
* delay inverters, so the dead time is three loaded gate delays plus the two delay stages
* (target 1 to 3 ns at every corner).  ENH low forces PAn = PBn = low (all switches open).
* Outputs drive 4 slices' driver inputs: PA ~100 fF (4 x up-cell NAND inputs), PB and PBB
* ~60 fF, PAB ~40 fF, each plus an estimated wire load of 20 fF inside the slices' row.
.subckt nonoverlap VIN VSS CKA CKB ENH PA1 PA1B PB1 PB1B PA2 PA2B PB2 PB2B
X1 VIN VSS CKA ENH PA1 PA1B PB1 PB1B nonoverlap_phase
X2 VIN VSS CKB ENH PA2 PA2B PB2 PB2B nonoverlap_phase
.ends nonoverlap

* one phase of nonoverlap (a private helper of this file)
.subckt nonoverlap_phase VIN VSS CK ENH PA PAB PB PBB
* CK inverted for the discharge side: small (drives one NAND3 input).
XCIP CKN CK VIN VIN sg13_hv_pmos w=1.5u l=0.40u
XCIN CKN CK VSS VSS sg13_hv_nmos w=0.8u l=0.45u
* NA = NAND3(CK, ENH, FBB): series nmos 2.4 um each (three in series ~1.9 kohm), parallel
* pmos 1.5 um; load is the PA output inverter (~25 fF).
XNAP1 NA CK  VIN VIN sg13_hv_pmos w=1.5u l=0.40u
XNAP2 NA ENH VIN VIN sg13_hv_pmos w=1.5u l=0.40u
XNAP3 NA FBB VIN VIN sg13_hv_pmos w=1.5u l=0.40u
XNAN1 NA  CK  NAM1 VSS sg13_hv_nmos w=2.4u l=0.45u
XNAN2 NAM1 ENH NAM2 VSS sg13_hv_nmos w=2.4u l=0.45u
XNAN3 NAM2 FBB VSS VSS sg13_hv_nmos w=2.4u l=0.45u
* NB = NAND3(CKN, ENH, FBA): as NA.
XNBP1 NB CKN VIN VIN sg13_hv_pmos w=1.5u l=0.40u
XNBP2 NB ENH VIN VIN sg13_hv_pmos w=1.5u l=0.40u
XNBP3 NB FBA VIN VIN sg13_hv_pmos w=1.5u l=0.40u
XNBN1 NB  CKN NBM1 VSS sg13_hv_nmos w=2.4u l=0.45u
XNBN2 NBM1 ENH NBM2 VSS sg13_hv_nmos w=2.4u l=0.45u
XNBN3 NBM2 FBA VSS VSS sg13_hv_nmos w=2.4u l=0.45u
* PA, PB output inverters: ~120 fF in about 0.3 ns (pmos 4 um ~1.1 kohm, nmos 2 um).
XPAP PA NA VIN VIN sg13_hv_pmos w=4u l=0.40u ng=2
XPAN PA NA VSS VSS sg13_hv_nmos w=2u l=0.45u
XPBP PB NB VIN VIN sg13_hv_pmos w=4u l=0.40u ng=2
XPBN PB NB VSS VSS sg13_hv_nmos w=2u l=0.45u
* PAB, PBB complement inverters: ~80 fF (pmos 3 um, nmos 1.5 um).
XABP PAB PA VIN VIN sg13_hv_pmos w=3u l=0.40u
XABN PAB PA VSS VSS sg13_hv_nmos w=1.5u l=0.45u
XBBP PBB PB VIN VIN sg13_hv_pmos w=3u l=0.40u
XBBN PBB PB VSS VSS sg13_hv_nmos w=1.5u l=0.45u
* dead-time delay: two minimum inverters with l 1.9 um from each complement to the other
* side's NAND3.  With l 1 um the dead time was 0.94 ns at tt, under the 1 ns floor; l 2.5 um
* gave 2.3-2.5 ns; l 1.9 um gives 1.66-1.90 ns at tt, at the switch gates 1.44 ns or more
* (benches/cells/nonoverlap_tb.sp, schematic).
XDA1P DA1 PAB VIN VIN sg13_hv_pmos w=0.6u l=1.9u
XDA1N DA1 PAB VSS VSS sg13_hv_nmos w=0.3u l=1.9u
XDA2P FBA DA1 VIN VIN sg13_hv_pmos w=0.6u l=1.9u
XDA2N FBA DA1 VSS VSS sg13_hv_nmos w=0.3u l=1.9u
XDB1P DB1 PBB VIN VIN sg13_hv_pmos w=0.6u l=1.9u
XDB1N DB1 PBB VSS VSS sg13_hv_nmos w=0.3u l=1.9u
XDB2P FBB DB1 VIN VIN sg13_hv_pmos w=0.6u l=1.9u
XDB2N FBB DB1 VSS VSS sg13_hv_nmos w=0.3u l=1.9u
* estimated wire load: each output runs along the 4 slices of its phase
XCWPA  PA  VSS cparasitic c=20f
XCWPAB PAB VSS cparasitic c=20f
XCWPB  PB  VSS cparasitic c=20f
XCWPBB PBB VSS cparasitic c=20f
.ends nonoverlap_phase
