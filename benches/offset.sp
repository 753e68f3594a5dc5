* offset: each comparator's offset at its divider node, before and after calibration, with the
* sensing chain of both rails as in operation (divider with its replica, cal_mux, comparator) and
* the controller (d_cosim, rtl/jescap_cosim.sv) doing the calibration. One run is one mismatch
* sample. No VIN supply: the sensing chain runs from VDDL and the rails only.
* Timeline (each comparator decides only when a reading is needed):
* 0 to 0.34 us, EN low: the controller holds the trims at mid-scale and CKSEL high; the bench's
*   kit OR gate holds CALN high (RAW high), so INP is on the divider tap; a bench clock RCK
*   (30 pulses, 100 MHz, through a kit OR gate with CMPCK into cal_mux's CLK input) clocks the
*   comparators while the rail sources ramp each tap from 24 mV below VREF to 24 mV above
*   (1.66 mV a decision): the raw offset.
* 0.34 us: RAW falls and EN rises: the controller calibrates (CAL high, both inputs on the
*   replica), one comparator clock CMPCK a trim trial (6 in all), and then sets RUN and CKSEL low.
* 1.0 to 1.64 us: a bench clock MCK in place of the DCO's mid tap CKM (128 pulses, 200 MHz, the
*   ring's rate near code 31 at tt) clocks the comparators through cal_mux as in operation while
*   each rail ramps its tap from 16 mV below its target to 16 mV above (0.25 mV a decision): the
*   trimmed offset. The ramp spans where the tap stands against REFR with the rail at its
*   target as well as the offset: the divider's ratio error from the rhigh mismatch, and REFR
*   still settling from the end of calibration (at fast_hot, mismatch sample 2: tap - REFR
*   -7.9 mV at 0.97 us, REFR 1.4 mV above VREF; sample 1: -2.0 mV). A ramp of +-8 mV missed the
*   trip in fast_hot samples 2 and 7 (the trip lay above its top).
* The offset is V(TAP) - V(REFR) at the comparator clock's rising edge (the sampling instant)
* before the last rising output in the ramp. The output must read low after a ramp's first
* decision and high after its last, or the trip lies outside the ramp and the run is void.
* Prints raw_offset_mv and trimmed_offset_mv, the worse comparator (magnitudes), and each
* comparator's signed values.
* Measured (schematic; signoff sim or signoff run, eight runs at once):
*   the fifth build's CI signoff run, +-8 mV trimmed ramp, 20 samples a corner: trimmed 0.30 to
*     1.16 mV tt, 0.23 to 1.04 mV slow_cold, 0.53 to 1.51 mV fast_hot in 18 of 20 (samples 2 and
*     7 found no trip in the ramp); raw up to 12.7, 11.1 and 14.3 mV.
*   this ramp (+-16 mV), fast_hot samples 1 to 8 (signoff sim): trimmed 0.17 to 1.60 mV for
*     every comparator but sample 2's V13 comparator, 2.62 mV against the row's 2 (raw 0.85 mV:
*     calibration ended on code 31, and that sample's trim steps by about two LSBs from code
*     31 to 32, doc/design-notes.md); sample 7's V13 comparator 0.82 mV; raw up to
*     14.3 mV; 202 to 228 s of analysis and 133 to 137 k iterations a sample.
* The trimmed offset is one-sided: the binary search ends on the highest code that reads low,
* so the trip lies between 0 and +1 LSB (1.38 to 1.44 mV at fast_hot, comparator_tb).
* Integration: gear with reltol 1e-4 whatever the configuration's options (the whole-converter
* benches run at gear 1e-3; the offset row is read at 1e-4), and the step capped at 150 ps: the kit's OSDI models have no voltage
* limiting, so a Newton attempt over a long step across the regenerating latch can diverge to a
* NaN from which every shorter attempt restarts ("timestep too small", doc/design-notes.md).
.option method=gear reltol=1e-4
.param t_raw=340n
.csparam vhalf={vlogic/2}
VVDDL vddl_s 0 {vlogic}
RVDDL vddl_s VDDL 1
VVREF vref_s 0 0.8
RVREF vref_s VREF 1k
XCREF VREF 0 cap_cmim w=60u l=111u
* controller clock 50 MHz; EN; RAW (the bench's hold of CALN high); 100 ps edges, 50 ohm
VCLK clk_s 0 pulse(0 {vlogic} 10n 100p 100p 9.9n 20n)
RCLK clk_s CLK 50
VEN en_s 0 pwl(0 0 {t_raw} 0 {t_raw+100p} {vlogic})
REN en_s EN 50
VRAW raw_s 0 pwl(0 {vlogic} {t_raw} {vlogic} {t_raw+100p} 0)
RRAW raw_s RAW 50
XOR CALNP CALN RAW VDDL 0 sg13g2_or2_1
* bench comparator clocks: RCK (raw ramp, into the CLK input beside CMPCK), MCK (trimmed ramp,
* the CKM input); 100 ps edges, 50 ohm
VRCK rck_s 0 pulse(0 {vlogic} 20n 100p 100p 4.9n 10n 30)
RRCK rck_s RCK 50
VMCK mck_s 0 pulse(0 {vlogic} 1000n 100p 100p 2.4n 5n 128)
RMCK mck_s MCK 50
XOR20 CKI20 CMPCK20 RCK VDDL 0 sg13g2_or2_1
XOR13 CKI13 CMPCK13 RCK VDDL 0 sg13g2_or2_1
* rail sources (1 ohm): tap = 2/5 V20 and 8/13 V13; -24..+24 mV over the 30 raw decisions
* (20 to 310 ns), target during calibration, -16..+16 mV over the 128 trimmed ones (1000 to 1635 ns)
VR20 r20_s 0 pwl(0 1.94 20n 1.94 310n 2.06 340n 2.0 975n 2.0 995n 1.96 1000n 1.96 1635n 2.04)
RR20 r20_s V20 1
VR13 r13_s 0 pwl(0 1.261 20n 1.261 310n 1.339 340n 1.3 975n 1.3 995n 1.274 1000n 1.274
+ 1635n 1.326)
RR13 r13_s V13 1
* sensing chains as in top/jescap.sp
XDIV20 V20 TAP20 REFR20 VREF 0 div20
XMUX20 VDDL 0 CALNP TAP20 REFR20 INP20 INN20 CKS20 MCK CKI20 CKC20 cal_mux
XCMP20 VDDL 0 CKC20 INP20 INN20 T20_0 T20_1 T20_2 T20_3 T20_4 T20_5 CMP20 comparator
XDIV13 V13 TAP13 REFR13 VREF 0 div13
XMUX13 VDDL 0 CALNP TAP13 REFR13 INP13 INN13 CKS13 MCK CKI13 CKC13 cal_mux
XCMP13 VDDL 0 CKC13 INP13 INN13 T13_0 T13_1 T13_2 T13_3 T13_4 T13_5 CMP13 comparator
* each comparator output loads like its DCO SKIP input and wire: estimate 10 fF
CL20 CMP20 0 10f
CL13 CMP13 0 10f
* the controller, wired as in top/jescap.sp (node lists MSB first: in[3:0], out[89:0]);
* outputs that reach no block here stay digital
AADC [CLK EN CMP20 CMP13] [d_clk d_en d_cmp20 d_cmp13] ctl_adc
.model ctl_adc adc_bridge in_low={vlogic/2} in_high={vlogic/2} rise_delay=10p fall_delay=10p
ACTL [d_cmp13 d_cmp20 d_en d_clk]
+ [
+ d_s3on13 d_cmpck13 d_cmpck20 d_cks13 d_cks20 d_c13_30 d_c13_29 d_c13_28 d_c13_27 d_c13_26 d_c13_25
+ d_c13_24 d_c13_23 d_c13_22 d_c13_21 d_c13_20 d_c13_19 d_c13_18 d_c13_17 d_c13_16 d_c13_15
+ d_c13_14 d_c13_13 d_c13_12 d_c13_11 d_c13_10 d_c13_9 d_c13_8 d_c13_7 d_c13_6 d_c13_5
+ d_c13_4 d_c13_3 d_c13_2 d_c13_1 d_c13_0 d_s13_3 d_s13_2 d_s13_1 d_s13_0 d_run13
+ d_c20_30 d_c20_29 d_c20_28 d_c20_27 d_c20_26 d_c20_25 d_c20_24 d_c20_23 d_c20_22 d_c20_21
+ d_c20_20 d_c20_19 d_c20_18 d_c20_17 d_c20_16 d_c20_15 d_c20_14 d_c20_13 d_c20_12 d_c20_11
+ d_c20_10 d_c20_9 d_c20_8 d_c20_7 d_c20_6 d_c20_5 d_c20_4 d_c20_3 d_c20_2 d_c20_1
+ d_c20_0 d_s20_3
+ d_s20_2 d_s20_1 d_s20_0 d_run20 d_t13_5 d_t13_4 d_t13_3 d_t13_2 d_t13_1 d_t13_0
+ d_t20_5 d_t20_4 d_t20_3 d_t20_2 d_t20_1 d_t20_0 d_caln ]
+ jescap_ctrl
.model jescap_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/jescap_cosim.vvp"]
* connect elements as in top/jescap.sp: a dac_bridge with the kit buffer's intrinsic edge, then
* its output resistance (estimates from benches/cells/connect_tb.sp, the corner told by VDDL)
.param rcon={vlogic < 1.17 ? 4.8k : (vlogic > 1.23 ? 2.8k : 3.6k)}
.param tcon={vlogic < 1.17 ? 170p : (vlogic > 1.23 ? 106p : 133p)}
ADAC [d_caln d_t20_0 d_t20_1 d_t20_2 d_t20_3 d_t20_4 d_t20_5 d_t13_0 d_t13_1 d_t13_2
+ d_t13_3 d_t13_4 d_t13_5 d_cks20 d_cks13 d_cmpck20 d_cmpck13]
+ [a_caln a_t20_0 a_t20_1 a_t20_2 a_t20_3 a_t20_4 a_t20_5 a_t13_0 a_t13_1 a_t13_2
+ a_t13_3 a_t13_4 a_t13_5 a_cks20 a_cks13 a_cmpck20 a_cmpck13] ctl_dac
.model ctl_dac dac_bridge out_low=0 out_high={vlogic} t_rise={tcon} t_fall={tcon}
* out[0] is CALN (CAL inverted at the wrapper)
RC_CALN a_caln CALN {rcon}
RC_T20_0 a_t20_0 T20_0 {rcon}
RC_T20_1 a_t20_1 T20_1 {rcon}
RC_T20_2 a_t20_2 T20_2 {rcon}
RC_T20_3 a_t20_3 T20_3 {rcon}
RC_T20_4 a_t20_4 T20_4 {rcon}
RC_T20_5 a_t20_5 T20_5 {rcon}
RC_T13_0 a_t13_0 T13_0 {rcon}
RC_T13_1 a_t13_1 T13_1 {rcon}
RC_T13_2 a_t13_2 T13_2 {rcon}
RC_T13_3 a_t13_3 T13_3 {rcon}
RC_T13_4 a_t13_4 T13_4 {rcon}
RC_T13_5 a_t13_5 T13_5 {rcon}
RC_CKS20 a_cks20 CKS20 {rcon}
RC_CKS13 a_cks13 CKS13 {rcon}
RC_CMPCK20 a_cmpck20 CMPCK20 {rcon}
RC_CMPCK13 a_cmpck13 CMPCK13 {rcon}
.tran 1n 1645n 0 150p
.control
save v(TAP20) v(REFR20) v(TAP13) v(REFR13) v(CMP20) v(CMP13) v(CKC20) v(CKC13)
run
rusage all
* a ramp is void unless its output reads low after the first decision and high after the last
meas tran lo_raw20 find v(CMP20) at=23n
meas tran hi_raw20 find v(CMP20) at=313n
meas tran lo_raw13 find v(CMP13) at=23n
meas tran hi_raw13 find v(CMP13) at=313n
meas tran lo_trim20 find v(CMP20) at=1002n
meas tran hi_trim20 find v(CMP20) at=1637n
meas tran lo_trim13 find v(CMP13) at=1002n
meas tran hi_trim13 find v(CMP13) at=1637n
* the trip: the last rising output in the ramp, and the clock edge that sampled it
meas tran t_raw20 when v(CMP20)=$&vhalf rise=last from=20n to=315n
meas tran t_raw13 when v(CMP13)=$&vhalf rise=last from=20n to=315n
meas tran t_trim20 when v(CMP20)=$&vhalf rise=last from=1000n to=1640n
meas tran t_trim13 when v(CMP13)=$&vhalf rise=last from=1000n to=1640n
meas tran c_raw20 when v(CKC20)=$&vhalf rise=last from=19n to=$&t_raw20
meas tran c_raw13 when v(CKC13)=$&vhalf rise=last from=19n to=$&t_raw13
meas tran c_trim20 when v(CKC20)=$&vhalf rise=last from=999n to=$&t_trim20
meas tran c_trim13 when v(CKC13)=$&vhalf rise=last from=999n to=$&t_trim13
let d20 = v(TAP20) - v(REFR20)
let d13 = v(TAP13) - v(REFR13)
meas tran raw20 find d20 at=$&c_raw20
meas tran raw13 find d13 at=$&c_raw13
meas tran trim20 find d20 at=$&c_trim20
meas tran trim13 find d13 at=$&c_trim13
let raw20_mv = 1e3 * raw20
let raw13_mv = 1e3 * raw13
let trim20_mv = 1e3 * trim20
let trim13_mv = 1e3 * trim13
let ok = 1
if lo_raw20 gt $&vhalf
  let ok = 0
end
if hi_raw20 lt $&vhalf
  let ok = 0
end
if lo_raw13 gt $&vhalf
  let ok = 0
end
if hi_raw13 lt $&vhalf
  let ok = 0
end
if lo_trim20 gt $&vhalf
  let ok = 0
end
if hi_trim20 lt $&vhalf
  let ok = 0
end
if lo_trim13 gt $&vhalf
  let ok = 0
end
if hi_trim13 lt $&vhalf
  let ok = 0
end
echo "ramps_ok = $&ok"
if ok gt 0.5
  * the worse comparator, as a magnitude
  let raw_offset_mv = abs(raw20_mv)
  if abs(raw13_mv) gt raw_offset_mv
    let raw_offset_mv = abs(raw13_mv)
  end
  let trimmed_offset_mv = abs(trim20_mv)
  if abs(trim13_mv) gt trimmed_offset_mv
    let trimmed_offset_mv = abs(trim13_mv)
  end
  echo "raw20_offset_mv = $&raw20_mv"
  echo "raw13_offset_mv = $&raw13_mv"
  echo "trim20_offset_mv = $&trim20_mv"
  echo "trim13_offset_mv = $&trim13_mv"
  echo "raw_offset_mv = $&raw_offset_mv"
  echo "trimmed_offset_mv = $&trimmed_offset_mv"
else
  echo "a trip lies outside its ramp: the run is void"
  echo "lo_raw20 = $&lo_raw20 hi_raw20 = $&hi_raw20 lo_raw13 = $&lo_raw13 hi_raw13 = $&hi_raw13"
  echo "lo_trim20 = $&lo_trim20 hi_trim20 = $&hi_trim20 lo_trim13 = $&lo_trim13 hi_trim13 = $&hi_trim13"
  echo "raw_offset_mv = $&undefined_void"
  echo "trimmed_offset_mv = $&undefined_void"
end
.endc
.end
