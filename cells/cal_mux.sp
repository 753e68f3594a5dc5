* cal_mux: comparator input and clock selection, VDDL domain.
* INP = DIV (divider tap) while CAL is low, REFR (the reference replica) while CAL is high:
* two lv transmission gates at ~0.8 V, conducting in both directions (the comparator's
* kickback returns through them). At 0.8 V the pmos carries most of the conductance
* (|Vgs| 0.8 V against 0.4 V for the nmos), so it is the wider device.
* CKC = CKM (the cell's mid tap) while CKSEL is low, CLK while CKSEL is high: the kit's
* mux2 cell, whose two paths have equal delay.
.subckt cal_mux VDDL VSS CAL DIV REFR INP CKSEL CKM CLK CKC
* CAL inverted for the gates
XI1 CALB CAL VDDL VSS sg13g2_inv_1
* DIV -> INP on while CAL is low: nmos gate CALB, pmos gate CAL.
* w 2 / 1 um pmos/nmos, l 0.13: ~3 kohm at 0.8 V, beside the tap's ~0.3-0.7 Mohm source
* and its 0.2-0.4 pF it adds a ~1 ns pole, well inside the half ring period.
XN1 DIV CALB INP VSS sg13_lv_nmos w=1u l=0.13u
XP1 DIV CAL INP VDDL sg13_lv_pmos w=2u l=0.13u
* REFR -> INP on while CAL is high (same sizes, so INP sees the same gate both ways).
XN2 REFR CAL INP VSS sg13_lv_nmos w=1u l=0.13u
XP2 REFR CALB INP VDDL sg13_lv_pmos w=2u l=0.13u
* clock select
XM1 CKC CKM CLK CKSEL VDDL VSS sg13g2_mux2_1
.ends cal_mux
