* drive_tb: gate-drive power of one down cell and one up cell at 30 MHz, k = 0, 1 and 4.
* Each cell has its harness (ls_hv for CKA, CKB, EN and its 4 slice enables, nonoverlap)
* on one VIN source and its 8 slices (2 phases x 4, each with its flying capacitor) on
* another, both 1 ohm.  Rails held by sources through 1 ohm (V13 1.3 V, V20 2.0 V).
* VDDL-level quadrature clocks (CKB a quarter period after CKA), EN and slice enables come
* from 50 ohm sources with 100 ps edges through kit buffers (sg13g2_buf_1 on VDDL), as in
* the top level.  Slice 1 of both phases is enabled at 112 ns, slices 2-4 at 212 ns.
* Windows: two whole cycles from the first rise of PA1 after 30 ns (k = 0), 140 ns (k = 1)
* and 240 ns (k = 4).  This deck sets no tolerance: blocks.toml's gear reltol 1e-4 applies
* (about 12 min); the figures below are from copies run at a looser tolerance.
* Measured (tt, schematic), p_tot k = 1 / k = 4, down and up cell:
*   first cut (6 pF slices, gear reltol 1e-3):        290 / 569 uW, 355 / 758 uW (1328 both)
*   12 pF / 9.1 pF slices, 0.55x / 0.6x switches (trap reltol 1e-3):
*                                                      224 / 367 uW, 270 / 502 uW (869 both)
*   switching charge a slice a cycle 0.43 -> 0.22 pC (down), 0.62 -> 0.35 pC (up).
*   gear reltol 1e-3 on a copy (the converter's setting), k = 0 / 1 / 4:
*     first-round harness and drivers  harness 173 / 179 / 193 uW (down), 191 / 200 /
*                                      221 uW (up); p_tot 174 / 223 / 371 uW (down), 191 /
*                                      271 / 509 uW (up); both at k = 4 879 uW
*     make edges halved, smaller       harness 145 / 150 / 154 uW (down), 164 / 172 /
*     harness (this round)             184 uW (up); p_tot 145 / 191 / 318 uW (down), 164 /
*                                      241 / 461 uW (up); both at k = 4 779 uW
*   At this setting the run is slow: 383 s, 88366 iterations for 5141 points (first round),
*   837 s, 197391 iterations for 7783 points (this round), against 57 s and 5.3 iterations
*   a point at trap 1e-3 (this round at trap 1e-3: 117 s, 2833 points, 28480
*   iterations, both at k = 4 779 uW).  Where the gear run spends its iterations was not
*   located in this deck (in sw_tb at fast_hot it was the first phase-B closure after the
*   uic start, flying capacitors at 0 V).
*   The first-cut cells stopped this deck at trap reltol 1e-3 (212 ns, timestep too small
*   at an up slice's CT probe as slices 2-4 were enabled).
* Slice power = power from the slices' VIN source minus VIN x the charge S1 moves into CT
* (0 V probe between each slice and its flying capacitor, positive part summed over the
* slices of a phase): what is left is the final drivers, the switch gates and the CT
* junctions.  The harness power includes the driver inputs of all 8 slices (PA, PB, PAB,
* PBB load), enabled or not.
* Prints, cell c in {dw, up}, k in {0, 1, 4}:
*   p_harn_c_kk_uw   harness (ls_hv x 7 + nonoverlap) from VIN
*   p_sl_c_kk_uw     enabled slices' switching power from VIN
*   p_tot_c_kk_uw    the sum
*   q_sl_c_pc        switching charge per slice per cycle (k = 4 window / 8 slices / VIN)
*   p_drive_both_k4_uw  both cells' totals at k = 4
.param tper=33.333n
VVL vl_s 0 dc {vlogic}
RVL vl_s vl 1
VCKA cka_s 0 pulse(0 {vlogic} 10n 100p 100p {tper/2-0.1n} {tper})
VCKB ckb_s 0 pulse(0 {vlogic} {10n+tper/4} 100p 100p {tper/2-0.1n} {tper})
VEN  en_s  0 pwl(0 0 6n 0 6.1n {vlogic})
VS1  s1_s  0 pwl(0 0 112n 0 112.1n {vlogic})
VS24 s24_s 0 pwl(0 0 212n 0 212.1n {vlogic})
RCKA cka_s cka_b 50
RCKB ckb_s ckb_b 50
REN  en_s  en_b  50
RS1  s1_s  s1_b  50
RS24 s24_s s24_b 50
* rails
VV13 v13_s 0 1.3
RV13 v13_s v13 1
CV13 v13 0 1n
VV20 v20_s 0 2.0
RV20 v20_s v20 1
CV20 v20 0 1n
* ============ down cell ================================================================
VHD vhd_s 0 dc {vdd}
RHD vhd_s vhd 1
CHD vhd 0 20p
VSD vsd_s 0 dc {vdd}
RSD vsd_s vsd 1
CSD vsd 0 20p
XBAd cka_ld cka_b vl 0 sg13g2_buf_1
XBBd ckb_ld ckb_b vl 0 sg13g2_buf_1
XBEd en_ld  en_b  vl 0 sg13g2_buf_1
XB1d s1_ld  s1_b  vl 0 sg13g2_buf_1
XB2d s2_ld  s24_b vl 0 sg13g2_buf_1
XB3d s3_ld  s24_b vl 0 sg13g2_buf_1
XB4d s4_ld  s24_b vl 0 sg13g2_buf_1
XLAd vl vhd 0 cka_ld ckad ls_hv
XLBd vl vhd 0 ckb_ld ckbd ls_hv
XLEd vl vhd 0 en_ld  enhd ls_hv
XL1d vl vhd 0 s1_ld  sl1d ls_hv
XL2d vl vhd 0 s2_ld  sl2d ls_hv
XL3d vl vhd 0 s3_ld  sl3d ls_hv
XL4d vl vhd 0 s4_ld  sl4d ls_hv
XNOd vhd 0 ckad ckbd enhd pa1d pa1bd pb1d pb1bd pa2d pa2bd pb2d pb2bd nonoverlap
XD11 vsd v13 0 cd11 bd11 pa1d pa1bd pb1d pb1bd sl1d 0 sw_down
XD12 vsd v13 0 cd12 bd12 pa1d pa1bd pb1d pb1bd sl2d 0 sw_down
XD13 vsd v13 0 cd13 bd13 pa1d pa1bd pb1d pb1bd sl3d 0 sw_down
XD14 vsd v13 0 cd14 bd14 pa1d pa1bd pb1d pb1bd sl4d 0 sw_down
XD21 vsd v13 0 cd21 bd21 pa2d pa2bd pb2d pb2bd sl1d 0 sw_down
XD22 vsd v13 0 cd22 bd22 pa2d pa2bd pb2d pb2bd sl2d 0 sw_down
XD23 vsd v13 0 cd23 bd23 pa2d pa2bd pb2d pb2bd sl3d 0 sw_down
XD24 vsd v13 0 cd24 bd24 pa2d pa2bd pb2d pb2bd sl4d 0 sw_down
VPD11 cd11 cd11c 0
VPD12 cd12 cd12c 0
VPD13 cd13 cd13c 0
VPD14 cd14 cd14c 0
VPD21 cd21 cd21c 0
VPD22 cd22 cd22c 0
VPD23 cd23 cd23c 0
VPD24 cd24 cd24c 0
XFD11 cd11c bd11 0 cfly_down
XFD12 cd12c bd12 0 cfly_down
XFD13 cd13c bd13 0 cfly_down
XFD14 cd14c bd14 0 cfly_down
XFD21 cd21c bd21 0 cfly_down
XFD22 cd22c bd22 0 cfly_down
XFD23 cd23c bd23 0 cfly_down
XFD24 cd24c bd24 0 cfly_down
* ============ up cell ==================================================================
VHU vhu_s 0 dc {vdd}
RHU vhu_s vhu 1
CHU vhu 0 20p
VSU vsu_s 0 dc {vdd}
RSU vsu_s vsu 1
CSU vsu 0 20p
XBAu cka_lu cka_b vl 0 sg13g2_buf_1
XBBu ckb_lu ckb_b vl 0 sg13g2_buf_1
XBEu en_lu  en_b  vl 0 sg13g2_buf_1
XB1u s1_lu  s1_b  vl 0 sg13g2_buf_1
XB2u s2_lu  s24_b vl 0 sg13g2_buf_1
XB3u s3_lu  s24_b vl 0 sg13g2_buf_1
XB4u s4_lu  s24_b vl 0 sg13g2_buf_1
XLAu vl vhu 0 cka_lu ckau ls_hv
XLBu vl vhu 0 ckb_lu ckbu ls_hv
XLEu vl vhu 0 en_lu  enhu ls_hv
XL1u vl vhu 0 s1_lu  sl1u ls_hv
XL2u vl vhu 0 s2_lu  sl2u ls_hv
XL3u vl vhu 0 s3_lu  sl3u ls_hv
XL4u vl vhu 0 s4_lu  sl4u ls_hv
XNOu vhu 0 ckau ckbu enhu pa1u pa1bu pb1u pb1bu pa2u pa2bu pb2u pb2bu nonoverlap
XU11 vsu v20 v13 0 cu11 bu11 pa1u pa1bu pb1u pb1bu sl1u sw_up
XU12 vsu v20 v13 0 cu12 bu12 pa1u pa1bu pb1u pb1bu sl2u sw_up
XU13 vsu v20 v13 0 cu13 bu13 pa1u pa1bu pb1u pb1bu sl3u sw_up
XU14 vsu v20 v13 0 cu14 bu14 pa1u pa1bu pb1u pb1bu sl4u sw_up
XU21 vsu v20 v13 0 cu21 bu21 pa2u pa2bu pb2u pb2bu sl1u sw_up
XU22 vsu v20 v13 0 cu22 bu22 pa2u pa2bu pb2u pb2bu sl2u sw_up
XU23 vsu v20 v13 0 cu23 bu23 pa2u pa2bu pb2u pb2bu sl3u sw_up
XU24 vsu v20 v13 0 cu24 bu24 pa2u pa2bu pb2u pb2bu sl4u sw_up
VPU11 cu11 cu11c 0
VPU12 cu12 cu12c 0
VPU13 cu13 cu13c 0
VPU14 cu14 cu14c 0
VPU21 cu21 cu21c 0
VPU22 cu22 cu22c 0
VPU23 cu23 cu23c 0
VPU24 cu24 cu24c 0
XFU11 cu11c bu11 0 cfly_up
XFU12 cu12c bu12 0 cfly_up
XFU13 cu13c bu13 0 cfly_up
XFU14 cu14c bu14 0 cfly_up
XFU21 cu21c bu21 0 cfly_up
XFU22 cu22c bu22 0 cfly_up
XFU23 cu23c bu23 0 cfly_up
XFU24 cu24c bu24 0 cfly_up
* 1 Mohm from each up slice's CB and CT to V13: a DC path for the varactor nodes while the
* slice is idle (floating, they stall the transient); 1 uA or less, drawn through S1 only
* when enabled, and S1's charge is taken out of the slice power.
RCU11 cu11c v13 1meg
RBU11 bu11 v13 1meg
RCU12 cu12c v13 1meg
RBU12 bu12 v13 1meg
RCU13 cu13c v13 1meg
RBU13 bu13 v13 1meg
RCU14 cu14c v13 1meg
RBU14 bu14 v13 1meg
RCU21 cu21c v13 1meg
RBU21 bu21 v13 1meg
RCU22 cu22c v13 1meg
RBU22 bu22 v13 1meg
RCU23 cu23c v13 1meg
RBU23 bu23 v13 1meg
RCU24 cu24c v13 1meg
RBU24 bu24 v13 1meg
* Supplies are on from t = 0 with uic (the flying-capacitor nodes float behind open switches;
* supplies ramped from zero stalled the transient at EN with idle up slices);
* rshunt 10 Gohm from every node is a numerical aid (0.3 nA at 3.3 V).
.option rshunt=1e10
.control
save v(vhd) v(vsd) v(vhu) v(vsu) i(vhd) i(vsd) i(vhu) i(vsu) v(pa1d)
save i(vpd11) i(vpd12) i(vpd13) i(vpd14) i(vpd21) i(vpd22) i(vpd23) i(vpd24)
save i(vpu11) i(vpu12) i(vpu13) i(vpu14) i(vpu21) i(vpu22) i(vpu23) i(vpu24)
tran 0.2n 320n uic
let h = v(vhd)[length(v(vhd))-1]/2
let vv = 2*h
let phd = -v(vhd)*i(vhd)
let phu = -v(vhu)*i(vhu)
* slices: VIN source power minus VIN x S1 charge (positive probe current, per phase)
let i1d = i(vpd11)+i(vpd12)+i(vpd13)+i(vpd14)
let i2d = i(vpd21)+i(vpd22)+i(vpd23)+i(vpd24)
let i1u = i(vpu11)+i(vpu12)+i(vpu13)+i(vpu14)
let i2u = i(vpu21)+i(vpu22)+i(vpu23)+i(vpu24)
let psd = -v(vsd)*i(vsd) - v(vsd)*((abs(i1d)+i1d)/2 + (abs(i2d)+i2d)/2)
let psu = -v(vsu)*i(vsu) - v(vsu)*((abs(i1u)+i1u)/2 + (abs(i2u)+i2u)/2)
meas tran w0a when v(pa1d)=$&h rise=1 td=30n
meas tran w1a when v(pa1d)=$&h rise=1 td=140n
meas tran w4a when v(pa1d)=$&h rise=1 td=240n
let w0b = w0a + 2*33.333n
let w1b = w1a + 2*33.333n
let w4b = w4a + 2*33.333n
meas tran hd0 avg phd from=$&w0a to=$&w0b
meas tran hd1 avg phd from=$&w1a to=$&w1b
meas tran hd4 avg phd from=$&w4a to=$&w4b
meas tran hu0 avg phu from=$&w0a to=$&w0b
meas tran hu1 avg phu from=$&w1a to=$&w1b
meas tran hu4 avg phu from=$&w4a to=$&w4b
meas tran sd0 avg psd from=$&w0a to=$&w0b
meas tran sd1 avg psd from=$&w1a to=$&w1b
meas tran sd4 avg psd from=$&w4a to=$&w4b
meas tran su0 avg psu from=$&w0a to=$&w0b
meas tran su1 avg psu from=$&w1a to=$&w1b
meas tran su4 avg psu from=$&w4a to=$&w4b
let a = hd0*1e6
echo "p_harn_dw_k0_uw = $&a"
let a = hd1*1e6
echo "p_harn_dw_k1_uw = $&a"
let a = hd4*1e6
echo "p_harn_dw_k4_uw = $&a"
let a = sd0*1e6
echo "p_sl_dw_k0_uw = $&a"
let a = sd1*1e6
echo "p_sl_dw_k1_uw = $&a"
let a = sd4*1e6
echo "p_sl_dw_k4_uw = $&a"
let a = (hd0+sd0)*1e6
echo "p_tot_dw_k0_uw = $&a"
let a = (hd1+sd1)*1e6
echo "p_tot_dw_k1_uw = $&a"
let a = (hd4+sd4)*1e6
echo "p_tot_dw_k4_uw = $&a"
let a = hu0*1e6
echo "p_harn_up_k0_uw = $&a"
let a = hu1*1e6
echo "p_harn_up_k1_uw = $&a"
let a = hu4*1e6
echo "p_harn_up_k4_uw = $&a"
let a = su0*1e6
echo "p_sl_up_k0_uw = $&a"
let a = su1*1e6
echo "p_sl_up_k1_uw = $&a"
let a = su4*1e6
echo "p_sl_up_k4_uw = $&a"
let a = (hu0+su0)*1e6
echo "p_tot_up_k0_uw = $&a"
let a = (hu1+su1)*1e6
echo "p_tot_up_k1_uw = $&a"
let a = (hu4+su4)*1e6
echo "p_tot_up_k4_uw = $&a"
let a = sd4*33.333n/8/vv*1e12
echo "q_sl_dw_pc = $&a"
let a = su4*33.333n/8/vv*1e12
echo "q_sl_up_pc = $&a"
let a = (hd4+sd4+hu4+su4)*1e6
echo "p_drive_both_k4_uw = $&a"
rusage all
.endc
.end
