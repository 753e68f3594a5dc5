* dco_tb: DCO f_sw against code, edge skip, halt (benches/cells/dco_tb.sp)
* What it measures: f_sw from CKA's period at codes 31, 24, 16, 8, 4, 2, 1 (one transient,
* the thermometer code stepped down), CKA duty and CKB's quarter-period lag at code 31,
* that CKA/CKB hold while SKIP is high and CKM keeps running, and the halt state (RUN low:
* CKA = CKB = CKM = 0) with its supply current. VDDL current is averaged at code 31 and 1.
* Sources: VDDL through 0.5 ohm with 10 pF of local decoupling; code lines through 100 ohm with 100 ps edges; RUN and SKIP
* from kit buffers (as the controller and comparator drive them). Loads: CKA, CKB 15 fF
* (level-shifter input 5 fF + 10 fF wire), CKM 15 fF (cal_mux and comparator clock buffer).
* Schedule: RUN low until 100 ns; code 31 to 900 ns with SKIP high 600-800 ns; code 24 to
* 1.2 us, 16 to 1.5 us, 8 to 1.9 us, 4 to 2.5 us, 2 to 3.7 us, 1 to 5.5 us; RUN low at 5.5 us.
VDD VDDS 0 {vlogic}
RDD VDDS VDDL 0.5
CDD VDDL 0 10p
VRUNS RUNS 0 PWL(0 0 100n 0 100.1n {vlogic} 5500n {vlogic} 5500.1n 0)
XBR RUN RUNS VDDL 0 sg13g2_buf_1
VSKS SKS 0 PWL(0 0 600n 0 600.1n {vlogic} 800n {vlogic} 800.1n 0)
XBS SKIP SKS VDDL 0 sg13g2_buf_1
VT0 TS0 0 PWL(0 {vlogic})
RT0 TS0 T0 100
VT1 TS1 0 PWL(0 {vlogic} 3700n {vlogic} 3700.1n 0)
RT1 TS1 T1 100
VT2 TS2 0 PWL(0 {vlogic} 2500n {vlogic} 2500.1n 0)
RT2 TS2 T2 100
VT3 TS3 0 PWL(0 {vlogic} 2500n {vlogic} 2500.1n 0)
RT3 TS3 T3 100
VT4 TS4 0 PWL(0 {vlogic} 1900n {vlogic} 1900.1n 0)
RT4 TS4 T4 100
VT5 TS5 0 PWL(0 {vlogic} 1900n {vlogic} 1900.1n 0)
RT5 TS5 T5 100
VT6 TS6 0 PWL(0 {vlogic} 1900n {vlogic} 1900.1n 0)
RT6 TS6 T6 100
VT7 TS7 0 PWL(0 {vlogic} 1900n {vlogic} 1900.1n 0)
RT7 TS7 T7 100
VT8 TS8 0 PWL(0 {vlogic} 1500n {vlogic} 1500.1n 0)
RT8 TS8 T8 100
VT9 TS9 0 PWL(0 {vlogic} 1500n {vlogic} 1500.1n 0)
RT9 TS9 T9 100
VT10 TS10 0 PWL(0 {vlogic} 1500n {vlogic} 1500.1n 0)
RT10 TS10 T10 100
VT11 TS11 0 PWL(0 {vlogic} 1500n {vlogic} 1500.1n 0)
RT11 TS11 T11 100
VT12 TS12 0 PWL(0 {vlogic} 1500n {vlogic} 1500.1n 0)
RT12 TS12 T12 100
VT13 TS13 0 PWL(0 {vlogic} 1500n {vlogic} 1500.1n 0)
RT13 TS13 T13 100
VT14 TS14 0 PWL(0 {vlogic} 1500n {vlogic} 1500.1n 0)
RT14 TS14 T14 100
VT15 TS15 0 PWL(0 {vlogic} 1500n {vlogic} 1500.1n 0)
RT15 TS15 T15 100
VT16 TS16 0 PWL(0 {vlogic} 1200n {vlogic} 1200.1n 0)
RT16 TS16 T16 100
VT17 TS17 0 PWL(0 {vlogic} 1200n {vlogic} 1200.1n 0)
RT17 TS17 T17 100
VT18 TS18 0 PWL(0 {vlogic} 1200n {vlogic} 1200.1n 0)
RT18 TS18 T18 100
VT19 TS19 0 PWL(0 {vlogic} 1200n {vlogic} 1200.1n 0)
RT19 TS19 T19 100
VT20 TS20 0 PWL(0 {vlogic} 1200n {vlogic} 1200.1n 0)
RT20 TS20 T20 100
VT21 TS21 0 PWL(0 {vlogic} 1200n {vlogic} 1200.1n 0)
RT21 TS21 T21 100
VT22 TS22 0 PWL(0 {vlogic} 1200n {vlogic} 1200.1n 0)
RT22 TS22 T22 100
VT23 TS23 0 PWL(0 {vlogic} 1200n {vlogic} 1200.1n 0)
RT23 TS23 T23 100
VT24 TS24 0 PWL(0 {vlogic} 900n {vlogic} 900.1n 0)
RT24 TS24 T24 100
VT25 TS25 0 PWL(0 {vlogic} 900n {vlogic} 900.1n 0)
RT25 TS25 T25 100
VT26 TS26 0 PWL(0 {vlogic} 900n {vlogic} 900.1n 0)
RT26 TS26 T26 100
VT27 TS27 0 PWL(0 {vlogic} 900n {vlogic} 900.1n 0)
RT27 TS27 T27 100
VT28 TS28 0 PWL(0 {vlogic} 900n {vlogic} 900.1n 0)
RT28 TS28 T28 100
VT29 TS29 0 PWL(0 {vlogic} 900n {vlogic} 900.1n 0)
RT29 TS29 T29 100
VT30 TS30 0 PWL(0 {vlogic} 900n {vlogic} 900.1n 0)
RT30 TS30 T30 100
XDUT VDDL 0 RUN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18
+ T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 SKIP CKA CKB CKM dco
CLA CKA 0 15f
CLB CKB 0 15f
CLM CKM 0 15f
.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6
.csparam vt={vlogic/2}
.tran 1n 5700n
.control
set noaskquit
save v(cka) v(ckb) v(ckm) i(vdd)
run
meas tran per31 trig v(cka) val=vt td=300n rise=1 targ v(cka) val=vt td=300n rise=9
meas tran hi31 trig v(cka) val=vt td=300n rise=1 targ v(cka) val=vt td=300n fall=1
meas tran lag31 trig v(cka) val=vt td=300n rise=1 targ v(ckb) val=vt td=300n rise=1
meas tran per24 trig v(cka) val=vt td=1000n rise=1 targ v(cka) val=vt td=1000n rise=5
meas tran per16 trig v(cka) val=vt td=1300n rise=1 targ v(cka) val=vt td=1300n rise=3
meas tran per8 trig v(cka) val=vt td=1600n rise=1 targ v(cka) val=vt td=1600n rise=3
meas tran per4 trig v(cka) val=vt td=2050n rise=1 targ v(cka) val=vt td=2050n rise=2
meas tran per2 trig v(cka) val=vt td=2750n rise=1 targ v(cka) val=vt td=2750n rise=2
meas tran per1 trig v(cka) val=vt td=4000n rise=1 targ v(cka) val=vt td=4000n rise=2
let f31_mhz = 8e-6/per31
let f24_mhz = 4e-6/per24
let f16_mhz = 2e-6/per16
let f8_mhz = 2e-6/per8
let f4_mhz = 1e-6/per4
let f2_mhz = 1e-6/per2
let f1_mhz = 1e-6/per1
let duty31_pct = 100*hi31/(per31/8)
let lag31_frac = lag31/(per31/8)
print f31_mhz f24_mhz f16_mhz f8_mhz f4_mhz f2_mhz f1_mhz duty31_pct lag31_frac
* skip: CKA and CKB frozen from 620 to 800 ns, CKM still toggling
meas tran cka_skmax max v(cka) from=620n to=800n
meas tran cka_skmin min v(cka) from=620n to=800n
meas tran ckb_skmax max v(ckb) from=620n to=800n
meas tran ckb_skmin min v(ckb) from=620n to=800n
meas tran ckm_skper trig v(ckm) val=vt td=620n rise=1 targ v(ckm) val=vt td=620n rise=5
let skip_cka_swing_v = cka_skmax - cka_skmin
let skip_ckb_swing_v = ckb_skmax - ckb_skmin
let skip_ckm_mhz = 4e-6/ckm_skper
print skip_cka_swing_v skip_ckb_swing_v skip_ckm_mhz
* halt: before RUN and after RUN falls
meas tran cka_h0 max v(cka) from=20n to=100n
meas tran ckm_h0 max v(ckm) from=20n to=100n
meas tran cka_h1 max v(cka) from=5550n to=5700n
meas tran ckb_h1 max v(ckb) from=5550n to=5700n
meas tran ckm_h1 max v(ckm) from=5550n to=5700n
meas tran idd_halt avg i(vdd) from=50n to=100n
meas tran idd31 avg i(vdd) from=300n to=600n
meas tran idd1 avg i(vdd) from=4000n to=5500n
let halt_max_v = max(vector(1)*cka_h0, ckm_h0)
let halt_max_v = max(halt_max_v, cka_h1)
let halt_max_v = max(halt_max_v, ckb_h1)
let halt_max_v = max(halt_max_v, ckm_h1)
let idd_halt_ua = -1e6*idd_halt
let idd31_ua = -1e6*idd31
let idd1_ua = -1e6*idd1
print halt_max_v idd_halt_ua idd31_ua idd1_ua
.endc
.end
