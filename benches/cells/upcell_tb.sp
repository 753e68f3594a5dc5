* upcell_tb: one up cell, open loop: 2 phases x 4 slices (sw_up + cfly_up), cout on V20,
* nonoverlap, ls_hv for CKA, CKB, EN and the 4 slice enables.  The cell sits between VIN
* and V13; V13 is held at 1.3 V by a source through 1 ohm with its own cout (the down
* cell's place).  VDDL-level quadrature clocks at 30 MHz from 50 ohm sources with 100 ps
* edges through kit buffers; k = 4; 1.0 mA load on V20.  VIN from 1 ohm + 1 nH.
* V20 starts at 2.10 V (near where it settles) so a short run reaches steady state.
* Prints, over the last 4 whole cycles (133 ns): v20_mean_v, v20_ripple_mv, v20_drift_mv,
* r_out_ohm (((VIN + V13)/2 - V20) / I), i13_ua (current the cell draws from V13),
* p_in_uw (VIN + V13 + VDDL), p_out_uw, efficiency_pct (of this cell alone).
* Run time: "Total elapsed time" from rusage at the end of the log.
* Measured (tt, schematic, 9.1 pF slices): gear reltol 1e-4 (this deck's option): V20
* 2.1369 V, ripple 24.1 mV, drift 5.9 mV, r_out 162.5 ohm, efficiency 70.58%; 13764
* accepted / 6000 rejected points, 68136 iterations.  Trap reltol 1e-3 on a copy: 2.1368 V,
* 24.4 mV, 162.6 ohm, 70.31%, 4656 points, 22393 iterations: within 1.2% on every figure.
* The run ends before V20 has settled (drift 5.9 mV over two cycles): the flying capacitors
* start from 0 V.
* Gear reltol 1e-3 on a copy (the converter's setting), first-round drivers -> make-edge
* drivers halved (GA, GB) with the smaller harness: V20 2.1368 -> 2.1340 V, ripple 23.7 ->
* 22.2 mV, r_out 162.6 -> 165.4 ohm, efficiency 70.59 -> 71.29%; 5691 -> 5631 accepted /
* 2094 -> 2025 rejected points, 28052 -> 28490 iterations (4.9 -> 5.1 a point; 79 -> 78
* points a power edge, 72 edges in 600 ns); 2.3 -> 1.6 ms an iteration, which followed the
* machine's load, not the circuit (same device count).
VV13 v13_s 0 dc 1.3
RV13 v13_s v13 1
XC13 v13 0 cout
.param tper=33.333n iload=1.0m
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
XS11 vin v20 v13 0 ct11 cb11 pa1 pa1b pb1 pb1b sl1 sw_up
XS12 vin v20 v13 0 ct12 cb12 pa1 pa1b pb1 pb1b sl2 sw_up
XS13 vin v20 v13 0 ct13 cb13 pa1 pa1b pb1 pb1b sl3 sw_up
XS14 vin v20 v13 0 ct14 cb14 pa1 pa1b pb1 pb1b sl4 sw_up
XF11 ct11 cb11 0 cfly_up
XF12 ct12 cb12 0 cfly_up
XF13 ct13 cb13 0 cfly_up
XF14 ct14 cb14 0 cfly_up
* phase 2 slices
XS21 vin v20 v13 0 ct21 cb21 pa2 pa2b pb2 pb2b sl1 sw_up
XS22 vin v20 v13 0 ct22 cb22 pa2 pa2b pb2 pb2b sl2 sw_up
XS23 vin v20 v13 0 ct23 cb23 pa2 pa2b pb2 pb2b sl3 sw_up
XS24 vin v20 v13 0 ct24 cb24 pa2 pa2b pb2 pb2b sl4 sw_up
XF21 ct21 cb21 0 cfly_up
XF22 ct22 cb22 0 cfly_up
XF23 ct23 cb23 0 cfly_up
XF24 ct24 cb24 0 cfly_up
* output capacitor and load
XCO v20 0 cout
ILD v20 0 {iload}
.ic v(v20)=2.10
.option reltol=1e-4
.control
save v(v20) v(v13) v(vin) i(lvin) i(vvl) v(vl) i(vv13)
tran 0.5n 600n uic
let t1 = 600n - 1n
let t0 = t1 - 4*33.333n
let tm = t1 - 2*33.333n
meas tran v20m avg v(v20) from=$&t0 to=$&t1
meas tran v20a avg v(v20) from=$&t0 to=$&tm
meas tran v20b avg v(v20) from=$&tm to=$&t1
meas tran v20pp pp v(v20) from=$&t0 to=$&t1
let pin_v = v(vin)*i(lvin)
let pin_l = -v(vl)*i(vvl)
let pin_13 = -v(v13)*i(vv13)
meas tran pv avg pin_v from=$&t0 to=$&t1
meas tran pl avg pin_l from=$&t0 to=$&t1
meas tran p13 avg pin_13 from=$&t0 to=$&t1
meas tran i13 avg i(vv13) from=$&t0 to=$&t1
meas tran vinm avg v(vin) from=$&t0 to=$&t1
meas tran v13m avg v(v13) from=$&t0 to=$&t1
let ripple = v20pp*1e3
let drift = (v20b-v20a)*1e3
let pout = v20m*1.0e-3
let pin = pv + pl + p13
let eff = 100*pout/pin
let rout = ((vinm+v13m)/2 - v20m)/1.0e-3
let pinu = pin*1e6
let poutu = pout*1e6
let i13u = -i13*1e6
echo "v20_mean_v = $&v20m"
echo "v20_ripple_mv = $&ripple"
echo "v20_drift_mv = $&drift"
echo "r_out_ohm = $&rout"
echo "i13_ua = $&i13u"
echo "p_in_uw = $&pinu"
echo "p_out_uw = $&poutu"
echo "efficiency_pct = $&eff"
rusage all
.endc
.end
