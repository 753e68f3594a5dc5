* cfly_up: flying capacitor of one up-cell slice, 9.1 pF at CT-CB 1.0..1.3 V, sg13_hv_svaricap.
* Gates on CT, n-well on CB: the n-poly/n-well varactor is in accumulation (flat band about
* -0.04 V), so C stays near Cox over the swing.  The kit's substrate-diode pin bn is tied to
* the well: its dsubw (vj 0.1 V) returns NaN above about 52 C when reverse biased, so the
* well-to-substrate bottom plate is the named estimate XCBP.
.subckt cfly_up CT CB VSS
* Largest unit of the kit's range (w 9.74 um, l 0.8 um, Nx 10), about 0.76 pF at 1.0..1.3 V;
* 12 in parallel for 9.1 pF (the slow-switching limit of the slice at 30 MHz).  One instance
* each: ngspice's subcircuit m does not scale the kit's varactor.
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
