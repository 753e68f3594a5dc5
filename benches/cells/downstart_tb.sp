* downstart_tb: one down cell from rest (V13, every CT and CB at 0 V), 4 slices on at 30 MHz,
* two cout cells on V13 as at the top level, no load, and S3ON13 as the controller gives it: low
* (only each slice's weak S3 closes) until t_s3 (0.4 us, when V13 stands at 1.26 to 1.30 V at
* the three corners), then high, as the controller raises it on its first high step.
* The clocks, enables and S3ON13 come from 50 ohm sources through kit buffers and level
* shifters as in downcell_tb. Prints the lowest V(CB) of the 8 slices while S3 is weak
* (cb_min_weak_mv) and after (cb_min_full_mv), and V13 at t_s3 and at the end.
* The startup bench's junction figure (startup_cb_min) is the whole converter's; this deck
* gives the cell's own at a cost of about 2 minutes a corner.
.param tper=33.333n
VVIN vin_s 0 dc {vdd}
RVIN vin_s vin_l 1
LVIN vin_l vin 1n
VVL vl_s 0 dc {vlogic}
RVL vl_s vl 1
* clocks and enables (VDDL level), each through a kit buffer into its ls_hv
VCKA cka_s 0 pulse(0 {vlogic} 10n 100p 100p {tper/2-0.1n} {tper})
VCKB ckb_s 0 pulse(0 {vlogic} {10n+tper/4} 100p 100p {tper/2-0.1n} {tper})
VEN  en_s  0 pwl(0 0 2n 0 2.1n {vlogic})
VSL  sl_s  0 pwl(0 0 2n 0 2.1n {vlogic})
RCKA cka_s cka_b 50
RCKB ckb_s ckb_b 50
REN  en_s  en_b  50
RSL  sl_s  sl_b  50
VSLK slk_b 0 dc {k4 > 0.5 ? vlogic : 0}
.param k4=1 t_s3=0.4u
.csparam t_s3={t_s3}
XBA cka_l cka_b vl 0 sg13g2_buf_1
XBB ckb_l ckb_b vl 0 sg13g2_buf_1
XBE en_l  en_b  vl 0 sg13g2_buf_1
XBS1 sl1_l sl_b vl 0 sg13g2_buf_1
XBS2 sl2_l slk_b vl 0 sg13g2_buf_1
XBS3 sl3_l slk_b vl 0 sg13g2_buf_1
XBS4 sl4_l slk_b vl 0 sg13g2_buf_1
XLA vl vin 0 cka_l cka ls_hv
XLB vl vin 0 ckb_l ckb ls_hv
XLE vl vin 0 en_l  enh ls_hv
XLS1 vl vin 0 sl1_l sl1 ls_hv
XLS2 vl vin 0 sl2_l sl2 ls_hv
XLS3 vl vin 0 sl3_l sl3 ls_hv
XLS4 vl vin 0 sl4_l sl4 ls_hv
* S3ON13 as the controller gives it (low until V13 has reached its target, here at t_s3),
* through a kit buffer, the top level's inverter and level shifter
VS3 s3_s 0 pwl(0 0 {t_s3} 0 {t_s3+100p} {vlogic})
RS3 s3_s s3_b 50
XBS3ON s3on s3_b vl 0 sg13g2_buf_1
XIS3 s3off s3on vl 0 sg13g2_inv_1
XLD vl vin 0 s3off s3offh ls_hv
XNO vin 0 cka ckb enh pa1 pa1b pb1 pb1b pa2 pa2b pb2 pb2b nonoverlap
* phase 1 slices
XS11 vin v13 0 ct11 cb11 pa1 pa1b pb1 pb1b sl1 s3offh sw_down
XS12 vin v13 0 ct12 cb12 pa1 pa1b pb1 pb1b sl2 s3offh sw_down
XS13 vin v13 0 ct13 cb13 pa1 pa1b pb1 pb1b sl3 s3offh sw_down
XS14 vin v13 0 ct14 cb14 pa1 pa1b pb1 pb1b sl4 s3offh sw_down
XF11 ct11 cb11 0 cfly_down
XF12 ct12 cb12 0 cfly_down
XF13 ct13 cb13 0 cfly_down
XF14 ct14 cb14 0 cfly_down
* phase 2 slices
XS21 vin v13 0 ct21 cb21 pa2 pa2b pb2 pb2b sl1 s3offh sw_down
XS22 vin v13 0 ct22 cb22 pa2 pa2b pb2 pb2b sl2 s3offh sw_down
XS23 vin v13 0 ct23 cb23 pa2 pa2b pb2 pb2b sl3 s3offh sw_down
XS24 vin v13 0 ct24 cb24 pa2 pa2b pb2 pb2b sl4 s3offh sw_down
XF21 ct21 cb21 0 cfly_down
XF22 ct22 cb22 0 cfly_down
XF23 ct23 cb23 0 cfly_down
XF24 ct24 cb24 0 cfly_down
* output capacitor and load
XCO v13 0 cout
XCO2 v13 0 cout

.ic v(v13)=0 v(ct11)=0 v(cb11)=0 v(ct12)=0 v(cb12)=0 v(ct13)=0 v(cb13)=0 v(ct14)=0 v(cb14)=0 v(ct21)=0 v(cb21)=0 v(ct22)=0 v(cb22)=0 v(ct23)=0 v(cb23)=0 v(ct24)=0 v(cb24)=0
.control
save v(v13) v(cb11) v(cb21) v(cb12) v(cb13) v(cb14) v(cb22) v(cb23) v(cb24) v(s3offh)
tran 0.5n 0.8u uic 0 0.05n
let cbm = v(cb11)
let cbm = (cbm < v(cb12)) ? cbm : v(cb12)
let cbm = (cbm < v(cb13)) ? cbm : v(cb13)
let cbm = (cbm < v(cb14)) ? cbm : v(cb14)
let cbm = (cbm < v(cb21)) ? cbm : v(cb21)
let cbm = (cbm < v(cb22)) ? cbm : v(cb22)
let cbm = (cbm < v(cb23)) ? cbm : v(cb23)
let cbm = (cbm < v(cb24)) ? cbm : v(cb24)
meas tran cbweak min cbm from=0 to=$&t_s3
meas tran cbfull min cbm from=$&t_s3 to=0.8u
meas tran v13rel find v(v13) at=$&t_s3
meas tran v13end find v(v13) at=0.8u
let cbw = cbweak*1e3
let cbf = cbfull*1e3
echo "cb_min_weak_mv = $&cbw"
echo "cb_min_full_mv = $&cbf"
echo "v13_at_release_v = $&v13rel"
echo "v13_end_v = $&v13end"
rusage all
.endc
.end
