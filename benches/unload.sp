* unload: one rail's load steps from 1 mA to 0 in 10 ns while the other stays at 1 mA (unload =
* 20: the 2.0 V rail's load is removed; unload = 13: the 1.3 V rail's). A high reading of the
* unloaded rail's comparator blocks its cell's next power edge directly and a run of highs drops
* its slices and stops it, so the rail must not stay high while its divider alone bleeds it.
* Begins from the running state; EN at 20 ns; calibration; both loads ramp in from t_load over 0.2 us; the step at
* t_step, once both rails' cycle means have been inside 3% for 0.2 us (else the run is void);
* the run ends t_after = 2.0 us after the step: the row asks both rails back within 3% and
* staying there inside 2 us, so the run shows that much and no more (a rail still outside 3%
* at the end voids the run; a stopped cell's rail is then judged over its 1 us windows).
* Prints (benches/measure.py): recover_us, the later of the two rails from the step until its
* cycle means are within 3% and stay there (0 if they never left), and excursion_mv, the
* unloaded rail's largest rise above its target.
.param vin_lo={vdd} vin_hi={vdd} t_up=1 t_dn=2 t_en=20n t_load=0.54u t_step=1.2u t_after=2.0u
.param t_end={t_step + t_after}
.param unload=20
.csparam vlogic={vlogic} t_step={t_step} unload={unload}
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/running_ic.sp
VML20 V20 l20 0
IL20 l20 0 pwl(0 0 {t_load} 0 {t_load+0.2u} 1m {t_step} 1m {t_step+10n} {unload < 16 ? 1m : 0})
VML13 V13 l13 0
IL13 l13 0 pwl(0 0 {t_load} 0 {t_load+0.2u} 1m {t_step} 1m {t_step+10n} {unload < 16 ? 0 : 1m})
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
echo "t_settled = 0.2e-6" >> cfg.txt
echo "unload = $&unload" >> cfg.txt
.endc
.end
