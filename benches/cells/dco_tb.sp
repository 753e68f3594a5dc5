* dco_tb: DCO f_sw against code, duty, quadrature, CKM position, edge skip, halt, start
* (benches/cells/dco_tb.sp). Run: signoff sim benches/cells/blocks.toml dco_tb --corner CORNER
* What it measures: f_sw from CKA's period at codes 31, 24, 16, 15, 8, 4 (one transient, the
* thermometer code stepped down), the step between each printed code and the next lower one
* (stepA_B_mhz; nonmonotonic_steps counts those not positive, 0 when all hold), CKA duty and
* CKB's lag (fraction of a period) at codes 31 and 16, CKM's rising edge between CKB's rise and
* CKA's fall (ckm_pos, 0.5 = midway) and its period against f_sw (ckm_per_frac 0.5 = twice a
* cycle), that CKA and CKB hold while SKIP is high and CKM keeps running, the halt state (RUN
* low: CKA = CKB = CKM = 0), the supply current (the decoupling's leakage included: idd_h0_ua,
* before the first RUN, is that leakage plus the DCO's halt current), and at the start (code
* 31) and at a restart after a halt (code 4) the first rises of CKA, CKB and CKM after RUN's
* (start_*_ns, restart_*_ns), CKM's highest level before them (ckm_pre_v: RUN's edge must not
* clock the comparator) and whether CKM's first rise follows the first two power edges
* (start_order, restart_order: 1).
* Supply: the chip's VDDL as the DCO sees it: the fixture's package (benches/fixture.sp: 1 ohm
* source, 1 nH bond wire with 3 ohm across it) into the chip's 100 pF VDDL decoupling (twelve
* 75 um MIM squares, XCDL1..12 of top/jescap.sp). Code lines through 100 ohm with 100 ps edges;
* RUN and SKIP from kit buffers (as the controller and the comparator drive them). Loads: CKA,
* CKB 15 fF (level-shifter input 5 fF + 10 fF wire, estimate), CKM 15 fF (cal_mux and
* comparator clock buffer, estimate).
* Schedule: RUN low until 50 ns; code 31 to 550 ns with SKIP high 400-500 ns; 24 to 850 ns,
* 16 to 1.2 us, 15 to 1.6 us, 8 to 2.15 us, 4 from then on; RUN low from 2.7 us, high again
* from 3.0 us (the restart, code 4) to the end (3.4 us). Each period is measured from 150 ns
* after its code step (250 to 280 ns at codes 8 and 4: the bias settles in about 84 / 140 ns
* there) and ends before the next step at every corner.
* Time step: at most 100 ps (.tran's tmax). Without it the step grows to 200-400 ps on the
* slow ring nodes, a squarer or latch then switches inside one step, half the Newton attempts
* fail, and once a failed attempt holds a NaN every retry starts from it (ngspice evaluates
* the kit's OSDI models at the last iterate, not at the last accepted point): "timestep too
* small" at any tolerance. 200 ps still stopped (350 ns, tt, trap 1e-3); 50 ps costs twice
* the points.
* Figures (schematic; gear 1e-4, xtrtol 7, rshunt 1e10, 3400 ns; f_sw in MHz at codes 31 / 24
* / 16 / 15 / 8 / 4, then the 15 -> 16 step; six to eight simulations on the machine):
*   tt        55.25 44.30 31.11 29.42 17.58 10.72   +1.69   50230 points, 7392 rejected, 190-219 s
*   slow_cold 37.54 30.90 22.41 21.25 13.07  8.03   +1.16   43337 points, 4491 rejected, 164 s
*   fast_hot  74.76 59.77 42.17 39.94 24.11 14.83   +2.23   59620 points, 11234 rejected, 254 s
*   nonmonotonic_steps 0 at each corner. Duty 49.86-50.10%, lag 0.254-0.259, ckm_pos
*   0.48-0.51, ckm_per_frac 0.50, skip swings < 2.3 mV, halt_max_v < 8 uV; idd31_ua 31.3 tt,
*   18.2 slow_cold, 54.7 fast_hot. Restart at code 4: CKA / CKB / CKM 23 / 62 / 76 ns after RUN at
*   tt, 29 / 78 / 97 slow_cold, 19 / 49 / 59 fast_hot; start at code 31: CKM 25 / 33 / 18 ns;
*   ckm_pre_v < 0.6 mV, start_order and restart_order 1 at each corner.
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
VRUNS RUNS 0 PWL(0 0 50n 0 50.1n {vlogic} 2700n {vlogic} 2700.1n 0 3000n 0 3000.1n {vlogic})
XBR RUN RUNS VDDL 0 sg13g2_buf_1
VSKS SKS 0 PWL(0 0 400n 0 400.1n {vlogic} 500n {vlogic} 500.1n 0)
XBS SKIP SKS VDDL 0 sg13g2_buf_1
* the code as a thermometer (T_i high when the code is above i), one source a group of lines
* that change together: 31 until 550 ns, 24, 16 from 850 ns, 15 from 1.2 us, 8 from 1.6 us,
* 4 from 2.15 us to the end; each line through its own 100 ohm
VC31 C31 0 PWL(0 {vlogic} 550n {vlogic} 550.1n 0)
RT24 C31 T24 100
RT25 C31 T25 100
RT26 C31 T26 100
RT27 C31 T27 100
RT28 C31 T28 100
RT29 C31 T29 100
RT30 C31 T30 100
VC24 C24 0 PWL(0 {vlogic} 850n {vlogic} 850.1n 0)
RT16 C24 T16 100
RT17 C24 T17 100
RT18 C24 T18 100
RT19 C24 T19 100
RT20 C24 T20 100
RT21 C24 T21 100
RT22 C24 T22 100
RT23 C24 T23 100
VC16 C16 0 PWL(0 {vlogic} 1200n {vlogic} 1200.1n 0)
RT15 C16 T15 100
VC15 C15 0 PWL(0 {vlogic} 1600n {vlogic} 1600.1n 0)
RT8 C15 T8 100
RT9 C15 T9 100
RT10 C15 T10 100
RT11 C15 T11 100
RT12 C15 T12 100
RT13 C15 T13 100
RT14 C15 T14 100
VC8 C8 0 PWL(0 {vlogic} 2150n {vlogic} 2150.1n 0)
RT4 C8 T4 100
RT5 C8 T5 100
RT6 C8 T6 100
RT7 C8 T7 100
VC4 C4 0 {vlogic}
RT0 C4 T0 100
RT1 C4 T1 100
RT2 C4 T2 100
RT3 C4 T3 100
XDUT VDDL 0 RUN
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30
+ SKIP CKA CKB CKM dco
CLA CKA 0 15f
CLB CKB 0 15f
CLM CKM 0 15f
.csparam vt={vlogic/2}
.tran 1n 3400n 0 100p
.control
set noaskquit
save v(cka) v(ckb) v(ckm) v(skip) v(run) i(vdd)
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
meas tran per16 trig v(cka) val=vt td=1000n rise=1 targ v(cka) val=vt td=1000n rise=4
meas tran ta16r when v(cka)=vt td=1000n rise=1
meas tran hi16 trig v(cka) val=vt td=1000n rise=1 targ v(cka) val=vt td=ta16r fall=1
meas tran lag16 trig v(cka) val=vt td=1000n rise=1 targ v(ckb) val=vt td=ta16r rise=1
meas tran tb16 when v(ckb)=vt td=1000n rise=1
meas tran tm16 when v(ckm)=vt td=tb16 rise=1
meas tran ta16 when v(cka)=vt td=tb16 fall=1
meas tran per15 trig v(cka) val=vt td=1350n rise=1 targ v(cka) val=vt td=1350n rise=4
meas tran per8 trig v(cka) val=vt td=1880n rise=1 targ v(cka) val=vt td=1880n rise=3
meas tran per4 trig v(cka) val=vt td=2400n rise=1 targ v(cka) val=vt td=2400n rise=2
let f31_mhz = 8e-6/per31
let f24_mhz = 4e-6/per24
let f16_mhz = 3e-6/per16
let f15_mhz = 3e-6/per15
let f8_mhz = 2e-6/per8
let f4_mhz = 1e-6/per4
let duty31_pct = 100*hi31/(per31/8)
let lag31_frac = lag31/(per31/8)
let duty16_pct = 100*hi16/(per16/3)
let lag16_frac = lag16/(per16/3)
let ckm_pos31 = (tm31-tb31)/(ta31-tb31)
let ckm_pos16 = (tm16-tb16)/(ta16-tb16)
let ckm_per_frac = (ckmper31/16)/(per31/8)
print f31_mhz f24_mhz f16_mhz f15_mhz f8_mhz f4_mhz
* monotonicity: each printed code's f_sw above the next lower one's, across the major carry
* (15 -> 16) and the other printed steps; nonmonotonic_steps counts the steps that are not
* positive (0 when all hold)
let step31_24_mhz = f31_mhz - f24_mhz
let step24_16_mhz = f24_mhz - f16_mhz
let step16_15_mhz = f16_mhz - f15_mhz
let step15_8_mhz = f15_mhz - f8_mhz
let step8_4_mhz = f8_mhz - f4_mhz
let nonmonotonic_steps = (step31_24_mhz le 0) + (step24_16_mhz le 0) + (step16_15_mhz le 0)
let nonmonotonic_steps = nonmonotonic_steps + (step15_8_mhz le 0) + (step8_4_mhz le 0)
print step31_24_mhz step24_16_mhz step16_15_mhz step15_8_mhz step8_4_mhz nonmonotonic_steps
print duty31_pct lag31_frac duty16_pct lag16_frac ckm_pos31 ckm_pos16 ckm_per_frac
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
meas tran cka_h1 max v(cka) from=2900n to=3000n
meas tran ckb_h1 max v(ckb) from=2900n to=3000n
meas tran ckm_h1 max v(ckm) from=2900n to=3000n
meas tran idd_h0 avg i(vdd) from=20n to=50n
meas tran idd_halt avg i(vdd) from=2900n to=3000n
meas tran idd31 avg i(vdd) from=150n to=400n
meas tran idd16 avg i(vdd) from=950n to=1100n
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
* start (RUN rises at 50 ns, code 31) and restart (RUN rises again at 3.0 us, code 4): the
* first rises of CKA, CKB and CKM after RUN's (ns), and CKM's highest level before its first
* rise (ckm_pre_v: RUN's own edge must not clock the comparator). start_order and
* restart_order are 1 when CKM's first rise comes after CKA's and CKB's first steps.
meas tran trun0 when v(run)=vt rise=1
meas tran tcka0 when v(cka)=vt rise=1
meas tran tckb0 when v(ckb)=vt rise=1
meas tran tckm0 when v(ckm)=vt rise=1
meas tran trun1 when v(run)=vt rise=2
meas tran tcka1 when v(cka)=vt td=3000n rise=1
meas tran tckb1 when v(ckb)=vt td=3000n rise=1
meas tran tckm1 when v(ckm)=vt td=3000n rise=1
meas tran ckm_pre0 max v(ckm) from=50n to=tcka0
meas tran ckm_pre1 max v(ckm) from=3000n to=tcka1
let start_cka_ns = 1e9*(tcka0 - trun0)
let start_ckb_ns = 1e9*(tckb0 - trun0)
let start_ckm_ns = 1e9*(tckm0 - trun0)
let restart_cka_ns = 1e9*(tcka1 - trun1)
let restart_ckb_ns = 1e9*(tckb1 - trun1)
let restart_ckm_ns = 1e9*(tckm1 - trun1)
let ckm_pre_v = max(vector(1)*ckm_pre0, ckm_pre1)
let start_order = (tckm0 gt tcka0) * (tckm0 gt tckb0)
let restart_order = (tckm1 gt tcka1) * (tckm1 gt tckb1)
print start_cka_ns start_ckb_ns start_ckm_ns restart_cka_ns restart_ckb_ns restart_ckm_ns
print ckm_pre_v start_order restart_order
.endc
.end
