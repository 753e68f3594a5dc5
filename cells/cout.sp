* cout: output capacitor of one rail (400 pF effective at 1.3 V and at 2.0 V), used on both
* V13 and V20.  An sg13_hv nmos in inversion: gate on RAIL, source, drain and bulk on VSS.
* At 1.3 V the gate is about 0.6 V above threshold, so C is near Cox (4.7 fF/um2) on both
* rails; the hv oxide takes the 2.0 V rail with margin.
.subckt cout RAIL VSS
* l 1 um: a shorter channel keeps C flat through the switching band (-3 dB near 70 MHz).
* At 30 MHz: 451 pF at 1.3 V, 462 pF at 2.0 V (1 MHz: 501/515 pF), 440 pF at 1.3 V at
* slow_cold (benches/cells/cfly_tb.sp, schematic).
* w 11000 um in 550 fingers of 20 um, 10 in parallel (not matched: m): 110000 um2 of gate,
* about 0.15 mm2 drawn (finger pitch 1.38 um per um of l).  Not one device of w 110 mm:
* the finger count stays inside what the kit's generator draws.
XMC VSS RAIL VSS VSS sg13_hv_nmos w=11000u l=1u ng=550 m=10
.ends cout
