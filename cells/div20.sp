* div20: rhigh divider 2.0 V -> 0.8 V (2/5) on V20, with speed-up capacitors and the
* reference replica for the comparator's INN.
* Unit: rhigh w 0.5 u, l 108 u, about 320 kohm at tt (1360 ohm/sq); one unit size in both
* dividers, each unit drawn on its own (bn on VSS). Five units: 1.6 Mohm, 1.25 uA at tt;
* at fast_hot (bcs, 85 C: about 0.65 x R) 1.9 uA, inside the 2 uA budget.
* Thevenin source at the tap: 3 Ru || 2 Ru = 1.2 Ru (~385 kohm).
* Speed-up: CT across the top three units and CB_total from the tap to VSS hold the resistors'
* ratio (CT x 3 Ru = CB_total x 2 Ru), so the tap follows the rail at once. CB_total counts
* every capacitance on the tap: CB, the comparator's 150 fF hold capacitor (joined to the tap
* through cal_mux while the comparator samples; counted whole, the ratio holds across each
* sample, since the hold capacitor rejoins at the tap's value when it last left), and about
* 60 fF by estimate of cal_mux's and the sampling switch's junctions, the units' own plate
* capacitance and wire: 600 fF in all. Tap time constant 1.2 Ru x 1.0 pF = 0.38 us at tt;
* div13 is sized to the same.
* Replica: VREF reaches REFR through 1.2 Ru (one unit and five in parallel) and sees CR =
* CT + CB; INN's gate in cal_mux and the comparator's INN hold capacitor sit on REFR as INP's
* do on the tap, so the comparator's kickback and sampling meet the same R and C on both.
.subckt div20 TOP TAP REFR VREF VSS
XR1 TOP N1 VSS rhigh w=0.5e-6 l=108e-6
XR2 N1 N2 VSS rhigh w=0.5e-6 l=108e-6
XR3 N2 TAP VSS rhigh w=0.5e-6 l=108e-6
XR4 TAP N4 VSS rhigh w=0.5e-6 l=108e-6
XR5 N4 VSS VSS rhigh w=0.5e-6 l=108e-6
* CT 400 fF (16.3 um square MIM): top plate on the tap, bottom plate on the rail, so the
* bottom plate's substrate capacitance loads the rail, not the tap.
XCT TAP TOP cap_cmim w=16.3e-6 l=16.3e-6
* estimate of CT's bottom-plate-to-substrate capacitance (about 0.03 fF/um2)
XCPT TOP VSS cparasitic c=8e-15
* CB 390 fF (16.1 um square MIM) from the tap to VSS: 600 fF less the hold capacitor and 60 fF
XCB TAP VSS cap_cmim w=16.1e-6 l=16.1e-6
* replica: 1.2 Ru and CR 790 fF (22.9 um square) = CT + CB
XRR1 VREF NR VSS rhigh w=0.5e-6 l=108e-6
XRR2 NR REFR VSS rhigh w=0.5e-6 l=108e-6
XRR3 NR REFR VSS rhigh w=0.5e-6 l=108e-6
XRR4 NR REFR VSS rhigh w=0.5e-6 l=108e-6
XRR5 NR REFR VSS rhigh w=0.5e-6 l=108e-6
XRR6 NR REFR VSS rhigh w=0.5e-6 l=108e-6
XCR REFR VSS cap_cmim w=22.9e-6 l=22.9e-6
.ends div20
