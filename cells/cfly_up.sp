* cfly_up: flying capacitor of one up-cell slice, 9.1 pF at CT-CB 1.0..1.3 V, sg13_hv_svaricap.
* Gates (G1, G2) on CT, n-well (W) on CB: with the gate above the well the n-poly/n-well
* varactor is in accumulation (flat band about -0.04 V), so C stays near Cox over the
* operating swing.
* 9.1 pF, not the first cut's 6 pF: the cell's output resistance was mostly the flying
* capacitor's (slow-switching limit); with 1.5x the capacitance the switches of sw_up are
* 0.6x as wide for a lower output resistance at the same 30 MHz (upcell_tb, tt: 163 ohm
* against 201 ohm), and the gate drive falls with them.
* bn (the kit's substrate-diode terminal) is tied to the well (CB), not to VSS.  Cause: the
* kit's dsubw has vj 0.1 V, and its temperature update takes the junction potential through
* zero between 50 and 55 C; above that its depletion capacitance is NaN at any reverse bias
* larger than |vj(T)| (a one-off operating point of one unit, bn on VSS, well at 1.3 V:
* cd 37 fF at 50 C, NaN at 55, 60 and 85 C; at 0 V bias finite at every temperature).  With
* bn on the well the diode sits at zero bias at every temperature and in every state,
* floating or driven; the bottom plate it would have modelled is the named estimate XCBP.
* Floating CT/CB (every switch open, as in calibration) are not what sets the time step:
* 300 ns with all up slices idle took 2935 accepted points with these varactors and 3025
* with MIM capacitors in their place (trap reltol 1e-3, tt; 3097 at fast_hot, no stop).
* Simulation cost: one unit is about 19 us a Newton iteration (two mosvar, the diode, the
* well's behavioural resistor), nearly three kit MOS; 12 units are most of a slice's cost.
.subckt cfly_up CT CB VSS
* Largest unit of the kit's range (w 9.74 um, l 0.8 um, Nx 10: 2 x 10 gates of 7.8 um2),
* about 0.76 pF at 1.0..1.3 V; 12 in parallel for 9.1 pF.  One instance each: ngspice's
* subcircuit m does not scale the kit's varactor (an OSDI device) inside.
XCV1 CT CB CT CB sg13_hv_svaricap w=9.74u l=0.8u Nx=10
XCV2 CT CB CT CB sg13_hv_svaricap w=9.74u l=0.8u Nx=10
XCV3 CT CB CT CB sg13_hv_svaricap w=9.74u l=0.8u Nx=10
XCV4 CT CB CT CB sg13_hv_svaricap w=9.74u l=0.8u Nx=10
XCV5 CT CB CT CB sg13_hv_svaricap w=9.74u l=0.8u Nx=10
XCV6 CT CB CT CB sg13_hv_svaricap w=9.74u l=0.8u Nx=10
XCV7 CT CB CT CB sg13_hv_svaricap w=9.74u l=0.8u Nx=10
XCV8 CT CB CT CB sg13_hv_svaricap w=9.74u l=0.8u Nx=10
XCV9 CT CB CT CB sg13_hv_svaricap w=9.74u l=0.8u Nx=10
XCV10 CT CB CT CB sg13_hv_svaricap w=9.74u l=0.8u Nx=10
XCV11 CT CB CT CB sg13_hv_svaricap w=9.74u l=0.8u Nx=10
XCV12 CT CB CT CB sg13_hv_svaricap w=9.74u l=0.8u Nx=10
* Bottom plate (n-well to p-substrate, CB to VSS): estimate.  The kit's varactor diode
* parameters (cjp 1.12 nF/m over the well edge, 47 um a unit) give about 37 fF a unit at
* 1.3 V reverse bias, 450 fF for 12 (5% of C_fly); an area estimate (0.07 fF/um2 over
* 1650 um2 plus edge) gives 210 fF.  The larger is kept; extraction replaces it.
XCBP CB VSS cparasitic c=450f
.ends cfly_up
