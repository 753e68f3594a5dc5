* div13: rhigh divider 1.3 V -> 0.8 V (8/13) on V13, with speed-up capacitors and the
* reference replica for the comparator's INN.
* Unit: rhigh w 0.5 u, l 108 u, about 320 kohm at tt, the same unit as div20, each drawn on its
* own (bn on VSS). Thirteen units: 4.2 Mohm, 0.31 uA at tt, 0.48 uA at fast_hot.
* Thevenin source at the tap: 5 Ru || 8 Ru = 3.08 Ru (~985 kohm).
* Speed-up: CT across the top five units, CB from the tap to VSS, CT x 5 Ru = CB_total x 8 Ru.
* CB_total = CB + about 60 fF of other tap load (cal_mux's gates and the comparator's
* sampling switch, the units' own plate capacitance, wire), 500 fF in all.
* Replica: VREF reaches REFR through 3 Ru (2.5% below the tap's 3.08 Ru; only the time
* constant of the kickback recovery depends on it) and sees CR = CT + CB; cal_mux gives INN
* the same gate and hold capacitor as INP.
.subckt div13 TOP TAP REFR VREF VSS
XR1 TOP N1 VSS rhigh w=0.5e-6 l=108e-6
XR2 N1 N2 VSS rhigh w=0.5e-6 l=108e-6
XR3 N2 N3 VSS rhigh w=0.5e-6 l=108e-6
XR4 N3 N4 VSS rhigh w=0.5e-6 l=108e-6
XR5 N4 TAP VSS rhigh w=0.5e-6 l=108e-6
XR6 TAP N6 VSS rhigh w=0.5e-6 l=108e-6
XR7 N6 N7 VSS rhigh w=0.5e-6 l=108e-6
XR8 N7 N8 VSS rhigh w=0.5e-6 l=108e-6
XR9 N8 N9 VSS rhigh w=0.5e-6 l=108e-6
XR10 N9 N10 VSS rhigh w=0.5e-6 l=108e-6
XR11 N10 N11 VSS rhigh w=0.5e-6 l=108e-6
XR12 N11 N12 VSS rhigh w=0.5e-6 l=108e-6
XR13 N12 VSS VSS rhigh w=0.5e-6 l=108e-6
* CT 800 fF (23.1 um square MIM), top plate on the tap, bottom plate on the rail
XCT TAP TOP cap_cmim w=23.1e-6 l=23.1e-6
* estimate of CT's bottom-plate-to-substrate capacitance (about 0.03 fF/um2)
XCPT TOP VSS cparasitic c=16e-15
* CB 290 fF (13.9 um square MIM) from the tap to VSS; cal_mux adds 150 fF (its CI)
XCB TAP VSS cap_cmim w=13.9e-6 l=13.9e-6
* replica: 3 Ru and CR 1090 fF (27.0 um square) = CT + CB: INN's gate and cal_mux's CN sit
* behind a gate on REFR as the INP gate and CI do on the tap, so they pair off
XRR1 VREF NR1 VSS rhigh w=0.5e-6 l=108e-6
XRR2 NR1 NR2 VSS rhigh w=0.5e-6 l=108e-6
XRR3 NR2 REFR VSS rhigh w=0.5e-6 l=108e-6
XCR REFR VSS cap_cmim w=27.0e-6 l=27.0e-6
.ends div13
