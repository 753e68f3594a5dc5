* cfly_up: flying capacitor of one up-cell slice, 6 pF at CT-CB 1.0..1.3 V, sg13_hv_svaricap.
* Gates (G1, G2) on CT, n-well (W) on CB: with the gate above the well the n-poly/n-well
* varactor is in accumulation (flat band about -0.04 V), so C stays near Cox over the
* operating swing.  bn is tied to the well (CB), not to VSS: the kit's well-to-bn diode
* (vj 0.1 V) returns NaN in AC and stops the transient at 60 C and above, so the bottom
* plate is carried by the named estimate XCBP below instead.
.subckt cfly_up CT CB VSS
* Largest unit of the kit's range (w 9.74 um, l 0.8 um, Nx 10: 2 x 10 gates of 7.8 um2),
* about 0.76 pF at 1.0..1.3 V; 8 in parallel for 6 pF.  One instance each: ngspice's
* subcircuit m does not scale the kit's varactor (an OSDI device) inside.
XCV1 CT CB CT CB sg13_hv_svaricap w=9.74u l=0.8u Nx=10
XCV2 CT CB CT CB sg13_hv_svaricap w=9.74u l=0.8u Nx=10
XCV3 CT CB CT CB sg13_hv_svaricap w=9.74u l=0.8u Nx=10
XCV4 CT CB CT CB sg13_hv_svaricap w=9.74u l=0.8u Nx=10
XCV5 CT CB CT CB sg13_hv_svaricap w=9.74u l=0.8u Nx=10
XCV6 CT CB CT CB sg13_hv_svaricap w=9.74u l=0.8u Nx=10
XCV7 CT CB CT CB sg13_hv_svaricap w=9.74u l=0.8u Nx=10
XCV8 CT CB CT CB sg13_hv_svaricap w=9.74u l=0.8u Nx=10
* Bottom plate (n-well to p-substrate, CB to VSS): estimate.  The kit's varactor diode
* parameters (cjp 1.12 nF/m over the well edge, 47 um a unit) give about 37 fF a unit at
* 1.3 V reverse bias, 300 fF for 8 (5% of C_fly); an area estimate (0.07 fF/um2 over
* 1100 um2 plus edge) gives 140 fF.  The larger is kept; extraction replaces it.
XCBP CB VSS cparasitic c=300f
.ends cfly_up
