* comparator_tb: comparator with cal_mux and div20 as its source (benches/cells/comparator_tb.sp)
* What it measures: the trip point (tap minus REFR, in mV, at the clock edge whose decision
* first reads high) while the rail ramps up through the trip, at several trim codes: it gives
* trim range, LSB and the code of zero offset; the decision time (comparator CLK rising to
* OUT at 50%) with the tap 5 mV above and below REFR at code 32 (the trip at code 32 lay
* near +2 mV in the rail-timed reading once the comparator sampled its inputs); then CAL and
* CKSEL high: INP = REFR, the comparator clocked from CLK, OUT high at code 63 and low at code 0.
* Sources: VDDL through 0.5 ohm; the rail V20 through 1 ohm; VREF through 1 kohm with 10 pF;
* the cell's mid tap CKM at 250 MHz (the ring's rate at code 31, 4 f_sw) and CLK at 50 MHz, both
* through 50 ohm with 100 ps edges; CAL, CKSEL and the trim lines as the controller drives
* them (kit buffer, or 100 ohm with 100 ps edges). The tap is the real div20, so the sampling
* charge meets its real source impedance on INP and the replica on INN. Load on OUT: 10 fF
* (synchroniser flop input and wire, an estimate).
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
XBCAL CAL CALS VDDL 0 sg13g2_buf_1
XBCKS CKSEL CKSS VDDL 0 sg13g2_buf_1
XMUX VDDL 0 CAL TAP REFR INP INN CKSEL CKM CLK CKC cal_mux
XCMP VDDL 0 CKC INP INN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUT comparator
COUT OUT 0 10f
.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6
.csparam vt={vlogic/2}
VTOP RS 0 PWL(0.0000n 2.000000 100.0000n 1.800000 900.0000n 2.200000 1000.0000n 1.800000 1800.0000n 2.200000 1900.0000n 1.800000 2700.0000n 2.200000 2800.0000n 1.800000 3600.0000n 2.200000 3700.0000n 2.012500 3702.5000n 2.012500 3702.7000n 1.987500 3722.5000n 1.987500 3722.7000n 2.012500 3742.5000n 2.012500 3742.7000n 1.987500 3762.5000n 1.987500 3762.7000n 2.012500 3782.5000n 2.012500 3782.7000n 1.987500 3802.5000n 1.987500 3802.7000n 2.012500 3822.5000n 2.012500 3822.7000n 1.987500 3842.5000n 1.987500 3842.7000n 2.012500 3862.5000n 2.012500 3862.7000n 1.987500 3882.5000n 1.987500 3882.7000n 2.012500 4320.0000n 2.012500)
VTR0 TRS0 0 PWL(0 0 950n 0 950.1n {vlogic} 1850n {vlogic} 1850.1n 0 2750n 0 2750.1n {vlogic} 3650n {vlogic} 3650.1n 0 3940n 0 3940.1n {vlogic} 4120n {vlogic} 4120.1n 0)
RTR0 TRS0 TRIM0 100
VTR1 TRS1 0 PWL(0 0 950n 0 950.1n {vlogic} 1850n {vlogic} 1850.1n 0 2750n 0 2750.1n {vlogic} 3650n {vlogic} 3650.1n 0 3940n 0 3940.1n {vlogic} 4120n {vlogic} 4120.1n 0)
RTR1 TRS1 TRIM1 100
VTR2 TRS2 0 PWL(0 0 950n 0 950.1n {vlogic} 1850n {vlogic} 1850.1n 0 2750n 0 2750.1n {vlogic} 3650n {vlogic} 3650.1n 0 3940n 0 3940.1n {vlogic} 4120n {vlogic} 4120.1n 0)
RTR2 TRS2 TRIM2 100
VTR3 TRS3 0 PWL(0 0 950n 0 950.1n {vlogic} 1850n {vlogic} 1850.1n 0 2750n 0 2750.1n {vlogic} 3650n {vlogic} 3650.1n 0 3940n 0 3940.1n {vlogic} 4120n {vlogic} 4120.1n 0)
RTR3 TRS3 TRIM3 100
VTR4 TRS4 0 PWL(0 0 950n 0 950.1n {vlogic} 1850n {vlogic} 1850.1n 0 2750n 0 2750.1n {vlogic} 3650n {vlogic} 3650.1n 0 3940n 0 3940.1n {vlogic} 4120n {vlogic} 4120.1n 0)
RTR4 TRS4 TRIM4 100
VTR5 TRS5 0 PWL(0 0 1850n 0 1850.1n {vlogic} 4120n {vlogic} 4120.1n 0)
RTR5 TRS5 TRIM5 100
VCAL CALS 0 PWL(0 0 3920n 0 3920.1n {vlogic})
VCKS CKSS 0 PWL(0 0 3920n 0 3920.1n {vlogic})
.tran 1n 4320n
.control
set noaskquit
save v(out) v(ckc) v(top) v(tap) v(refr) i(vdd)
run
* each trip: the first rising output in the ramp, and V(TAP) - V(REFR) at the clock edge that
* sampled it (the rail-timed reading also counts the divider's and the hold's lag)
let dtr = v(tap) - v(refr)
meas tran tt0 when v(out)=vt rise=1 td=120n
meas tran ck0 when v(ckc)=vt rise=last from=110n to=$&tt0
meas tran d0 find dtr at=$&ck0
meas tran tt1 when v(out)=vt rise=1 td=1020n
meas tran ck1 when v(ckc)=vt rise=last from=1010n to=$&tt1
meas tran d1 find dtr at=$&ck1
meas tran tt2 when v(out)=vt rise=1 td=1920n
meas tran ck2 when v(ckc)=vt rise=last from=1910n to=$&tt2
meas tran d2 find dtr at=$&ck2
meas tran tt3 when v(out)=vt rise=1 td=2820n
meas tran ck3 when v(ckc)=vt rise=last from=2810n to=$&tt3
meas tran d3 find dtr at=$&ck3
let trip0_mv = 1e3*d0
let trip31_mv = 1e3*d1
let trip32_mv = 1e3*d2
let trip63_mv = 1e3*d3
let railtrip32_mv = -80 + (160)*(tt2*1e9 - 1900)/800
print railtrip32_mv
* decision segment from 3700 ns, calibration path from 3920 ns
let trim_range_mv = trip0_mv - trip63_mv
let lsb_avg_mv = trim_range_mv/63
let lsb_mid_mv = trip31_mv - trip32_mv
print trip0_mv trip31_mv trip32_mv trip63_mv trim_range_mv lsb_avg_mv lsb_mid_mv
* decision time: CKC rising to OUT, tap +5 mV (OUT rises) and -5 mV (OUT falls)
meas tran dr trig v(ckc) val=vt rise=1 td=3723n targ v(out) val=vt rise=1 td=3723n
meas tran df trig v(ckc) val=vt rise=1 td=3703n targ v(out) val=vt fall=1 td=3703n
let decide_rise_ns = 1e9*dr
let decide_fall_ns = 1e9*df
print decide_rise_ns decide_fall_ns
* calibration path
meas tran ckcper trig v(ckc) val=vt rise=2 td=3930n targ v(ckc) val=vt rise=4 td=3930n
meas tran outcal63 min v(out) from=3970n to=4110n
meas tran outcal0 max v(out) from=4150n to=4320n
let cal_clk_mhz = 2e-6/ckcper
print cal_clk_mhz outcal63 outcal0
meas tran idd avg i(vdd) from=300n to=700n
let idd_250mhz_ua = -1e6*idd
print idd_250mhz_ua
.endc
.end
