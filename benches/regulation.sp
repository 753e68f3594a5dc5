* regulation: both rails' cycle means, ripple and efficiency at loads {i20} and {i13}.
* Begins from the running state (benches/running_ic.sp) with the loads off; EN rises at 20 ns;
* the controller calibrates both comparators (0.63 us) and runs; the loads step in at 0.7 us,
* once the rails have read high, with 10 ns edges; the window is 1.5 to 2.0 us (about 15
* cycles at full load), after the loop has caught the load (about 0.7 us at tt, from k = 1 and
* code 16). The time step is adaptive; 2 ns is only its ceiling.
* Prints (benches/measure.py): v20_mean_err_pct, v13_mean_err_pct, mean_err_pct (the worse),
* v20_ripple_mv, v13_ripple_mv, efficiency_pct (all VIN and VDDL power plus the controller's
* named 2 pJ per 50 MHz clock); and the slices and code each cell ends at.
.param vin_lo={vdd} vin_hi={vdd} t_up=1 t_dn=2 t_en=20n t_load=0.7u t0=1.5u t1=2.0u
.csparam vlogic={vlogic} t0={t0} t1={t1}
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/running_ic.sp
VML20 V20 l20 0
IL20 l20 0 pwl(0 0 {t_load} 0 {t_load+10n} {i20})
VML13 V13 l13 0
IL13 l13 0 pwl(0 0 {t_load} 0 {t_load+10n} {i13})
.tran 2n {t1}
.control
save v(V20) v(V13) v(VINP) v(VDDLP) i(VVIN) i(VVDDL) i(VML20) i(VML13) v(xdut.cka20) v(xdut.cka13)
+ v(xdut.s20_0) v(xdut.s20_1) v(xdut.s20_2) v(xdut.s20_3) v(xdut.s13_0) v(xdut.s13_1) v(xdut.s13_2) v(xdut.s13_3)
run
let v20 = v(V20)
let v13 = v(V13)
let vinp = v(VINP)
let vddlp = v(VDDLP)
let ivin = i(VVIN)
let ivddl = i(VVDDL)
let il20 = i(VML20)
let il13 = i(VML13)
let cka20 = v(xdut.cka20)
let cka13 = v(xdut.cka13)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v20 v13 vinp vddlp ivin ivddl il20 il13 cka20 cka13
echo "vlogic = $&vlogic" > cfg.txt
echo "v20_target = 2.0" >> cfg.txt
echo "v13_target = 1.3" >> cfg.txt
echo "t0 = $&t0" >> cfg.txt
echo "t1 = $&t1" >> cfg.txt
echo "e_ctrl_pj = 2" >> cfg.txt
echo "f_clk_mhz = 50" >> cfg.txt
let n = length(v20) - 1
* gt, not '>': in a control line '>' redirects the output to a file
let sl20 = (v(xdut.s20_0)[n] gt 0.6) + (v(xdut.s20_1)[n] gt 0.6) + (v(xdut.s20_2)[n] gt 0.6) + (v(xdut.s20_3)[n] gt 0.6)
let sl13 = (v(xdut.s13_0)[n] gt 0.6) + (v(xdut.s13_1)[n] gt 0.6) + (v(xdut.s13_2)[n] gt 0.6) + (v(xdut.s13_3)[n] gt 0.6)
echo "v20_slices = $&sl20"
echo "v13_slices = $&sl13"
.endc
.end
