* cfly_down: flying capacitor of one down-cell slice, 6 pF, cap_cmim.
* Top plate (TopMetal1, PLUS) on CT, lower plate (Metal5, MINUS) on CB, so the plate with
* the larger coupling to the substrate swings only between VSS and V13.
.subckt cfly_down CT CB VSS
* Two 44.72 um squares: 2 x 2000 um2 x 1.5 fF/um2 = 6.0 pF (two devices keep each plate
* near the generator's usual size; one device a plate would do as well).
XC1 CT CB cap_cmim w=44.72u l=44.72u
XC2 CT CB cap_cmim w=44.72u l=44.72u
* Lower-plate-to-substrate capacitance: estimate.  Metal5 area capacitance to substrate in
* the kit's Magic extraction rules, 7.1 aF/um2, over 4000 um2 = 28 fF, plus the plate edges
* and the CB strap: 35 fF.  Extraction replaces this estimate once the slice is drawn.
XCBP CB VSS cparasitic c=35f
.ends cfly_down
