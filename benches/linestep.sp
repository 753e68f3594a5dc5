* linestep: both rails' cycle means through a 300 mV input step of 100 ns, up and back down.
* VIN (at its source) sits at 3.15 V, steps to 3.45 V in 100 ns at t_up and back in 100 ns at
* t_dn, both rails at 1 mA, ramped in from t_load over 0.2 us as soon as calibration has ended.
* Begins from the running state; EN at 20 ns; the loop must have been settled (both rails'
* cycle means inside 3%) for 0.2 us before the first step, else the run is void. At 3.15 V
* the down cell climbs back from the load's catch only by about 1.4 us (tt; the step at
* 1.3 us found V13 4.2% off), so the step comes at 1.6 us with today's controller; each step
* is followed by 0.3 us, where the cycle means' excursion and return lie (slow_cold: 1.48%
* worst). The window is t_up to the run's end. Timings are parameters, to move with the loop.
* Prints (benches/measure.py): mean_err_pct, the worst cycle mean of both rails in the window.
.param vin_lo=3.15 vin_hi=3.45 t_en=20n t_load=0.54u t_up=1.6u t_after=0.3u
.param t_dn={t_up + t_after} t0={t_up} t1={t_dn + t_after}
.csparam vlogic={vlogic} t0={t0} t1={t1} t_up={t_up}
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/running_ic.sp
VML20 V20 l20 0
IL20 l20 0 pwl(0 0 {t_load} 0 {t_load+0.2u} 1m)
VML13 V13 l13 0
IL13 l13 0 pwl(0 0 {t_load} 0 {t_load+0.2u} 1m)
.tran 2n {t1} 0 0.05n
.control
save v(V20) v(V13) v(xdut.cka20) v(xdut.cka13)
run
rusage all
let v20 = v(V20)
let v13 = v(V13)
let cka20 = v(xdut.cka20)
let cka13 = v(xdut.cka13)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v20 v13 cka20 cka13
echo "vlogic = $&vlogic" > cfg.txt
echo "v20_target = 2.0" >> cfg.txt
echo "v13_target = 1.3" >> cfg.txt
echo "t0 = $&t0" >> cfg.txt
echo "t1 = $&t1" >> cfg.txt
echo "t_up = $&t_up" >> cfg.txt
echo "t_settled = 0.2e-6" >> cfg.txt
.endc
.end
