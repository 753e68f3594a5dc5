* comparator_tb: comparator with cal_mux and div20 as its source (benches/cells/comparator_tb.sp)
* What it measures: the trip point (tap minus REFR, in mV, at the clock edge whose decision
* first reads high) while the rail ramps up through the trip, at codes 0 and 63 (coarse ramps,
* 0.8 mV a decision: trim range and mean LSB) and 31 and 32 (fine ramps, 0.1 and 0.05 mV a
* decision: the LSB at mid-scale, where the trim is zero); in the code-32 ramp the output must
* rise once and stay high (out32_min above VDDL/2: no decision against the input, no drop of OUT
* between two high decisions), and the time points a decision; the decision time (comparator
* CLK rising to OUT at 50%) with the tap 5 mV above and below REFR at code 32; then CALN low and
* CKSEL high: INP = REFR, the comparator clocked from CLK, OUT high at code 63 and low at code 0;
* at that switch INP brings what it holds from the tap (0.88 V, the rail at 2.2 V) onto REFR:
* refr_cal_mv and tap_cal_mv are REFR's and the tap's moves across it (5 ns before to 5 ns after).
* Integration: gear, reltol 1e-4, step capped at 150 ps (the deck's own .option line); a copy
* with reltol 1e-3 checks that decisions hold at the whole converter's tolerance.
* Sources: VDDL through 0.5 ohm; the rail V20 through 1 ohm; VREF through 1 kohm with 10 pF;
* the cell's mid tap CKM at 250 MHz (the ring's rate at code 31, 4 f_sw) and CLK at 50 MHz, both
* through 50 ohm with 100 ps edges; CALN, CKSEL and the trim lines as the controller drives
* them (kit buffer, or 100 ohm with 100 ps edges; CALN is CAL inverted, as the controller's
* wrapper drives it). The tap is the real div20, so the sampling
* charge meets its real source impedance on INP and the replica on INN. Load on OUT: 10 fF
* (synchroniser flop input and wire, an estimate).
* Measured (signoff sim benches/cells/blocks.toml comparator_tb, schematic): range, LSB, trips
* and decision times per corner are listed in cells/comparator.sp; 148 to 152 time points a
* decision at reltol 1e-4 (slow_cold, fast_hot), 70 with reltol 1e-3 (fast_hot, the same trips
* within 0.01 mV); 280 to 311 s a run at reltol 1e-4 (113 to 117 k points), 129 s at 1e-3.
VDD VDDS 0 {vlogic}
RDD VDDS VDDL 0.5
RTOP RS TOP 1
VREFS VRS 0 0.8
RREF VRS VREF 1k
CREF VREF 0 10p
XDIV TOP TAP REFR VREF 0 div20
VCKM CKMS 0 PULSE(0 {vlogic} 0 0.1n 0.1n 1.9n 4n)
RCKM CKMS CKM 50
VCLK CLKS 0 PULSE(0 {vlogic} 1n 0.1n 0.1n 9.9n 20n)
RCLK CLKS CLK 50
XBCAL CALN CALNS VDDL 0 sg13g2_buf_1
XBCKS CKSEL CKSS VDDL 0 sg13g2_buf_1
XMUX VDDL 0 CALN TAP REFR INP INN CKSEL CKM CLK CKC cal_mux
XCMP VDDL 0 CKC INP INN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUT comparator
COUT OUT 0 10f
.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6
.csparam vt={vlogic/2}
* rail: code-32 fine ramp first, from the DC start (tap -4 .. +4 mV at the tap, 100 to 580 ns,
* 0.067 mV a decision), then code 31 (-5 .. +5 mV, 600 to 920 ns, 0.125 mV a decision), the
* decision times at code 32 (tap +-5 mV every 20 ns from 942.5 ns), and only then the coarse
* ramps of codes 0 (1200 to 2000 ns) and 63 (2100 to 2900 ns), tap -80 .. +80 mV, whose large
* steps the divider follows with a lag (at fast_hot the tap still read +3 mV, 5 mV above its
* settled value, 50 ns after an 80 mV step); the calibration path from 2920 ns.
VTOP RS 0 PWL(0n 1.99 100n 1.99 580n 2.01 600n 1.9875 920n 2.0125 940n 2.0125 942.5n 2.0125 942.7n 1.9875 962.5n 1.9875 962.7n 2.0125 982.5n 2.0125 982.7n 1.9875 1002.5n 1.9875 1002.7n 2.0125 1022.5n 2.0125 1022.7n 1.9875 1042.5n 1.9875 1042.7n 2.0125 1062.5n 2.0125 1062.7n 1.9875 1082.5n 1.9875 1082.7n 2.0125 1102.5n 2.0125 1102.7n 1.9875 1120n 1.9875 1200n 1.8 2000n 2.2 2100n 1.8 2900n 2.2 3320n 2.2)
VTR0 TRS0 0 PWL(0 0 590n 0 590.1n {vlogic} 925n {vlogic} 925.1n 0 2010n 0 2010.1n {vlogic} 3120n {vlogic} 3120.1n 0)
RTR0 TRS0 TRIM0 100
VTR1 TRS1 0 PWL(0 0 590n 0 590.1n {vlogic} 925n {vlogic} 925.1n 0 2010n 0 2010.1n {vlogic} 3120n {vlogic} 3120.1n 0)
RTR1 TRS1 TRIM1 100
VTR2 TRS2 0 PWL(0 0 590n 0 590.1n {vlogic} 925n {vlogic} 925.1n 0 2010n 0 2010.1n {vlogic} 3120n {vlogic} 3120.1n 0)
RTR2 TRS2 TRIM2 100
VTR3 TRS3 0 PWL(0 0 590n 0 590.1n {vlogic} 925n {vlogic} 925.1n 0 2010n 0 2010.1n {vlogic} 3120n {vlogic} 3120.1n 0)
RTR3 TRS3 TRIM3 100
VTR4 TRS4 0 PWL(0 0 590n 0 590.1n {vlogic} 925n {vlogic} 925.1n 0 2010n 0 2010.1n {vlogic} 3120n {vlogic} 3120.1n 0)
RTR4 TRS4 TRIM4 100
VTR5 TRS5 0 PWL(0 {vlogic} 590n {vlogic} 590.1n 0 925n 0 925.1n {vlogic} 1130n {vlogic} 1130.1n 0 2010n 0 2010.1n {vlogic} 3120n {vlogic} 3120.1n 0)
RTR5 TRS5 TRIM5 100
VCALN CALNS 0 PWL(0 {vlogic} 2920n {vlogic} 2920.1n 0)
VCKS CKSS 0 PWL(0 0 2920n 0 2920.1n {vlogic})
.tran 1n 3320n 0 150p
.control
set noaskquit
save v(out) v(ckc) v(top) v(tap) v(refr) i(vdd)
run
rusage all
* each trip: the first rising output in a ramp, and V(TAP) - V(REFR) at the clock edge that
* sampled it; each ramp must start with the output low (lo32, lo31 below VDDL/2)
let dtr = v(tap) - v(refr)
* code 32: the output must rise once and stay high (out32_min above VDDL/2: no decision
* against the input, no drop of OUT between two high decisions)
meas tran lo32 find v(out) at=106n
meas tran tt2 when v(out)=vt rise=1 td=105n
meas tran ck2 when v(ckc)=vt rise=last from=100n to=$&tt2
meas tran d2 find dtr at=$&ck2
let t2b = tt2 + 2n
meas tran out32_min min v(out) from=$&t2b to=580n
* code 31
meas tran lo31 find v(out) at=606n
meas tran tt1 when v(out)=vt rise=1 td=605n
meas tran ck1 when v(ckc)=vt rise=last from=600n to=$&tt1
meas tran d1 find dtr at=$&ck1
* codes 0 and 63 (coarse ramps)
meas tran tt0 when v(out)=vt rise=1 td=1220n
meas tran ck0 when v(ckc)=vt rise=last from=1210n to=$&tt0
meas tran d0 find dtr at=$&ck0
meas tran tt3 when v(out)=vt rise=1 td=2120n
meas tran ck3 when v(ckc)=vt rise=last from=2110n to=$&tt3
meas tran d3 find dtr at=$&ck3
let trip0_mv = 1e3*d0
let trip31_mv = 1e3*d1
let trip32_mv = 1e3*d2
let trip63_mv = 1e3*d3
let trim_range_mv = trip0_mv - trip63_mv
let lsb_avg_mv = trim_range_mv/63
let lsb_mid_mv = trip31_mv - trip32_mv
print trip0_mv trip31_mv trip32_mv trip63_mv trim_range_mv lsb_avg_mv lsb_mid_mv
print lo31 lo32 out32_min
* time points a decision in the code-32 ramp (40 decisions, 200 to 360 ns)
let win = (time ge 200n) * (time lt 360n)
let points_per_decision = mean(win)*length(win)/40
print points_per_decision
* decision time: CKC rising to OUT, tap -5 mV (OUT falls) and +5 mV (OUT rises), code 32
meas tran df trig v(ckc) val=vt rise=1 td=943n targ v(out) val=vt fall=1 td=943n
meas tran dr trig v(ckc) val=vt rise=1 td=963n targ v(out) val=vt rise=1 td=963n
let decide_rise_ns = 1e9*dr
let decide_fall_ns = 1e9*df
print decide_rise_ns decide_fall_ns
* calibration path: CALN low and CKSEL high, INP = INN = REFR, CLK at 50 MHz; code 63 then code 0
meas tran refr_a find v(refr) at=2915n
meas tran refr_b find v(refr) at=2925n
meas tran tap_a find v(tap) at=2915n
meas tran tap_b find v(tap) at=2925n
let refr_cal_mv = 1000*(refr_b - refr_a)
let tap_cal_mv = 1000*(tap_b - tap_a)
print refr_cal_mv tap_cal_mv
meas tran ckcper trig v(ckc) val=vt rise=2 td=2930n targ v(ckc) val=vt rise=4 td=2930n
meas tran outcal63 min v(out) from=2970n to=3110n
meas tran outcal0 max v(out) from=3150n to=3320n
let cal_clk_mhz = 2e-6/ckcper
print cal_clk_mhz outcal63 outcal0
* supply current at 250 MHz over the code-32 ramp
meas tran idd avg i(vdd) from=200n to=520n
let idd_250mhz_ua = -1e6*idd
print idd_250mhz_ua
.endc
.end
