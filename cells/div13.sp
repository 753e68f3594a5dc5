* div13: rhigh divider 1.3 V -> 0.8 V (8/13) on V13, with speed-up capacitors and the
* reference replica for the comparator's INN.
* Unit: rhigh w 0.5 u, l 36.1 u, about 107 kohm at tt, each drawn on its own (bn on VSS).
* Thirteen units: 1.39 Mohm; 0.86 uA at tt, 1.30 uA at fast_hot (div_tb), inside the 2 uA budget.
* Thevenin source at the tap: 5 Ru || 8 Ru = 3.08 Ru (~330 kohm). The unit is a third of
* div20's so that, with the speed-up capacitors below, the tap's time constant is div20's
* (330 kohm x 1.17 pF = 385 kohm x 1.0 pF, 0.38 us at tt): a charge the tap takes recovers as
* fast on both rails. A third of the length rather than three of div20's units in parallel:
* each unit's own plate capacitance (about 5 fF an end) on the string's inner nodes makes the
* tap lag a fast rail step, and a shorter unit has less of it.
* Speed-up: CT across the top five units, CB_total from the tap to VSS, CT x 5 = CB_total x 8.
* CB_total counts every capacitance on the tap: CB, the comparator's 150 fF hold capacitor
* (joined through cal_mux while it samples; counted whole, the ratio holds across each sample)
* and about 60 fF by estimate of cal_mux's and the sampling switch's junctions, the units'
* plate capacitance and wire: 450 fF in all, CT 720 fF.
* Replica: VREF reaches REFR through 3 Ru (2.5% below the tap's 3.08 Ru) and sees CR = CT + CB;
* INN's gate and hold capacitor sit on REFR as INP's do on the tap.
.subckt div13 TOP TAP REFR VREF VSS
XR1 TOP N1 VSS rhigh w=0.5e-6 l=36.1e-6
XR2 N1 N2 VSS rhigh w=0.5e-6 l=36.1e-6
XR3 N2 N3 VSS rhigh w=0.5e-6 l=36.1e-6
XR4 N3 N4 VSS rhigh w=0.5e-6 l=36.1e-6
XR5 N4 TAP VSS rhigh w=0.5e-6 l=36.1e-6
XR6 TAP N6 VSS rhigh w=0.5e-6 l=36.1e-6
XR7 N6 N7 VSS rhigh w=0.5e-6 l=36.1e-6
XR8 N7 N8 VSS rhigh w=0.5e-6 l=36.1e-6
XR9 N8 N9 VSS rhigh w=0.5e-6 l=36.1e-6
XR10 N9 N10 VSS rhigh w=0.5e-6 l=36.1e-6
XR11 N10 N11 VSS rhigh w=0.5e-6 l=36.1e-6
XR12 N11 N12 VSS rhigh w=0.5e-6 l=36.1e-6
XR13 N12 VSS VSS rhigh w=0.5e-6 l=36.1e-6
* CT 720 fF (21.9 um square MIM), top plate on the tap, bottom plate on the rail
XCT TAP TOP cap_cmim w=21.9e-6 l=21.9e-6
* estimate of CT's bottom-plate-to-substrate capacitance (about 0.03 fF/um2)
XCPT TOP VSS cparasitic c=14e-15
* CB 240 fF (12.65 um square MIM) from the tap to VSS: 450 fF less the hold capacitor and 60 fF
XCB TAP VSS cap_cmim w=12.65e-6 l=12.65e-6
* replica: 3 Ru and CR 960 fF (25.3 um square) = CT + CB
XRR1 VREF NR1 VSS rhigh w=0.5e-6 l=36.1e-6
XRR2 NR1 NR2 VSS rhigh w=0.5e-6 l=36.1e-6
XRR3 NR2 REFR VSS rhigh w=0.5e-6 l=36.1e-6
XCR REFR VSS cap_cmim w=25.3e-6 l=25.3e-6
.ends div13
