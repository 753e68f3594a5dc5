* div_tb: div20 and div13 current, tap accuracy and step settling (benches/cells/div_tb.sp)
* What it measures: each divider's current from its rail; the tap's ratio error against 2/5
* and 8/13; REFR against VREF; and how the tap follows a 50 mV rail step with a 1 ns edge:
* the tap's error 2 ns and 10 ns after the step, in percent of the tap's own step (ideal
* ratio x 50 mV), and in mV.
* Sources: rails through 1 ohm (the rail's own 400 pF makes it stiff); VREF through 1 kohm
* with 10 pF of decoupling, as at the top level. Loads: each tap carries cal_mux's 150 fF
* MIM (CI) and the comparator's input gate (~30 fF, an estimate); each REFR the 30 fF gate.
VT20 S20 0 PWL(0 2.0 100n 2.0 101n 2.05)
RT20 S20 TOP20 1
VT13 S13 0 PWL(0 1.3 100n 1.3 101n 1.35)
RT13 S13 TOP13 1
VREFS VRS 0 0.8
RREF VRS VREF 1k
CREF VREF 0 10p
XD20 TOP20 TAP20 REFR20 VREF 0 div20
XD13 TOP13 TAP13 REFR13 VREF 0 div13
CL20 TAP20 0 30f
XCI20 TAP20 0 cap_cmim w=10e-6 l=10e-6
CR20 REFR20 0 30f
CL13 TAP13 0 30f
XCI13 TAP13 0 cap_cmim w=10e-6 l=10e-6
CR13 REFR13 0 30f
.tran 0.1n 200n
.control
set noaskquit
run
meas tran i20 avg i(vt20) from=50n to=99n
meas tran i13 avg i(vt13) from=50n to=99n
meas tran v20 avg v(tap20) from=50n to=99n
meas tran v13 avg v(tap13) from=50n to=99n
meas tran r20 avg v(refr20) from=50n to=99n
meas tran r13 avg v(refr13) from=50n to=99n
meas tran a20 find v(tap20) at=103n
meas tran b20 find v(tap20) at=111n
meas tran a13 find v(tap13) at=103n
meas tran b13 find v(tap13) at=111n
let i20_ua = -1e6*i20
let i13_ua = -1e6*i13
let tap20_err_pct = 100*(v20/(2.0*2/5) - 1)
let tap13_err_pct = 100*(v13/(1.3*8/13) - 1)
let refr20_err_mv = 1000*(r20 - 0.8)
let refr13_err_mv = 1000*(r13 - 0.8)
* the tap's final value after the step, from its own measured ratio
let f20 = v20*2.05/2.0
let f13 = v13*1.35/1.3
let step20_err2ns_pct = 100*(a20 - f20)/(0.05*2/5)
let step20_err10ns_pct = 100*(b20 - f20)/(0.05*2/5)
let step13_err2ns_pct = 100*(a13 - f13)/(0.05*8/13)
let step13_err10ns_pct = 100*(b13 - f13)/(0.05*8/13)
let step20_err10ns_mv = 1000*(b20 - f20)
let step13_err10ns_mv = 1000*(b13 - f13)
print i20_ua i13_ua tap20_err_pct tap13_err_pct refr20_err_mv refr13_err_mv
print step20_err2ns_pct step20_err10ns_pct step13_err2ns_pct step13_err10ns_pct step20_err10ns_mv step13_err10ns_mv
.endc
.end
