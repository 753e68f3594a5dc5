* nonoverlap_tb: dead times of nonoverlap, driven through ls_hv, 4 slices a phase as load.
* VDDL-level quadrature clocks at 30 MHz (CKB a quarter period after CKA) and EN come from
* 50 ohm sources with 100 ps edges through kit buffers (sg13g2_buf_1) and ls_hv, as in the
* top level.  Phase 1 drives 4 sw_down slices, phase 2 drives 4 sw_up slices (the heavier
* PA load), each slice with its flying capacitor, rails held by sources.
* Prints (worst over both phases and all edges in the window):
*   dead_min_ns, dead_max_ns: PAn falling 50% to PBn rising 50%, and PBn to PAn
*   gate_gap_min_ns: break-before-make at the switch gates of slice 1 of each phase
*                    (S2/S1 gate crossing VIN/2 off to S3/S4 gate crossing VIN/2 on)
*   enh_off_max_v: highest PA/PB from 10 ns after EN goes low to the end (20 ns)
* Measured (schematic, gear reltol 1e-3 on a copy): see cells/nonoverlap.sp; gate_gap_min_ns
* 1.42 / 1.34 / 1.47 ns at tt / slow_cold / fast_hot (first-round sizes 1.15 / 1.05 / 1.18).
.param tper=33.333n
VVIN vin_s 0 pwl(0 0 5n {vdd})
RVIN vin_s vin 1
CVIN vin 0 100p
VVL vl_s 0 pwl(0 0 5n {vlogic})
RVL vl_s vl 1
* rails: held by sources through 1 ohm, each with its output capacitor
VV13 v13_s 0 1.3
RV13 v13_s v13 1
XC13 v13 0 cout
VV20 v20_s 0 2.0
RV20 v20_s v20 1
XC20 v20 0 cout
VCKA cka_s 0 pulse(0 {vlogic} 5n 100p 100p {tper/2-0.1n} {tper})
VCKB ckb_s 0 pulse(0 {vlogic} {5n+tper/4} 100p 100p {tper/2-0.1n} {tper})
VEN  en_s  0 pwl(0 0 20n 0 20.1n {vlogic} 170n {vlogic} 170.1n 0)
RCKA cka_s cka_b 50
RCKB ckb_s ckb_b 50
REN  en_s  en_b  50
XBA cka_l cka_b vl 0 sg13g2_buf_1
XBB ckb_l ckb_b vl 0 sg13g2_buf_1
XBE en_l  en_b  vl 0 sg13g2_buf_1
XLA vl vin 0 cka_l cka ls_hv
XLB vl vin 0 ckb_l ckb ls_hv
XLE vl vin 0 en_l  enh ls_hv
XNO vin 0 cka ckb enh pa1 pa1b pb1 pb1b pa2 pa2b pb2 pb2b nonoverlap
* phase 1: 4 down slices, SLICE high
XD1 vin v13 0 ctd1 cbd1 pa1 pa1b pb1 pb1b vin 0 sw_down
XD2 vin v13 0 ctd2 cbd2 pa1 pa1b pb1 pb1b vin 0 sw_down
XD3 vin v13 0 ctd3 cbd3 pa1 pa1b pb1 pb1b vin 0 sw_down
XD4 vin v13 0 ctd4 cbd4 pa1 pa1b pb1 pb1b vin 0 sw_down
XFD1 ctd1 cbd1 0 cfly_down
XFD2 ctd2 cbd2 0 cfly_down
XFD3 ctd3 cbd3 0 cfly_down
XFD4 ctd4 cbd4 0 cfly_down
* phase 2: 4 up slices
XU1 vin v20 v13 0 ctu1 cbu1 pa2 pa2b pb2 pb2b vin sw_up
XU2 vin v20 v13 0 ctu2 cbu2 pa2 pa2b pb2 pb2b vin sw_up
XU3 vin v20 v13 0 ctu3 cbu3 pa2 pa2b pb2 pb2b vin sw_up
XU4 vin v20 v13 0 ctu4 cbu4 pa2 pa2b pb2 pb2b vin sw_up
XFU1 ctu1 cbu1 0 cfly_up
XFU2 ctu2 cbu2 0 cfly_up
XFU3 ctu3 cbu3 0 cfly_up
XFU4 ctu4 cbu4 0 cfly_up
* Supplies ramp up in 5 ns from zero (uic): the operating point of the flying-capacitor
* nodes, floating behind open switches, does not converge with the kit's varactor.
* Default (trapezoidal) integration: gear needs three times the iterations with the varactor.
* rshunt: numerical aid, 10 Gohm from every node to ground (0.3 nA at 3.3 V).  With all
* switches open (EN low) the up slices' CT/CB float behind leakage and the kit's varactor
* then needs about 10 Newton iterations a step; rshunt cuts the cost of that stretch 4x.
.option reltol=1e-4 rshunt=1e10
.control
save v(pa1) v(pb1) v(pa2) v(pb2) v(vin) v(xd1.g2) v(xd1.g34) v(xd1.g1) v(xu1.ga) v(xu1.gb) v(xu1.g4)
tran 0.2n 200n uic
let h = v(vin)[length(v(vin))-1]/2
* A->B gap: PA falls (first after 60 ns), then PB rises; B->A: PB falls, then PA rises
meas tran a1f when v(pa1)=$&h fall=1 td=60n
meas tran b1r when v(pb1)=$&h rise=1 td=$&a1f
meas tran b1f when v(pb1)=$&h fall=1 td=$&b1r
meas tran a1r when v(pa1)=$&h rise=1 td=$&b1f
meas tran a2f when v(pa2)=$&h fall=1 td=60n
meas tran b2r when v(pb2)=$&h rise=1 td=$&a2f
meas tran b2f when v(pb2)=$&h fall=1 td=$&b2r
meas tran a2r when v(pa2)=$&h rise=1 td=$&b2f
let d1 = (b1r-a1f)*1e9
let d2 = (a1r-b1f)*1e9
let d3 = (b2r-a2f)*1e9
let d4 = (a2r-b2f)*1e9
echo "dead_p1_ab_ns = $&d1"
echo "dead_p1_ba_ns = $&d2"
echo "dead_p2_ab_ns = $&d3"
echo "dead_p2_ba_ns = $&d4"
let dmin = min(min(d1,d2),min(d3,d4))
let dmax = max(max(d1,d2),max(d3,d4))
echo "dead_min_ns = $&dmin"
echo "dead_max_ns = $&dmax"
* switch gates at VIN/2.  Down slice 1: S2 off (G2 falls) -> S3/S4 on (G34 rises);
* S3/S4 off (G34 falls) -> S1 on (G1 falls).  Up slice 1: S1/S2 off (GA rises) -> S3 on
* (GB falls); S3 off (GB rises) and S4 off (G4 falls) -> S1/S2 on (GA falls).
meas tran g2f when v(xd1.g2)=$&h fall=1 td=60n
meas tran g34r when v(xd1.g34)=$&h rise=1 td=$&g2f
meas tran g34f when v(xd1.g34)=$&h fall=1 td=$&g34r
meas tran g1f when v(xd1.g1)=$&h fall=1 td=$&g34f
meas tran gar when v(xu1.ga)=$&h rise=1 td=60n
meas tran gbf when v(xu1.gb)=$&h fall=1 td=$&gar
meas tran gbr when v(xu1.gb)=$&h rise=1 td=$&gbf
meas tran g4f when v(xu1.g4)=$&h fall=1 td=$&gbf
let gm = max(gbr,g4f)
meas tran gaf when v(xu1.ga)=$&h fall=1 td=$&gm
let gd1 = (g34r-g2f)*1e9
let gd2 = (g1f-g34f)*1e9
let gu1 = (gbf-gar)*1e9
let gu2 = (gaf-gm)*1e9
echo "gate_gap_dw_ab_ns = $&gd1"
echo "gate_gap_dw_ba_ns = $&gd2"
echo "gate_gap_up_ab_ns = $&gu1"
echo "gate_gap_up_ba_ns = $&gu2"
let gmin = min(min(gd1,gd2),min(gu1,gu2))
echo "gate_gap_min_ns = $&gmin"
meas tran e1 max v(pa1) from=180n to=200n
meas tran e2 max v(pb1) from=180n to=200n
meas tran e3 max v(pa2) from=180n to=200n
meas tran e4 max v(pb2) from=180n to=200n
let em = max(max(e1,e2),max(e3,e4))
echo "enh_off_max_v = $&em"
.endc
.end
