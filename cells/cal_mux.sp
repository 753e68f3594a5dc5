* cal_mux: comparator input and clock selection, VDDL domain.
* INP = DIV (divider tap) while CALN is high (run), REFR (the reference replica) while CALN is
* low (calibration, and the reset state, which is also the operating point: CALN is CAL
* inverted at the controller's wrapper). Two lv transmission gates at ~0.8 V, conducting in
* both directions. INN = REFR through the same path, so both comparator inputs see the same
* gate resistance and junctions. INP and INN carry no capacitor of their own: what INP holds
* while it sits on REFR (its junctions and the comparator's hold capacitor) lands on the tap when
* CALN rises, so the tap's and the replica's capacitance sit in div20/div13, before the gates,
* where the comparator's sampling charge also meets them.
* CKC = CKM (the cell's mid tap) while CKSEL is low, CLK while CKSEL is high: the kit's mux2
* cell, whose two paths have equal delay.
.subckt cal_mux VDDL VSS CALN DIV REFR INP INN CKSEL CKM CLK CKC
* CAL = CALN inverted, for the gates
XI1 CAL CALN VDDL VSS sg13g2_inv_1
* DIV -> INP on while CALN is high: nmos gate CALN, pmos gate CAL. w 6 / 3 um pmos/nmos,
* l 0.13: ~1 kohm at 0.8 V; the pmos (|Vgs| 0.8 V against 0.4 V) does most of the conduction.
XN1 DIV CALN INP VSS sg13_lv_nmos w=3u l=0.13u
XP1 DIV CAL INP VDDL sg13_lv_pmos w=6u l=0.13u
* REFR -> INP on while CALN is low (same sizes, so INP sees the same gate both ways).
XN2 REFR CAL INP VSS sg13_lv_nmos w=3u l=0.13u
XP2 REFR CALN INP VDDL sg13_lv_pmos w=6u l=0.13u
* REFR -> INN: XN3/XP3 always closed (gates on the rails), XN4/XP4 always open, the same
* sizes as XN1/XP1 and XN2/XP2, so INN carries INP's gate resistance and junctions.
XN3 REFR VDDL INN VSS sg13_lv_nmos w=3u l=0.13u
XP3 REFR VSS INN VDDL sg13_lv_pmos w=6u l=0.13u
XN4 REFR VSS INN VSS sg13_lv_nmos w=3u l=0.13u
XP4 REFR VDDL INN VDDL sg13_lv_pmos w=6u l=0.13u
* clock select
XM1 CKC CKM CLK CKSEL VDDL VSS sg13g2_mux2_1
.ends cal_mux
