* sw_tb: power switches of sw_down and sw_up at their operating bias, switching energy of a
* slice per cycle at 30 MHz, and the lowest V(CB) in phase B.
* Part 1, on-resistance: four slices held in one phase each (PA/PB, SLICE as DC levels),
* CT and CB forced 50 mV across each closed switch from its rail (VIN 3.3 V, V20 2.0 V,
* V13 1.3 V, VSS); R = 50 mV / I, read at 150 ns of the same transient.
* Part 2, switching: one down slice and one up slice, each with its flying capacitor
* between rails held by sources (1 ohm), driven by nonoverlap (phase 1 -> down slice,
* phase 2 -> up slice) through ls_hv from VDDL-level quadrature clocks at 30 MHz (50 ohm,
* 100 ps edges, kit buffers).  Each slice has its own VIN source.  Switching energy per
* cycle = energy from that VIN source minus VIN x the charge S1 moves into CT in phase A
* (a 0 V probe between the slice and its capacitor): what is left is the final drivers,
* the switch gates and the CT node's junctions.  Window: two cycles from 90 ns on.
* Prints: r_<cell>_s<n>_ohm, e_sw_<cell>_pj, q_sw_<cell>_pc (energy / VIN),
*         p_sw_<cell>_uw (at 30 MHz), vcb_min_<cell>_v (phase B, window), ratio_g4_g3.
* Measured (schematic, gear reltol 1e-3 on a copy), make-edge drivers halved (sw_up G4 not):
*   ratio_g4_g3 dw / up 3.45 / 3.37 at tt, 3.63 / 3.79 at slow_cold, 3.28 / 3.15 at
*   fast_hot (the switches are unchanged from the first round); vcb_min_dw_v -0.117,
*   -0.109, -0.130 V (first-round drivers -0.113, -0.106, -0.122 V); e_sw_dw_pj 0.80 ->
*   0.75, e_sw_up_pj 1.36 -> 1.33 at tt.  At fast_hot this deck took 15-40 s or 170-400 s
*   depending on the driver sizes: the time went into the first phase-B closure after the
*   uic start (6.3 ns, flying capacitors at 0 V), not the switching window.
.param tper=33.333n
VVIN vin_s 0 pwl(0 0 5n {vdd})
RVIN vin_s vin 1
CVIN vin 0 100p
VV13 v13_s 0 1.3
RV13 v13_s v13 1
XC13 v13 0 cout
VV20 v20_s 0 2.0
RV20 v20_s v20 1
XC20 v20 0 cout
* ---- part 1: static slices ---------------------------------------------------------
VSVA svin 0 {vdd}
VS13 s13 0 1.3
VS20 s20 0 2.0
* down, phase A: S1 (VIN -> CT), S2 (CB -> V13)
VDA_CT dact 0 {vdd-0.05}
VDA_CB dacb 0 1.35
XDA svin s13 0 dact dacb svin 0 0 svin svin 0 sw_down
* down, phase B: S3 (CT -> V13), S4 (CB -> VSS)
VDB_CT dbct 0 1.35
VDB_CB dbcb 0 0.05
XDB svin s13 0 dbct dbcb 0 svin svin 0 svin 0 sw_down
* up, phase A: S1 (VIN -> CT), S2 (CB -> V20)
VUA_CT uact 0 {vdd-0.05}
VUA_CB uacb 0 2.05
XUA svin s20 s13 0 uact uacb svin 0 0 svin svin sw_up
* up, phase B: S3 (CT -> V20), S4 (CB -> V13)
VUB_CT ubct 0 2.05
VUB_CB ubcb 0 1.35
XUB svin s20 s13 0 ubct ubcb 0 svin svin 0 svin sw_up
* ---- part 2: switching slices ---------------------------------------------------------
VVL vl_s 0 pwl(0 0 5n {vlogic})
RVL vl_s vl 1
VCKA cka_s 0 pulse(0 {vlogic} 10n 100p 100p {tper/2-0.1n} {tper})
VCKB ckb_s 0 pulse(0 {vlogic} {10n+tper/4} 100p 100p {tper/2-0.1n} {tper})
VEN  en_s  0 pwl(0 0 6n 0 6.1n {vlogic})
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
* the phase's other three slices, idle (SLICE low), as PA/PB load
XDL1 vin v13 0 cdl1 bdl1 pa1 pa1b pb1 pb1b 0 0 sw_down
XDL2 vin v13 0 cdl1 bdl1 pa1 pa1b pb1 pb1b 0 0 sw_down
XDL3 vin v13 0 cdl1 bdl1 pa1 pa1b pb1 pb1b 0 0 sw_down
XUL1 vin v20 v13 0 cul1 bul1 pa2 pa2b pb2 pb2b 0 sw_up
XUL2 vin v20 v13 0 cul1 bul1 pa2 pa2b pb2 pb2b 0 sw_up
XUL3 vin v20 v13 0 cul1 bul1 pa2 pa2b pb2 pb2b 0 sw_up
RDL1 cdl1 0 1meg
RDL2 bdl1 0 1meg
RUL1 cul1 0 1meg
RUL2 bul1 0 1meg
* the measured slices, each on its own VIN source
VIND vind_s 0 pwl(0 0 5n {vdd})
RIND vind_s vind 1
CIND vind 0 20p
VINU vinu_s 0 pwl(0 0 5n {vdd})
RINU vinu_s vinu 1
CINU vinu 0 20p
XSD vind v13 0 ctd cbd pa1 pa1b pb1 pb1b vind 0 sw_down
VMD ctd ctd_c 0
XFD ctd_c cbd 0 cfly_down
XSU vinu v20 v13 0 ctu cbu pa2 pa2b pb2 pb2b vinu sw_up
VMU ctu ctu_c 0
XFU ctu_c cbu 0 cfly_up
.option reltol=1e-4
.control
save v(vin) v(vind) v(vinu) i(vind) i(vinu) i(vmd) i(vmu) v(pa1) v(pb1) v(pa2) v(pb2) v(cbd) v(cbu) v(v13) i(vda_ct) i(vda_cb) i(vdb_ct) i(vdb_cb) i(vua_ct) i(vua_cb) i(vub_ct) i(vub_cb)
tran 0.2n 200n uic
* part 1
meas tran i1 find i(vda_ct) at=150n
meas tran i2 find i(vda_cb) at=150n
meas tran i3 find i(vdb_ct) at=150n
meas tran i4 find i(vdb_cb) at=150n
meas tran i5 find i(vua_ct) at=150n
meas tran i6 find i(vua_cb) at=150n
meas tran i7 find i(vub_ct) at=150n
meas tran i8 find i(vub_cb) at=150n
let r1 = 0.05/abs(i1)
let r2 = 0.05/abs(i2)
let r3 = 0.05/abs(i3)
let r4 = 0.05/abs(i4)
let r5 = 0.05/abs(i5)
let r6 = 0.05/abs(i6)
let r7 = 0.05/abs(i7)
let r8 = 0.05/abs(i8)
echo "r_dw_s1_ohm = $&r1"
echo "r_dw_s2_ohm = $&r2"
echo "r_dw_s3_ohm = $&r3"
echo "r_dw_s4_ohm = $&r4"
echo "r_up_s1_ohm = $&r5"
echo "r_up_s2_ohm = $&r6"
echo "r_up_s3_ohm = $&r7"
echo "r_up_s4_ohm = $&r8"
let g43d = r3/r4
let g43u = r7/r8
echo "ratio_g4_g3_dw = $&g43d"
echo "ratio_g4_g3_up = $&g43u"
* part 2: for each slice, two whole cycles from its phase's first PA rise after 90 ns
let h = v(vin)[length(v(vin))-1]/2
let vv = 2*h
let pd = -v(vind)*i(vind)
let pu = -v(vinu)*i(vinu)
meas tran d_r1 when v(pa1)=$&h rise=1 td=90n
meas tran d_f1 when v(pa1)=$&h fall=1 td=$&d_r1
meas tran d_r2 when v(pa1)=$&h rise=1 td=$&d_f1
meas tran d_f2 when v(pa1)=$&h fall=1 td=$&d_r2
meas tran d_r3 when v(pa1)=$&h rise=1 td=$&d_f2
meas tran ed integ pd from=$&d_r1 to=$&d_r3
meas tran qd1 integ i(vmd) from=$&d_r1 to=$&d_f1
meas tran qd2 integ i(vmd) from=$&d_r2 to=$&d_f2
meas tran u_r1 when v(pa2)=$&h rise=1 td=90n
meas tran u_f1 when v(pa2)=$&h fall=1 td=$&u_r1
meas tran u_r2 when v(pa2)=$&h rise=1 td=$&u_f1
meas tran u_f2 when v(pa2)=$&h fall=1 td=$&u_r2
meas tran u_r3 when v(pa2)=$&h rise=1 td=$&u_f2
meas tran eu integ pu from=$&u_r1 to=$&u_r3
meas tran qu1 integ i(vmu) from=$&u_r1 to=$&u_f1
meas tran qu2 integ i(vmu) from=$&u_r2 to=$&u_f2
let esd = (ed - vv*(qd1+qd2))/2*1e12
let esu = (eu - vv*(qu1+qu2))/2*1e12
let qsd = esd/vv
let qsu = esu/vv
let psd = esd*30
let psu = esu*30
echo "e_sw_dw_pj = $&esd"
echo "e_sw_up_pj = $&esu"
echo "q_sw_dw_pc = $&qsd"
echo "q_sw_up_pc = $&qsu"
echo "p_sw_dw_uw = $&psd"
echo "p_sw_up_uw = $&psu"
let qad = (qd1+qd2)/2*1e12
let qau = (qu1+qu2)/2*1e12
echo "q_fly_dw_pc = $&qad"
echo "q_fly_up_pc = $&qau"
let t0 = d_r1
let t1 = u_r3
meas tran cbd_min min v(cbd) from=$&t0 to=$&t1
meas tran cbu_min min v(cbu) from=$&t0 to=$&t1
echo "vcb_min_dw_v = $&cbd_min"
echo "vcb_min_up_v = $&cbu_min"
.endc
.end
