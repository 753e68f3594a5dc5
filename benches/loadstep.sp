* loadstep: with the 1.3 V rail at 1 mA, the 2.0 V rail's load steps from 0.1 to 1 mA in 10 ns.
* Begins from the running state (benches/running_ic.sp); EN at 20 ns; calibration; loads in at
* 0.54 us, as soon as calibration has ended, ramped over 0.2 us (V13 1 mA, V20 0.1 mA); the step
* at 1.26 us, once both rails' cycle means have been inside 3% for 0.2 us (benches/measure.py
* checks it: else the run is void); the run ends 0.75 us after the step (a rail still outside 3%
* at the end voids the run, so a recovery is never read as shorter than it was; V20 recovers in
* about 0.6 us at tt, where the restarted up cell waits for a fresh decision).
* Prints (benches/measure.py): v13_excursion_mv (V13's largest excursion after the step from its
* mean over the 0.2 us before it), v13_recover_us and v20_recover_us (from the step until the
* rail's cycle means are within 3% and stay there).
.param vin_lo={vdd} vin_hi={vdd} t_up=1 t_dn=2 t_en=20n t_load=0.54u t_step=1.26u t_after=0.75u
.param t_end={t_step + t_after}
.csparam vlogic={vlogic} t_step={t_step}
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/running_ic.sp
VML20 V20 l20 0
IL20 l20 0 pwl(0 0 {t_load} 0 {t_load+0.2u} 0.1m {t_step} 0.1m {t_step+10n} 1m)
VML13 V13 l13 0
IL13 l13 0 pwl(0 0 {t_load} 0 {t_load+0.2u} 1m)
.tran 2n {t_end} 0 0.05n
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
echo "t_step = $&t_step" >> cfg.txt
echo "t_before = 0.2e-6" >> cfg.txt
echo "t_settled = 0.2e-6" >> cfg.txt
.endc
.end
