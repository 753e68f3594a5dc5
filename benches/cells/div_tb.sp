* div_tb: div20 and div13 current, tap accuracy and step settling (benches/cells/div_tb.sp)
* What it measures: each divider's current from its rail; the tap's ratio error against 2/5
* and 8/13; REFR against VREF; and how the tap follows a 50 mV rail step with a 1 ns edge:
* the tap's error 2 ns and 10 ns after the step, in percent of the tap's own step (ideal
* ratio x 50 mV), and in mV (the capacitive ratio against the resistive one, every capacitance
* on the tap counted); and how each tap and each REFR recover from a charge of 136 fC put on
* them at 300 ns (INP's ~170 fF, the comparator's hold capacitor and junctions, brought from
* 0.8 V onto a tap at 0 V when calibration ends): the first deviation and the recovery time
* constant (time to fall to 1/e of it), tau20_us and tau13_us for the taps, taur20_us and
* taur13_us for the replicas.
* Sources: rails through 1 ohm (the rail's own 400 pF makes it stiff); VREF through 1 kohm
* with 10 pF of decoupling, as at the top level. Loads: each tap and each REFR carry the
* comparator's 150 fF hold capacitor (as while it samples) and 30 fF for cal_mux's and the
* sampling switch's junctions and wire (an estimate; the dividers' sizing allows 60 fF).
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
XCH20 TAP20 0 cap_cmim w=10e-6 l=10e-6
CR20 REFR20 0 30f
XCN20 REFR20 0 cap_cmim w=10e-6 l=10e-6
CL13 TAP13 0 30f
XCH13 TAP13 0 cap_cmim w=10e-6 l=10e-6
CR13 REFR13 0 30f
XCN13 REFR13 0 cap_cmim w=10e-6 l=10e-6
* 136 fC in 1 ns into each tap and each REFR at 300 ns
IQ20 0 TAP20 PWL(0 0 300n 0 300.01n 136u 301n 136u 301.01n 0)
IQ13 0 TAP13 PWL(0 0 300n 0 300.01n 136u 301n 136u 301.01n 0)
IQR20 0 REFR20 PWL(0 0 300n 0 300.01n 136u 301n 136u 301.01n 0)
IQR13 0 REFR13 PWL(0 0 300n 0 300.01n 136u 301n 136u 301.01n 0)
.tran 0.1n 2.5u 0 2n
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
* the charge's first deviation (1 ns after it ends) and its 1/e point, against the value at 295 ns
meas tran s20 find v(tap20) at=295n
meas tran s13 find v(tap13) at=295n
meas tran sr20 find v(refr20) at=295n
meas tran sr13 find v(refr13) at=295n
meas tran p20 find v(tap20) at=302n
meas tran p13 find v(tap13) at=302n
meas tran pr20 find v(refr20) at=302n
meas tran pr13 find v(refr13) at=302n
let e20 = s20 + (p20 - s20)/exp(1)
let e13 = s13 + (p13 - s13)/exp(1)
let er20 = sr20 + (pr20 - sr20)/exp(1)
let er13 = sr13 + (pr13 - sr13)/exp(1)
meas tran te20 when v(tap20)=$&e20 fall=1 from=302n
meas tran te13 when v(tap13)=$&e13 fall=1 from=302n
meas tran ter20 when v(refr20)=$&er20 fall=1 from=302n
meas tran ter13 when v(refr13)=$&er13 fall=1 from=302n
let dump20_mv = 1000*(p20 - s20)
let dump13_mv = 1000*(p13 - s13)
let dumpr20_mv = 1000*(pr20 - sr20)
let dumpr13_mv = 1000*(pr13 - sr13)
let tau20_us = 1e6*(te20 - 301n)
let tau13_us = 1e6*(te13 - 301n)
let taur20_us = 1e6*(ter20 - 301n)
let taur13_us = 1e6*(ter13 - 301n)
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
print dump20_mv dump13_mv dumpr20_mv dumpr13_mv tau20_us tau13_us taur20_us taur13_us
.endc
.end
