* cfly_down: flying capacitor of one down-cell slice, 12 pF, cap_cmim.
* Top plate (TopMetal1, PLUS) on CT, lower plate (Metal5, MINUS) on CB, so the plate with
* the larger coupling to the substrate swings only between VSS and V13.
.subckt cfly_down CT CB VSS
* Two 63.25 um squares: 2 x 4000 um2 x 1.5 fF/um2 = 12.0 pF, the slow-switching limit of
* the slice at 30 MHz (each square inside the kit's 7 to 75 um range for w and l).
XC1 CT CB cap_cmim w=63.25u l=63.25u
XC2 CT CB cap_cmim w=63.25u l=63.25u
* Lower-plate-to-substrate capacitance: estimate.  Metal5 area capacitance to substrate in
* the kit's Magic extraction rules, 7.1 aF/um2, over 8000 um2 = 57 fF, plus the plate edges
* and the CB strap: 70 fF.  Extraction replaces this estimate once the slice is drawn.
XCBP CB VSS cparasitic c=70f
.ends cfly_down
