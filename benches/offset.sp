* offset: each comparator's offset at its divider node, before and after calibration, with the
* sensing chain of both rails as in operation (divider with its replica, cal_mux, comparator) and
* the controller (d_cosim) doing the calibration. One run is one mismatch sample.
* 0 to 0.9 us, EN low: the controller holds the trims at mid-scale; the bench's kit AND gate
* holds CAL low (raw = 1), so INP is on the divider tap; from 0.05 to 0.85 us each rail source
* ramps its tap from 24 mV below VREF to 24 mV above (1.2 mV a decision): the raw offset.
* 0.9 us: raw = 0 and EN rises: the controller calibrates (CAL high, inputs on the replica).
* 1.6 to 2.4 us: each rail ramps its tap from 8 mV below to 8 mV above VREF (0.4 mV a
* decision): the trimmed offset. A trip outside a ramp voids the run.
* The comparators are clocked by CLK (50 MHz) through cal_mux in both positions (no DCO here).
* The offset is V(TAP) - V(REFR), averaged over the clock period ending at the comparator's last
* rising output in the ramp. Prints raw_offset_mv and trimmed_offset_mv, the worse comparator
* (magnitudes), and each comparator's signed values.
.param t_raw=0.9u
.csparam vhalf={vlogic/2}
VVDDL vddl_s 0 {vlogic}
RVDDL vddl_s VDDL 1
VVREF vref_s 0 0.8
RVREF vref_s VREF 1k
XCREF VREF 0 cap_cmim w=60u l=111u
VCLK clk_s 0 pulse(0 {vlogic} 0 100p 100p 9.9n 20n)
RCLK clk_s CLK 50
VEN en_s 0 pulse(0 {vlogic} {t_raw} 100p 100p 1 2)
REN en_s EN 50
VRAW raw_s 0 pwl(0 {vlogic} {t_raw} {vlogic} {t_raw+100p} 0)
RRAW raw_s RAW 50
XBCLK CLKI CLK VDDL 0 sg13g2_buf_2
XBEN ENI EN VDDL 0 sg13g2_buf_1
XINV RAWB RAW VDDL 0 sg13g2_inv_1
XAND CALP CAL RAWB VDDL 0 sg13g2_and2_1
* rail sources (1 ohm): the tap (ratio 2/5 and 8/13) ramps by -24..+24 mV, then -8..+8 mV
VR20 r20_s 0 pwl(0 1.94 0.05u 1.94 0.85u 2.06 0.9u 2.0 1.6u 1.98 2.4u 2.02)
RR20 r20_s V20 1
VR13 r13_s 0 pwl(0 1.261 0.05u 1.261 0.85u 1.339 0.9u 1.3 1.6u 1.287 2.4u 1.313)
RR13 r13_s V13 1
* sensing chains as in top/jescap.sp (the DCO tap input of cal_mux takes CLK here)
XDIV20 V20 TAP20 REFR20 VREF 0 div20
XMUX20 VDDL 0 CALP TAP20 REFR20 INP20 INN20 CKS20 CLKI CLKI CKC20 cal_mux
XCMP20 VDDL 0 CKC20 INP20 INN20 T20_0 T20_1 T20_2 T20_3 T20_4 T20_5 CMP20 comparator
XDIV13 V13 TAP13 REFR13 VREF 0 div13
XMUX13 VDDL 0 CALP TAP13 REFR13 INP13 INN13 CKS13 CLKI CLKI CKC13 cal_mux
XCMP13 VDDL 0 CKC13 INP13 INN13 T13_0 T13_1 T13_2 T13_3 T13_4 T13_5 CMP13 comparator
* each comparator output loads like its DCO SKIP input: estimate 10 fF
CL20 CMP20 0 10f
CL13 CMP13 0 10f
* the controller, wired as in top/jescap.sp; outputs that reach no block here stay digital
AADC [CLKI ENI CMP20 CMP13] [d_clk d_en d_cmp20 d_cmp13] ctl_adc
.model ctl_adc adc_bridge in_low={vlogic/2} in_high={vlogic/2} rise_delay=10p fall_delay=10p
ACTL [d_cmp13 d_cmp20 d_en d_clk]
+ [
+ d_cks13 d_cks20 d_c13_30 d_c13_29 d_c13_28 d_c13_27 d_c13_26 d_c13_25 d_c13_24 d_c13_23
+ d_c13_22 d_c13_21 d_c13_20 d_c13_19 d_c13_18 d_c13_17 d_c13_16 d_c13_15 d_c13_14 d_c13_13
+ d_c13_12 d_c13_11 d_c13_10 d_c13_9 d_c13_8 d_c13_7 d_c13_6 d_c13_5 d_c13_4 d_c13_3
+ d_c13_2 d_c13_1 d_c13_0 d_s13_3 d_s13_2 d_s13_1 d_s13_0 d_run13 d_c20_30 d_c20_29
+ d_c20_28 d_c20_27 d_c20_26 d_c20_25 d_c20_24 d_c20_23 d_c20_22 d_c20_21 d_c20_20 d_c20_19
+ d_c20_18 d_c20_17 d_c20_16 d_c20_15 d_c20_14 d_c20_13 d_c20_12 d_c20_11 d_c20_10 d_c20_9
+ d_c20_8 d_c20_7 d_c20_6 d_c20_5 d_c20_4 d_c20_3 d_c20_2 d_c20_1 d_c20_0 d_s20_3
+ d_s20_2 d_s20_1 d_s20_0 d_run20 d_t13_5 d_t13_4 d_t13_3 d_t13_2 d_t13_1 d_t13_0
+ d_t20_5 d_t20_4 d_t20_3 d_t20_2 d_t20_1 d_t20_0 d_cal ]
+ jescap_ctrl
.model jescap_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/jescap_cosim.vvp"]
ADAC [d_cal d_t20_0 d_t20_1 d_t20_2 d_t20_3 d_t20_4 d_t20_5 d_t13_0 d_t13_1 d_t13_2 d_t13_3 d_t13_4 d_t13_5 d_cks20 d_cks13]
+ [a_cal a_t20_0 a_t20_1 a_t20_2 a_t20_3 a_t20_4 a_t20_5 a_t13_0 a_t13_1 a_t13_2 a_t13_3 a_t13_4 a_t13_5 a_cks20 a_cks13] ctl_dac
.model ctl_dac dac_bridge out_low=0 out_high={vlogic} t_rise=100p t_fall=100p
XB_CAL CAL a_cal VDDL 0 sg13g2_buf_1
XB_T20_0 T20_0 a_t20_0 VDDL 0 sg13g2_buf_1
XB_T20_1 T20_1 a_t20_1 VDDL 0 sg13g2_buf_1
XB_T20_2 T20_2 a_t20_2 VDDL 0 sg13g2_buf_1
XB_T20_3 T20_3 a_t20_3 VDDL 0 sg13g2_buf_1
XB_T20_4 T20_4 a_t20_4 VDDL 0 sg13g2_buf_1
XB_T20_5 T20_5 a_t20_5 VDDL 0 sg13g2_buf_1
XB_T13_0 T13_0 a_t13_0 VDDL 0 sg13g2_buf_1
XB_T13_1 T13_1 a_t13_1 VDDL 0 sg13g2_buf_1
XB_T13_2 T13_2 a_t13_2 VDDL 0 sg13g2_buf_1
XB_T13_3 T13_3 a_t13_3 VDDL 0 sg13g2_buf_1
XB_T13_4 T13_4 a_t13_4 VDDL 0 sg13g2_buf_1
XB_T13_5 T13_5 a_t13_5 VDDL 0 sg13g2_buf_1
XB_CKS20 CKS20 a_cks20 VDDL 0 sg13g2_buf_1
XB_CKS13 CKS13 a_cks13 VDDL 0 sg13g2_buf_1
.tran 2n 2.4u
.control
save v(TAP20) v(REFR20) v(TAP13) v(REFR13) v(CMP20) v(CMP13)
run
meas tran t_raw20 when v(CMP20)=$&vhalf rise=last from=0.05u to=0.85u
meas tran t_raw13 when v(CMP13)=$&vhalf rise=last from=0.05u to=0.85u
meas tran t_trim20 when v(CMP20)=$&vhalf rise=last from=1.6u to=2.4u
meas tran t_trim13 when v(CMP13)=$&vhalf rise=last from=1.6u to=2.4u
let d20 = v(TAP20) - v(REFR20)
let d13 = v(TAP13) - v(REFR13)
let a = t_raw20 - 20n
meas tran raw20 avg d20 from=$&a to=$&t_raw20
let a = t_raw13 - 20n
meas tran raw13 avg d13 from=$&a to=$&t_raw13
let a = t_trim20 - 20n
meas tran trim20 avg d20 from=$&a to=$&t_trim20
let a = t_trim13 - 20n
meas tran trim13 avg d13 from=$&a to=$&t_trim13
let raw20_mv = 1e3 * raw20
let raw13_mv = 1e3 * raw13
let trim20_mv = 1e3 * trim20
let trim13_mv = 1e3 * trim13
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
.endc
.end
