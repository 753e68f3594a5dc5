* cal_mux: comparator input and clock selection, VDDL domain.
* INP = DIV (divider tap) while CAL is low, REFR (the reference replica) while CAL is high:
* two lv transmission gates at ~0.8 V, conducting in both directions (the comparator's
* kickback returns through them). At 0.8 V the pmos carries most of the conductance
* (|Vgs| 0.8 V against 0.4 V for the nmos), so it is the wider device.
* INN = REFR through the same path: one gate held closed, one identical gate held open
* beside it and the same CI, so both comparator inputs see the same gate resistance,
* junction and capacitance, and the sampling charge is alike on both. With INN straight on
* REFR the kickback read as 28.6 mV of offset (benches/cells/comparator_tb.sp, tt, schematic,
* before this path and before the comparator sampled its inputs).
* CKC = CKM (the cell's mid tap) while CKSEL is low, CLK while CKSEL is high: the kit's
* mux2 cell, whose two paths have equal delay.
.subckt cal_mux VDDL VSS CAL DIV REFR INP INN CKSEL CKM CLK CKC
* CAL inverted for the gates
XI1 CALB CAL VDDL VSS sg13g2_inv_1
* DIV -> INP on while CAL is low: nmos gate CALB, pmos gate CAL.
* w 6 / 3 um pmos/nmos, l 0.13: ~1 kohm at 0.8 V. The comparator samples INP onto its own
* hold capacitor (150 fF) each time it is reset; CI keeps that sampling charge local, so the
* tap and REFR see only a small, decision-independent share of it. (Before the comparator
* sampled its inputs, its pair's gates sat on INP: with INP alone on the gate, the kickback
* pulled it down 170 mV, benches/cells/comparator_tb.sp, tt, first cut.) Calibration meets
* the same gate and CI.
XN1 DIV CALB INP VSS sg13_lv_nmos w=3u l=0.13u
XP1 DIV CAL INP VDDL sg13_lv_pmos w=6u l=0.13u
* REFR -> INP on while CAL is high (same sizes, so INP sees the same gate both ways).
XN2 REFR CAL INP VSS sg13_lv_nmos w=3u l=0.13u
XP2 REFR CALB INP VDDL sg13_lv_pmos w=6u l=0.13u
* CI: 150 fF MIM (10 um square), the local source of the comparator's sampling charge; it is
* part of the divider tap's bottom capacitance (div20, div13 count it).
XCI INP VSS cap_cmim w=10e-6 l=10e-6
* REFR -> INN: XN3/XP3 always closed (gates on the rails), XN4/XP4 always open, the same
* sizes as XN1/XP1 and XN2/XP2, so INN carries INP's gate resistance and junctions.
XN3 REFR VDDL INN VSS sg13_lv_nmos w=3u l=0.13u
XP3 REFR VSS INN VDDL sg13_lv_pmos w=6u l=0.13u
XN4 REFR VSS INN VSS sg13_lv_nmos w=3u l=0.13u
XP4 REFR VDDL INN VDDL sg13_lv_pmos w=6u l=0.13u
* CN: 150 fF MIM, INN's copy of CI (REFR's replica capacitance in div20/div13 counts it).
XCN INN VSS cap_cmim w=10e-6 l=10e-6
* clock select
XM1 CKC CKM CLK CKSEL VDDL VSS sg13g2_mux2_1
.ends cal_mux
