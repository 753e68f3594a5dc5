* dco_tb: DCO f_sw against code, duty, quadrature, CKM position, edge skip, halt
* (benches/cells/dco_tb.sp). Run: signoff sim benches/cells/blocks.toml dco_tb --corner CORNER
* What it measures: f_sw from CKA's period at codes 31, 24, 16, 8, 4 (one transient, the
* thermometer code stepped down), CKA duty and CKB's lag (fraction of a period) at codes 31
* and 16, CKM's rising edge between CKB's rise and CKA's fall (ckm_pos, 0.5 = midway) and its
* period against f_sw (ckm_per_frac 0.5 = twice a cycle), that CKA and CKB hold while SKIP is
* high and CKM keeps running, the halt state (RUN low: CKA = CKB = CKM = 0) and the supply
* current (the decoupling's gate leakage included: idd_h0_ua, before the first RUN, is that
* leakage plus the DCO's halt current).
* Supply: the chip's VDDL as the DCO sees it: the fixture's package (benches/fixture.sp: 1 ohm
* source, 1 nH bond wire with 3 ohm across it) into the chip's 100 pF VDDL decoupling (twelve
* 75 um MIM squares, XCDL1..12 of top/jescap.sp; the figures below were taken with the first
* cut's lv nmos capacitor there, whose gate leakage idd_h0_ua then held). Code lines through 100 ohm with 100 ps edges; RUN and SKIP from
* kit buffers (as the controller and the comparator drive them). Loads: CKA, CKB 15 fF
* (level-shifter input 5 fF + 10 fF wire, estimate), CKM 15 fF (cal_mux and comparator clock
* buffer, estimate).
* Schedule: RUN low until 50 ns; code 31 to 550 ns with SKIP high 400-500 ns; 24 to 800 ns,
* 16 to 1.1 us, 8 to 1.55 us (windows of at least 250 ns at codes 8 and 4: the bias settles in
* about 84 / 140 ns there), 4 to 2.05 us; RUN low from 2.05 us to the end (2.35 us).
* Time step: at most 100 ps (.tran's tmax). Without it the step grows to 200-400 ps on the
* slow ring nodes, a squarer or latch then switches inside one step, half the Newton attempts
* fail, and once a failed attempt holds a NaN every retry starts from it (ngspice evaluates
* the kit's OSDI models at the last iterate, not at the last accepted point): "timestep too
* small" at any tolerance. 200 ps still stopped (350 ns, tt, trap 1e-3); 50 ps costs twice the points.
* Figures with the ring's starve devices at w 1.3 (schematic; f_sw at codes 31/24/16/8/4 in
* MHz; with w 0.9, as committed now, gear 1e-4: tt 55.1/44.2/31.0/17.6/10.7, slow_cold 37.4
* at code 31, fast_hot 74.6 at code 31, duty 50.0-50.1%):
*   tt        trap 1e-3  89.92 71.57 49.54 27.36 16.42  23674 points, 315 rejected, 47 s
*             gear 1e-3  89.56 71.31 49.43 27.34 16.42  24498 points, 1651 rejected, 52 s
*             gear 1e-4  89.94 71.43 49.46 27.33 16.42  34867 points, 9436 rejected, 90 s
*   slow_cold trap 1e-3  58.69 48.61 35.49 20.91 12.93  23563 points, 6 rejected, 44 s
*             gear 1e-3  58.63 48.55 35.45 20.89 12.93  23818 points, 655 rejected, 47 s
*             gear 1e-4  58.60 48.51 35.43 20.89 12.93  29704 points, 5729 rejected, 71 s
*   fast_hot  trap 1e-3 121.4  94.90 64.99 35.90 21.62  23810 points, 565 rejected, 52 s
*             gear 1e-3 120.6  94.44 64.76 35.84 21.61  25432 points, 2475 rejected, 63 s
*             gear 1e-4 121.2  94.45 64.73 35.82 21.61  41446 points, 13810 rejected, 124 s
*   (all: xtrtol 7, rshunt 1e10; 2350 ns; trap 1e-3 is the cheapest: 10.1 points a ns,
*   3.7 iterations a point, 0.53 ms an iteration.) Duty 49.7-50.5%, lag 0.252-0.260,
*   ckm_pos 0.45-0.50, ckm_per_frac 0.50, skip swings < 3 mV, halt_max_v < 10 uV at every
*   corner and option. idd_h0_ua is mostly the decoupling's gate leakage (3.8 uA tt, 0.45
*   slow_cold, 27.5 fast_hot); idd_halt_ua is 0.22-0.31 uA above it 200 ns after RUN falls (the
*   bias node BP still settling).
VDD VDDS 0 {vlogic}
RDD VDDS VDDW 1
LDD VDDW VDDL 1n
RPDD VDDW VDDL 3
XCDL1 VDDL 0 cap_cmim w=75u l=75u
XCDL2 VDDL 0 cap_cmim w=75u l=75u
XCDL3 VDDL 0 cap_cmim w=75u l=75u
XCDL4 VDDL 0 cap_cmim w=75u l=75u
XCDL5 VDDL 0 cap_cmim w=75u l=75u
XCDL6 VDDL 0 cap_cmim w=75u l=75u
XCDL7 VDDL 0 cap_cmim w=75u l=75u
XCDL8 VDDL 0 cap_cmim w=75u l=75u
XCDL9 VDDL 0 cap_cmim w=75u l=75u
XCDL10 VDDL 0 cap_cmim w=75u l=75u
XCDL11 VDDL 0 cap_cmim w=75u l=75u
XCDL12 VDDL 0 cap_cmim w=75u l=75u
VRUNS RUNS 0 PWL(0 0 50n 0 50.1n {vlogic} 2050n {vlogic} 2050.1n 0)
XBR RUN RUNS VDDL 0 sg13g2_buf_1
VSKS SKS 0 PWL(0 0 400n 0 400.1n {vlogic} 500n {vlogic} 500.1n 0)
XBS SKIP SKS VDDL 0 sg13g2_buf_1
VT0 TS0 0 PWL(0 {vlogic})
RT0 TS0 T0 100
VT1 TS1 0 PWL(0 {vlogic})
RT1 TS1 T1 100
VT2 TS2 0 PWL(0 {vlogic})
RT2 TS2 T2 100
VT3 TS3 0 PWL(0 {vlogic})
RT3 TS3 T3 100
VT4 TS4 0 PWL(0 {vlogic} 1550n {vlogic} 1550.1n 0)
RT4 TS4 T4 100
VT5 TS5 0 PWL(0 {vlogic} 1550n {vlogic} 1550.1n 0)
RT5 TS5 T5 100
VT6 TS6 0 PWL(0 {vlogic} 1550n {vlogic} 1550.1n 0)
RT6 TS6 T6 100
VT7 TS7 0 PWL(0 {vlogic} 1550n {vlogic} 1550.1n 0)
RT7 TS7 T7 100
VT8 TS8 0 PWL(0 {vlogic} 1100n {vlogic} 1100.1n 0)
RT8 TS8 T8 100
VT9 TS9 0 PWL(0 {vlogic} 1100n {vlogic} 1100.1n 0)
RT9 TS9 T9 100
VT10 TS10 0 PWL(0 {vlogic} 1100n {vlogic} 1100.1n 0)
RT10 TS10 T10 100
VT11 TS11 0 PWL(0 {vlogic} 1100n {vlogic} 1100.1n 0)
RT11 TS11 T11 100
VT12 TS12 0 PWL(0 {vlogic} 1100n {vlogic} 1100.1n 0)
RT12 TS12 T12 100
VT13 TS13 0 PWL(0 {vlogic} 1100n {vlogic} 1100.1n 0)
RT13 TS13 T13 100
VT14 TS14 0 PWL(0 {vlogic} 1100n {vlogic} 1100.1n 0)
RT14 TS14 T14 100
VT15 TS15 0 PWL(0 {vlogic} 1100n {vlogic} 1100.1n 0)
RT15 TS15 T15 100
VT16 TS16 0 PWL(0 {vlogic} 800n {vlogic} 800.1n 0)
RT16 TS16 T16 100
VT17 TS17 0 PWL(0 {vlogic} 800n {vlogic} 800.1n 0)
RT17 TS17 T17 100
VT18 TS18 0 PWL(0 {vlogic} 800n {vlogic} 800.1n 0)
RT18 TS18 T18 100
VT19 TS19 0 PWL(0 {vlogic} 800n {vlogic} 800.1n 0)
RT19 TS19 T19 100
VT20 TS20 0 PWL(0 {vlogic} 800n {vlogic} 800.1n 0)
RT20 TS20 T20 100
VT21 TS21 0 PWL(0 {vlogic} 800n {vlogic} 800.1n 0)
RT21 TS21 T21 100
VT22 TS22 0 PWL(0 {vlogic} 800n {vlogic} 800.1n 0)
RT22 TS22 T22 100
VT23 TS23 0 PWL(0 {vlogic} 800n {vlogic} 800.1n 0)
RT23 TS23 T23 100
VT24 TS24 0 PWL(0 {vlogic} 550n {vlogic} 550.1n 0)
RT24 TS24 T24 100
VT25 TS25 0 PWL(0 {vlogic} 550n {vlogic} 550.1n 0)
RT25 TS25 T25 100
VT26 TS26 0 PWL(0 {vlogic} 550n {vlogic} 550.1n 0)
RT26 TS26 T26 100
VT27 TS27 0 PWL(0 {vlogic} 550n {vlogic} 550.1n 0)
RT27 TS27 T27 100
VT28 TS28 0 PWL(0 {vlogic} 550n {vlogic} 550.1n 0)
RT28 TS28 T28 100
VT29 TS29 0 PWL(0 {vlogic} 550n {vlogic} 550.1n 0)
RT29 TS29 T29 100
VT30 TS30 0 PWL(0 {vlogic} 550n {vlogic} 550.1n 0)
RT30 TS30 T30 100
XDUT VDDL 0 RUN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18
+ T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 SKIP CKA CKB CKM dco
CLA CKA 0 15f
CLB CKB 0 15f
CLM CKM 0 15f
.csparam vt={vlogic/2}
.tran 1n 2350n 0 100p
.control
set noaskquit
save v(cka) v(ckb) v(ckm) v(skip) i(vdd)
run
rusage all
meas tran per31 trig v(cka) val=vt td=150n rise=1 targ v(cka) val=vt td=150n rise=9
meas tran ta31r when v(cka)=vt td=150n rise=1
meas tran hi31 trig v(cka) val=vt td=150n rise=1 targ v(cka) val=vt td=ta31r fall=1
meas tran lag31 trig v(cka) val=vt td=150n rise=1 targ v(ckb) val=vt td=ta31r rise=1
meas tran tb31 when v(ckb)=vt td=150n rise=1
meas tran tm31 when v(ckm)=vt td=tb31 rise=1
meas tran ta31 when v(cka)=vt td=tb31 fall=1
meas tran ckmper31 trig v(ckm) val=vt td=150n rise=1 targ v(ckm) val=vt td=150n rise=17
meas tran per24 trig v(cka) val=vt td=650n rise=1 targ v(cka) val=vt td=650n rise=5
meas tran per16 trig v(cka) val=vt td=950n rise=1 targ v(cka) val=vt td=950n rise=4
meas tran ta16r when v(cka)=vt td=950n rise=1
meas tran hi16 trig v(cka) val=vt td=950n rise=1 targ v(cka) val=vt td=ta16r fall=1
meas tran lag16 trig v(cka) val=vt td=950n rise=1 targ v(ckb) val=vt td=ta16r rise=1
meas tran tb16 when v(ckb)=vt td=950n rise=1
meas tran tm16 when v(ckm)=vt td=tb16 rise=1
meas tran ta16 when v(cka)=vt td=tb16 fall=1
meas tran per8 trig v(cka) val=vt td=1380n rise=1 targ v(cka) val=vt td=1380n rise=3
meas tran per4 trig v(cka) val=vt td=1800n rise=1 targ v(cka) val=vt td=1800n rise=2
let f31_mhz = 8e-6/per31
let f24_mhz = 4e-6/per24
let f16_mhz = 3e-6/per16
let f8_mhz = 2e-6/per8
let f4_mhz = 1e-6/per4
let duty31_pct = 100*hi31/(per31/8)
let lag31_frac = lag31/(per31/8)
let duty16_pct = 100*hi16/(per16/3)
let lag16_frac = lag16/(per16/3)
let ckm_pos31 = (tm31-tb31)/(ta31-tb31)
let ckm_pos16 = (tm16-tb16)/(ta16-tb16)
let ckm_per_frac = (ckmper31/16)/(per31/8)
print f31_mhz f24_mhz f16_mhz f8_mhz f4_mhz duty31_pct lag31_frac duty16_pct lag16_frac ckm_pos31 ckm_pos16 ckm_per_frac
meas tran cka_skmax max v(cka) from=420n to=500n
meas tran cka_skmin min v(cka) from=420n to=500n
meas tran ckb_skmax max v(ckb) from=420n to=500n
meas tran ckb_skmin min v(ckb) from=420n to=500n
meas tran ckm_skper trig v(ckm) val=vt td=420n rise=1 targ v(ckm) val=vt td=420n rise=9
let skip_cka_swing_v = cka_skmax - cka_skmin
let skip_ckb_swing_v = ckb_skmax - ckb_skmin
let skip_ckm_mhz = 8e-6/ckm_skper
print skip_cka_swing_v skip_ckb_swing_v skip_ckm_mhz
meas tran cka_h0 max v(cka) from=10n to=50n
meas tran ckb_h0 max v(ckb) from=10n to=50n
meas tran ckm_h0 max v(ckm) from=10n to=50n
meas tran cka_h1 max v(cka) from=2250n to=2350n
meas tran ckb_h1 max v(ckb) from=2250n to=2350n
meas tran ckm_h1 max v(ckm) from=2250n to=2350n
meas tran idd_h0 avg i(vdd) from=20n to=50n
meas tran idd_halt avg i(vdd) from=2250n to=2350n
meas tran idd31 avg i(vdd) from=150n to=400n
meas tran idd16 avg i(vdd) from=900n to=1050n
let halt_max_v = max(vector(1)*cka_h0, ckb_h0)
let halt_max_v = max(halt_max_v, ckm_h0)
let halt_max_v = max(halt_max_v, cka_h1)
let halt_max_v = max(halt_max_v, ckb_h1)
let halt_max_v = max(halt_max_v, ckm_h1)
let idd_halt_ua = -1e6*idd_halt
let idd_h0_ua = -1e6*idd_h0
let idd31_ua = -1e6*idd31
let idd16_ua = -1e6*idd16
print halt_max_v idd_h0_ua idd_halt_ua idd31_ua idd16_ua
.endc
.end
