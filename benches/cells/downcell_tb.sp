* downcell_tb: one down cell, open loop: 2 phases x 4 slices (sw_down + cfly_down), cout on
* V13, nonoverlap, ls_hv for CKA, CKB, EN and the 4 slice enables (each enable drives
* slice i of both phases).  VDDL-level quadrature clocks at 30 MHz from 50 ohm sources
* with 100 ps edges, through kit buffers (sg13g2_buf_1 on VDDL) as in the top level; all
* 4 slices on (k = 4); 1.5 mA load on V13.  VIN from 1 ohm + 1 nH, VDDL from 1 ohm.
* V13 starts at 1.38 V (near where it settles) so a short run reaches steady state.
* Prints, over the last 4 whole cycles (133 ns): v13_mean_v, v13_ripple_mv (peak to peak),
* v13_drift_mv (mean of the last 2 cycles minus the 2 before: settled if small),
* r_out_ohm ((VIN/2 - V13) / I), p_in_uw (VIN and VDDL), p_out_uw, efficiency_pct.
* Run time: "Total elapsed time" from rusage at the end of the log.
* Measured (tt, schematic, 12 pF slices): gear reltol 1e-4 (this deck's option): V13
* 1.4195 V, ripple 17.2 mV, r_out 153.4 ohm, efficiency 72.86%; 12784 accepted / 5315
* rejected points, 63386 iterations (178 points a power edge, 5.0 iterations a point).
* Looser tolerances on copies of this deck: gear reltol 1e-3: 1.4194 V, 16.5 mV, 153.4 ohm,
* 72.86%, 5571 points, 27724 iterations; trap reltol 1e-3: 1.4194 V, 14.4 mV (also with a
* 0.25 ns step cap), 153.4 ohm, 72.76%, 4216 points, 20800 iterations.  Mean, r_out and
* efficiency hold within 0.2% at either; the ripple does not (trap -16%, gear -4%), so the
* deck keeps reltol 1e-4 until the cause of that difference is known.
* Gear reltol 1e-3 on a copy, first-round drivers -> make-edge drivers halved with the
* smaller harness: V13 1.4194 -> 1.4152 V, ripple 16.5 -> 14.7 mV, r_out 153.4 -> 156.3 ohm,
* efficiency 72.86 -> 73.92%; 5571 -> 5395 accepted / 1943 -> 1864 rejected points, 27724
* -> 27131 iterations (5.0 a point both); 77 -> 75 points a power edge (72 edges in
* 600 ns; about 2 points a ns between edges are the 0.5 ns step cap); 1.7 ms an iteration
* (matrix load) both.
* S3 in two parts with a third driver (sw_down, seventh build; S3OFF low as in operation):
* V13 1.4144 V, ripple 15.3 mV, r_out 156.8 ohm, efficiency 73.23% against 1.4153 V, 15.0 mV,
* 156.2 ohm, 73.91% with the single S3 (this deck's options, tt).
.param tper=33.333n iload=1.5m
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
XBA cka_l cka_b vl 0 sg13g2_buf_1
XBB ckb_l ckb_b vl 0 sg13g2_buf_1
XBE en_l  en_b  vl 0 sg13g2_buf_1
XBS1 sl1_l sl_b vl 0 sg13g2_buf_1
XBS2 sl2_l sl_b vl 0 sg13g2_buf_1
XBS3 sl3_l sl_b vl 0 sg13g2_buf_1
XBS4 sl4_l sl_b vl 0 sg13g2_buf_1
XLA vl vin 0 cka_l cka ls_hv
XLB vl vin 0 ckb_l ckb ls_hv
XLE vl vin 0 en_l  enh ls_hv
XLS1 vl vin 0 sl1_l sl1 ls_hv
XLS2 vl vin 0 sl2_l sl2 ls_hv
XLS3 vl vin 0 sl3_l sl3 ls_hv
XLS4 vl vin 0 sl4_l sl4 ls_hv
XNO vin 0 cka ckb enh pa1 pa1b pb1 pb1b pa2 pa2b pb2 pb2b nonoverlap
* phase 1 slices
XS11 vin v13 0 ct11 cb11 pa1 pa1b pb1 pb1b sl1 0 sw_down
XS12 vin v13 0 ct12 cb12 pa1 pa1b pb1 pb1b sl2 0 sw_down
XS13 vin v13 0 ct13 cb13 pa1 pa1b pb1 pb1b sl3 0 sw_down
XS14 vin v13 0 ct14 cb14 pa1 pa1b pb1 pb1b sl4 0 sw_down
XF11 ct11 cb11 0 cfly_down
XF12 ct12 cb12 0 cfly_down
XF13 ct13 cb13 0 cfly_down
XF14 ct14 cb14 0 cfly_down
* phase 2 slices
XS21 vin v13 0 ct21 cb21 pa2 pa2b pb2 pb2b sl1 0 sw_down
XS22 vin v13 0 ct22 cb22 pa2 pa2b pb2 pb2b sl2 0 sw_down
XS23 vin v13 0 ct23 cb23 pa2 pa2b pb2 pb2b sl3 0 sw_down
XS24 vin v13 0 ct24 cb24 pa2 pa2b pb2 pb2b sl4 0 sw_down
XF21 ct21 cb21 0 cfly_down
XF22 ct22 cb22 0 cfly_down
XF23 ct23 cb23 0 cfly_down
XF24 ct24 cb24 0 cfly_down
* output capacitor and load
XCO v13 0 cout
ILD v13 0 {iload}
.ic v(v13)=1.38
.option reltol=1e-4
.control
save v(v13) v(vin) i(lvin) i(vvl) v(vl)
tran 0.5n 600n uic
let t1 = 600n - 1n
let t0 = t1 - 4*33.333n
let tm = t1 - 2*33.333n
meas tran v13m avg v(v13) from=$&t0 to=$&t1
meas tran v13a avg v(v13) from=$&t0 to=$&tm
meas tran v13b avg v(v13) from=$&tm to=$&t1
meas tran v13pp pp v(v13) from=$&t0 to=$&t1
let pin_v = v(vin)*i(lvin)
let pin_l = -v(vl)*i(vvl)
meas tran pv avg pin_v from=$&t0 to=$&t1
meas tran pl avg pin_l from=$&t0 to=$&t1
meas tran vinm avg v(vin) from=$&t0 to=$&t1
let ripple = v13pp*1e3
let drift = (v13b-v13a)*1e3
let pout = v13m*1.5e-3
let pin = pv + pl
let eff = 100*pout/pin
let rout = (vinm/2 - v13m)/1.5e-3
let pinu = pin*1e6
let poutu = pout*1e6
let plu = pl*1e6
echo "v13_mean_v = $&v13m"
echo "v13_ripple_mv = $&ripple"
echo "v13_drift_mv = $&drift"
echo "r_out_ohm = $&rout"
echo "p_in_uw = $&pinu"
echo "p_vddl_uw = $&plu"
echo "p_out_uw = $&poutu"
echo "efficiency_pct = $&eff"
rusage all
.endc
.end
