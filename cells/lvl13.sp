* lvl13: V13 level detector, VDDL domain. LVL is high once V13 stands above about 1.15 V (rising
* trip 1.160 / 1.163 / 1.145 V at tt / slow_cold / fast_hot, benches/cells/lvl_tb.sp) and low while
* V13 is low, as from rest; with the controller's S3ON13 it lets the down cell's S3 close whole
* as soon as V13 has risen, also where the controller has not yet read it (a bench or a
* re-enable that begins with V13 charged, under load).
.subckt lvl13 V13 VDDL VSS LVL
* MN: hv nmos (V13 reaches 1.35 V, over an lv gate's 1.2 V); narrow and l 3 um, so that it
*     carries the load's current only well above its Vt: the trip sits near 1.15 V, above the
*     V13 at which closing the whole S3 still pulls CB 200 mV below VSS in the cell alone
*     (0.87 V at fast_hot, downstart_tb).
XMN D V13 VSS VSS sg13_hv_nmos w=0.3u l=3u
* MP: lv pmos load, gate on VSS: 1.8 to 2.4 uA from VDDL while V13 is up (lvl_tb, three corners);
*     a weaker load (0.15 / 10 um) put the trip at 0.80 to 0.94 V (a DC sweep of the pair alone).
XMP D VSS VDDL VDDL sg13_lv_pmos w=0.15u l=3u
* output: a kit inverter, LVL high while D is low
XI LVL D VDDL VSS sg13g2_inv_1
.ends lvl13
