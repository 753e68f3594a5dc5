cosim_tb: jescap_ctrl runs inside ngspice through d_cosim (Icarus) on real logic levels
* Proves that d_cosim loads build/rtl/jescap_cosim.vvp (make rtl) and that every output of
* the fixed vector map reaches its own node through the connect element of top/jescap.sp (a
* dac_bridge and the kit buffer's output resistance, benches/cells/connect_tb.sp). Stimulus:
* CMP20 held low (rail low) and CMP13 held high until 1.6 us, then low. Expected from the
* controller's rules (rtl/jescap_ctrl.sv, default parameters: U = 2, PUSH = 3, CAL_WAIT = 4):
*   CALN (out[0], CAL inverted at the wrapper) low from the operating point through reset (its
*     reset state is d_cosim's 0 before the first event) and high after calibration
*   calibration: trim20 = 63 (never high), trim13 = 0 (always high); CALN rises 26 CLK
*     after the first CLK edge with EN high (2 reset-release + 6 bits x 4): EN at 40 ns,
*     that edge at 50 ns, CALN at 550 ns plus output delays, so cal_us 0.50 to 0.52; each
*     comparator clock CMPCK pulses 6 times in calibration (one a trim trial)
*   at 1.55 us: cell 20 climbed (+1 x 3, then a slice a step to k = 4, then the search's
*     doubled steps) to k = 4, code 31, its CMPCK never pulsed after calibration; cell 13
*     stepped down (-1 x 3, then -1, -2, -4, -8 at k = 1) and stopped below code 4 (RUN13
*     low, CKSEL13 high, code 0), its CMPCK pulsing once every 2 CLK (40 ns) while stopped:
*     12 or 13 pulses from 1.0 to 1.5 us
*   after 1.6 us: cell 13 restarts at code 4 and one slice on a low reading and holds them
*     for WAKE = 5 steps (190 ns after RUN13 rose: k = 1, code 4), then climbs: k = 4 at
*     2.25 us
* Prints each figure and mismatches (expectations missed, 0 when all hold).
* Run: make rtl; signoff sim benches/cells/blocks.toml cosim_tb --corner tt

* VDDL: bench supply through 1 ohm, decoupled on chip.
vddl vddl_src 0 {vlogic}
rddl vddl_src vddl 1
cddl vddl 0 100p

* CLK 50 MHz and EN from the bench: 100 ps edges, 50 ohm.
vclk clk_src 0 pulse(0 {vlogic} 10n 100p 100p 9.9n 20n)
rclk clk_src clk 50
cclk clk 0 5f
ven en_src 0 pwl(0 0 40n 0 40.1n {vlogic})
ren en_src en 50
cen en 0 5f

* Comparator outputs (their SR latches): 1 = rail high. Latch output resistance 1 kohm.
vcmp20 cmp20_src 0 0
rcmp20 cmp20_src cmp20 1k
ccmp20 cmp20 0 5f
vcmp13 cmp13_src 0 pwl(0 {vlogic} 1.6u {vlogic} 1.6001u 0)
rcmp13 cmp13_src cmp13 1k
ccmp13 cmp13 0 5f

* Inputs into the digital domain at VDDL/2.
aadc [clk en cmp20 cmp13] [d_clk d_en d_cmp20 d_cmp13] adc_vddl
.model adc_vddl adc_bridge in_low={vlogic/2} in_high={vlogic/2}
+ rise_delay=100p fall_delay=100p

* The controller. Vector lists are MSB first: in[3..0], out[89..0] (rtl/jescap_cosim.sv).
adut [d_cmp13 d_cmp20 d_en d_clk]
+ [
+ d_s3on13 d_cmpck13 d_cmpck20 d_cksel13 d_cksel20 d_code13_30 d_code13_29 d_code13_28 d_code13_27
+ d_code13_26 d_code13_25 d_code13_24 d_code13_23 d_code13_22 d_code13_21 d_code13_20 d_code13_19
+ d_code13_18 d_code13_17 d_code13_16 d_code13_15 d_code13_14 d_code13_13 d_code13_12 d_code13_11
+ d_code13_10 d_code13_9 d_code13_8 d_code13_7 d_code13_6 d_code13_5 d_code13_4 d_code13_3
+ d_code13_2 d_code13_1 d_code13_0 d_slice13_3 d_slice13_2 d_slice13_1 d_slice13_0 d_run13
+ d_code20_30 d_code20_29 d_code20_28 d_code20_27 d_code20_26 d_code20_25 d_code20_24 d_code20_23
+ d_code20_22 d_code20_21 d_code20_20 d_code20_19 d_code20_18 d_code20_17 d_code20_16 d_code20_15
+ d_code20_14 d_code20_13 d_code20_12 d_code20_11 d_code20_10 d_code20_9 d_code20_8 d_code20_7
+ d_code20_6 d_code20_5 d_code20_4 d_code20_3 d_code20_2 d_code20_1 d_code20_0 d_slice20_3
+ d_slice20_2 d_slice20_1 d_slice20_0 d_run20 d_trim13_5 d_trim13_4 d_trim13_3 d_trim13_2
+ d_trim13_1 d_trim13_0 d_trim20_5 d_trim20_4 d_trim20_3 d_trim20_2 d_trim20_1 d_trim20_0
+ d_caln ]
+ jescap
.model jescap d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/rtl/jescap_cosim.vvp"]

* Each output: a connect element as in top/jescap.sp (dac_bridge with the kit buffer's
* intrinsic edge, then its output resistance; tt values of benches/cells/connect_tb.sp).
adac [
+ d_caln d_trim20_0 d_trim20_1 d_trim20_2 d_trim20_3 d_trim20_4 d_trim20_5 d_trim13_0
+ d_trim13_1 d_trim13_2 d_trim13_3 d_trim13_4 d_trim13_5 d_run20 d_slice20_0 d_slice20_1
+ d_slice20_2 d_slice20_3 d_code20_0 d_code20_1 d_code20_2 d_code20_3 d_code20_4 d_code20_5
+ d_code20_6 d_code20_7 d_code20_8 d_code20_9 d_code20_10 d_code20_11 d_code20_12 d_code20_13
+ d_code20_14 d_code20_15 d_code20_16 d_code20_17 d_code20_18 d_code20_19 d_code20_20 d_code20_21
+ d_code20_22 d_code20_23 d_code20_24 d_code20_25 d_code20_26 d_code20_27 d_code20_28 d_code20_29
+ d_code20_30 d_run13 d_slice13_0 d_slice13_1 d_slice13_2 d_slice13_3 d_code13_0 d_code13_1
+ d_code13_2 d_code13_3 d_code13_4 d_code13_5 d_code13_6 d_code13_7 d_code13_8 d_code13_9
+ d_code13_10 d_code13_11 d_code13_12 d_code13_13 d_code13_14 d_code13_15 d_code13_16 d_code13_17
+ d_code13_18 d_code13_19 d_code13_20 d_code13_21 d_code13_22 d_code13_23 d_code13_24 d_code13_25
+ d_code13_26 d_code13_27 d_code13_28 d_code13_29 d_code13_30 d_cksel20 d_cksel13 d_cmpck20
+ d_cmpck13 ]
+ [
+ a_caln a_trim20_0 a_trim20_1 a_trim20_2 a_trim20_3 a_trim20_4 a_trim20_5 a_trim13_0
+ a_trim13_1 a_trim13_2 a_trim13_3 a_trim13_4 a_trim13_5 a_run20 a_slice20_0 a_slice20_1
+ a_slice20_2 a_slice20_3 a_code20_0 a_code20_1 a_code20_2 a_code20_3 a_code20_4 a_code20_5
+ a_code20_6 a_code20_7 a_code20_8 a_code20_9 a_code20_10 a_code20_11 a_code20_12 a_code20_13
+ a_code20_14 a_code20_15 a_code20_16 a_code20_17 a_code20_18 a_code20_19 a_code20_20 a_code20_21
+ a_code20_22 a_code20_23 a_code20_24 a_code20_25 a_code20_26 a_code20_27 a_code20_28 a_code20_29
+ a_code20_30 a_run13 a_slice13_0 a_slice13_1 a_slice13_2 a_slice13_3 a_code13_0 a_code13_1
+ a_code13_2 a_code13_3 a_code13_4 a_code13_5 a_code13_6 a_code13_7 a_code13_8 a_code13_9
+ a_code13_10 a_code13_11 a_code13_12 a_code13_13 a_code13_14 a_code13_15 a_code13_16 a_code13_17
+ a_code13_18 a_code13_19 a_code13_20 a_code13_21 a_code13_22 a_code13_23 a_code13_24 a_code13_25
+ a_code13_26 a_code13_27 a_code13_28 a_code13_29 a_code13_30 a_cksel20 a_cksel13 a_cmpck20
+ a_cmpck13 ]
+ dac_vddl
.model dac_vddl dac_bridge out_low=0 out_high={vlogic} t_rise=133p t_fall=133p
r_caln a_caln caln 3.6k
r_trim20_0 a_trim20_0 trim20_0 3.6k
r_trim20_1 a_trim20_1 trim20_1 3.6k
r_trim20_2 a_trim20_2 trim20_2 3.6k
r_trim20_3 a_trim20_3 trim20_3 3.6k
r_trim20_4 a_trim20_4 trim20_4 3.6k
r_trim20_5 a_trim20_5 trim20_5 3.6k
r_trim13_0 a_trim13_0 trim13_0 3.6k
r_trim13_1 a_trim13_1 trim13_1 3.6k
r_trim13_2 a_trim13_2 trim13_2 3.6k
r_trim13_3 a_trim13_3 trim13_3 3.6k
r_trim13_4 a_trim13_4 trim13_4 3.6k
r_trim13_5 a_trim13_5 trim13_5 3.6k
r_run20 a_run20 run20 3.6k
r_slice20_0 a_slice20_0 slice20_0 3.6k
r_slice20_1 a_slice20_1 slice20_1 3.6k
r_slice20_2 a_slice20_2 slice20_2 3.6k
r_slice20_3 a_slice20_3 slice20_3 3.6k
r_code20_0 a_code20_0 code20_0 3.6k
r_code20_1 a_code20_1 code20_1 3.6k
r_code20_2 a_code20_2 code20_2 3.6k
r_code20_3 a_code20_3 code20_3 3.6k
r_code20_4 a_code20_4 code20_4 3.6k
r_code20_5 a_code20_5 code20_5 3.6k
r_code20_6 a_code20_6 code20_6 3.6k
r_code20_7 a_code20_7 code20_7 3.6k
r_code20_8 a_code20_8 code20_8 3.6k
r_code20_9 a_code20_9 code20_9 3.6k
r_code20_10 a_code20_10 code20_10 3.6k
r_code20_11 a_code20_11 code20_11 3.6k
r_code20_12 a_code20_12 code20_12 3.6k
r_code20_13 a_code20_13 code20_13 3.6k
r_code20_14 a_code20_14 code20_14 3.6k
r_code20_15 a_code20_15 code20_15 3.6k
r_code20_16 a_code20_16 code20_16 3.6k
r_code20_17 a_code20_17 code20_17 3.6k
r_code20_18 a_code20_18 code20_18 3.6k
r_code20_19 a_code20_19 code20_19 3.6k
r_code20_20 a_code20_20 code20_20 3.6k
r_code20_21 a_code20_21 code20_21 3.6k
r_code20_22 a_code20_22 code20_22 3.6k
r_code20_23 a_code20_23 code20_23 3.6k
r_code20_24 a_code20_24 code20_24 3.6k
r_code20_25 a_code20_25 code20_25 3.6k
r_code20_26 a_code20_26 code20_26 3.6k
r_code20_27 a_code20_27 code20_27 3.6k
r_code20_28 a_code20_28 code20_28 3.6k
r_code20_29 a_code20_29 code20_29 3.6k
r_code20_30 a_code20_30 code20_30 3.6k
r_run13 a_run13 run13 3.6k
r_slice13_0 a_slice13_0 slice13_0 3.6k
r_slice13_1 a_slice13_1 slice13_1 3.6k
r_slice13_2 a_slice13_2 slice13_2 3.6k
r_slice13_3 a_slice13_3 slice13_3 3.6k
r_code13_0 a_code13_0 code13_0 3.6k
r_code13_1 a_code13_1 code13_1 3.6k
r_code13_2 a_code13_2 code13_2 3.6k
r_code13_3 a_code13_3 code13_3 3.6k
r_code13_4 a_code13_4 code13_4 3.6k
r_code13_5 a_code13_5 code13_5 3.6k
r_code13_6 a_code13_6 code13_6 3.6k
r_code13_7 a_code13_7 code13_7 3.6k
r_code13_8 a_code13_8 code13_8 3.6k
r_code13_9 a_code13_9 code13_9 3.6k
r_code13_10 a_code13_10 code13_10 3.6k
r_code13_11 a_code13_11 code13_11 3.6k
r_code13_12 a_code13_12 code13_12 3.6k
r_code13_13 a_code13_13 code13_13 3.6k
r_code13_14 a_code13_14 code13_14 3.6k
r_code13_15 a_code13_15 code13_15 3.6k
r_code13_16 a_code13_16 code13_16 3.6k
r_code13_17 a_code13_17 code13_17 3.6k
r_code13_18 a_code13_18 code13_18 3.6k
r_code13_19 a_code13_19 code13_19 3.6k
r_code13_20 a_code13_20 code13_20 3.6k
r_code13_21 a_code13_21 code13_21 3.6k
r_code13_22 a_code13_22 code13_22 3.6k
r_code13_23 a_code13_23 code13_23 3.6k
r_code13_24 a_code13_24 code13_24 3.6k
r_code13_25 a_code13_25 code13_25 3.6k
r_code13_26 a_code13_26 code13_26 3.6k
r_code13_27 a_code13_27 code13_27 3.6k
r_code13_28 a_code13_28 code13_28 3.6k
r_code13_29 a_code13_29 code13_29 3.6k
r_code13_30 a_code13_30 code13_30 3.6k
r_cksel20 a_cksel20 cksel20 3.6k
r_cksel13 a_cksel13 cksel13 3.6k
r_cmpck20 a_cmpck20 cmpck20 3.6k
r_cmpck13 a_cmpck13 cmpck13 3.6k

* Load of each output: the input it drives (a DCO leg, level shifter, trim gate or clock mux),
* estimated wire load and gate, 5 fF.
cl_caln caln 0 5f
cl_trim20_0 trim20_0 0 5f
cl_trim20_1 trim20_1 0 5f
cl_trim20_2 trim20_2 0 5f
cl_trim20_3 trim20_3 0 5f
cl_trim20_4 trim20_4 0 5f
cl_trim20_5 trim20_5 0 5f
cl_trim13_0 trim13_0 0 5f
cl_trim13_1 trim13_1 0 5f
cl_trim13_2 trim13_2 0 5f
cl_trim13_3 trim13_3 0 5f
cl_trim13_4 trim13_4 0 5f
cl_trim13_5 trim13_5 0 5f
cl_run20 run20 0 5f
cl_slice20_0 slice20_0 0 5f
cl_slice20_1 slice20_1 0 5f
cl_slice20_2 slice20_2 0 5f
cl_slice20_3 slice20_3 0 5f
cl_code20_0 code20_0 0 5f
cl_code20_1 code20_1 0 5f
cl_code20_2 code20_2 0 5f
cl_code20_3 code20_3 0 5f
cl_code20_4 code20_4 0 5f
cl_code20_5 code20_5 0 5f
cl_code20_6 code20_6 0 5f
cl_code20_7 code20_7 0 5f
cl_code20_8 code20_8 0 5f
cl_code20_9 code20_9 0 5f
cl_code20_10 code20_10 0 5f
cl_code20_11 code20_11 0 5f
cl_code20_12 code20_12 0 5f
cl_code20_13 code20_13 0 5f
cl_code20_14 code20_14 0 5f
cl_code20_15 code20_15 0 5f
cl_code20_16 code20_16 0 5f
cl_code20_17 code20_17 0 5f
cl_code20_18 code20_18 0 5f
cl_code20_19 code20_19 0 5f
cl_code20_20 code20_20 0 5f
cl_code20_21 code20_21 0 5f
cl_code20_22 code20_22 0 5f
cl_code20_23 code20_23 0 5f
cl_code20_24 code20_24 0 5f
cl_code20_25 code20_25 0 5f
cl_code20_26 code20_26 0 5f
cl_code20_27 code20_27 0 5f
cl_code20_28 code20_28 0 5f
cl_code20_29 code20_29 0 5f
cl_code20_30 code20_30 0 5f
cl_run13 run13 0 5f
cl_slice13_0 slice13_0 0 5f
cl_slice13_1 slice13_1 0 5f
cl_slice13_2 slice13_2 0 5f
cl_slice13_3 slice13_3 0 5f
cl_code13_0 code13_0 0 5f
cl_code13_1 code13_1 0 5f
cl_code13_2 code13_2 0 5f
cl_code13_3 code13_3 0 5f
cl_code13_4 code13_4 0 5f
cl_code13_5 code13_5 0 5f
cl_code13_6 code13_6 0 5f
cl_code13_7 code13_7 0 5f
cl_code13_8 code13_8 0 5f
cl_code13_9 code13_9 0 5f
cl_code13_10 code13_10 0 5f
cl_code13_11 code13_11 0 5f
cl_code13_12 code13_12 0 5f
cl_code13_13 code13_13 0 5f
cl_code13_14 code13_14 0 5f
cl_code13_15 code13_15 0 5f
cl_code13_16 code13_16 0 5f
cl_code13_17 code13_17 0 5f
cl_code13_18 code13_18 0 5f
cl_code13_19 code13_19 0 5f
cl_code13_20 code13_20 0 5f
cl_code13_21 code13_21 0 5f
cl_code13_22 code13_22 0 5f
cl_code13_23 code13_23 0 5f
cl_code13_24 code13_24 0 5f
cl_code13_25 code13_25 0 5f
cl_code13_26 code13_26 0 5f
cl_code13_27 code13_27 0 5f
cl_code13_28 code13_28 0 5f
cl_code13_29 code13_29 0 5f
cl_code13_30 code13_30 0 5f
cl_cksel20 cksel20 0 5f
cl_cksel13 cksel13 0 5f
cl_cmpck20 cmpck20 0 5f
cl_cmpck13 cmpck13 0 5f

.tran 0.5n 2.3u

.control
set noaskquit
save vddl_src en caln cmp13 trim20_0 trim20_1 trim20_2 trim20_3 trim20_4 trim20_5
+ trim13_0 trim13_1 trim13_2 trim13_3 trim13_4 trim13_5
+ run20 run13 cksel20 cksel13 cmpck20 cmpck13 slice20_0 slice20_1 slice20_2 slice20_3
+ slice13_0 slice13_1 slice13_2 slice13_3
+ code20_0 code20_1 code20_2 code20_3 code20_4 code20_5 code20_6 code20_7 code20_8 code20_9
+ code20_10 code20_11 code20_12 code20_13 code20_14 code20_15 code20_16 code20_17 code20_18
+ code20_19 code20_20 code20_21 code20_22 code20_23 code20_24 code20_25 code20_26 code20_27
+ code20_28 code20_29 code20_30
+ code13_0 code13_1 code13_2 code13_3 code13_4 code13_5 code13_6 code13_7 code13_8 code13_9
+ code13_10 code13_11 code13_12 code13_13 code13_14 code13_15 code13_16 code13_17 code13_18
+ code13_19 code13_20 code13_21 code13_22 code13_23 code13_24 code13_25 code13_26 code13_27
+ code13_28 code13_29 code13_30
run
* Logic threshold VDDL/2 from the bench supply.
let vth = v(vddl_src)[0] / 2
* Decode the buffered outputs: trims as binary, codes and slices as thermometer counts.
let trim20 = 0 * time
let trim13 = 0 * time
let w = 1
foreach i 0 1 2 3 4 5
  let trim20 = trim20 + w * (v(trim20_$i) gt vth)
  let trim13 = trim13 + w * (v(trim13_$i) gt vth)
  let w = 2 * w
end
let k20 = 0 * time
let k13 = 0 * time
foreach i 0 1 2 3
  let k20 = k20 + (v(slice20_$i) gt vth)
  let k13 = k13 + (v(slice13_$i) gt vth)
end
let code20 = 0 * time
let code13 = 0 * time
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let code20 = code20 + (v(code20_$i) gt vth)
  let code13 = code13 + (v(code13_$i) gt vth)
end
meas tran t_en_s when v(en)=$&vth rise=1
meas tran t_cal_s when v(caln)=$&vth rise=1
* CALN at the operating point, in reset (EN low) and once calibrated
meas tran caln_op_v find v(caln) at=0
meas tran caln_reset_v max v(caln) from=0 to=40n
meas tran caln_run_v find v(caln) at=1u
meas tran trim20_code find trim20 at=1u
meas tran trim13_code find trim13 at=1u
meas tran k20_slices find k20 at=1.55u
meas tran code20_code find code20 at=1.55u
meas tran run13_stop_v find v(run13) at=1.55u
meas tran cksel13_stop_v find v(cksel13) at=1.55u
meas tran cksel20_run_v find v(cksel20) at=1.55u
meas tran code13_stop_code find code13 at=1.55u
meas tran t_restart_s when v(run13)=$&vth td=1.6u rise=1
let t_wake_s = t_restart_s + 190e-9
meas tran k13_wake_slices find k13 at=$&t_wake_s
meas tran code13_wake_code find code13 at=$&t_wake_s
meas tran k13_restart_slices find k13 at=2.25u
meas tran run13_restart_v find v(run13) at=2.25u
let cal_us = (t_cal_s - t_en_s) * 1e6
print cal_us
* comparator clock pulses (rising edges) in calibration, while cell 20 runs (0.8 to 1.55 us)
* and while cell 13 is stopped (1.0 to 1.5 us)
let cmp20 = v(cmpck20) gt vth
let cmp13 = v(cmpck13) gt vth
let n20_cal = 0
let n13_cal = 0
let n20_run = 0
let n13_stop = 0
let j = 1
while j lt length(time)
  if cmp20[j] gt cmp20[j-1]
    if time[j] lt t_cal_s
      let n20_cal = n20_cal + 1
    end
    if time[j] gt 0.8u
      let n20_run = n20_run + 1
    end
  end
  if cmp13[j] gt cmp13[j-1]
    if time[j] lt t_cal_s
      let n13_cal = n13_cal + 1
    end
    if time[j] gt 1.0u
      if time[j] lt 1.5u
        let n13_stop = n13_stop + 1
      end
    end
  end
  let j = j + 1
end
print n20_cal n13_cal n20_run n13_stop
* Count the figures that differ from the expectations in the header.
let mismatches = (trim20_code ne 63) + (trim13_code ne 0) + (k20_slices ne 4)
let mismatches = mismatches + (code20_code ne 31) + (run13_stop_v gt vth)
let mismatches = mismatches + (code13_stop_code ne 0)
let mismatches = mismatches + (k13_wake_slices ne 1) + (code13_wake_code ne 4)
let mismatches = mismatches + (cksel13_stop_v lt vth) + (cksel20_run_v gt vth)
let mismatches = mismatches + (k13_restart_slices ne 4) + (run13_restart_v lt vth)
let mismatches = mismatches + (cal_us lt 0.50) + (cal_us gt 0.52)
let mismatches = mismatches + (n20_cal ne 6) + (n13_cal ne 6) + (n20_run ne 0)
let mismatches = mismatches + (n13_stop lt 12) + (n13_stop gt 13)
let mismatches = mismatches + (caln_op_v gt vth) + (caln_reset_v gt vth) + (caln_run_v lt vth)
print mismatches
.endc

.end
