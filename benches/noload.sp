* noload: mean current from the 3.3 V supply with no load on either rail, after calibration.
* Begins from the running state (benches/running_ic.sp); EN at 20 ns; after calibration each
* cell starts, lifts its rail and stops, and restarts when its rail reads low (a refresh).
* The window t0..t1 must hold at least one refresh of each cell, and be no longer than the
* refreshes it holds times the shortest refresh period seen (benches/measure.py voids the run
* otherwise): a mean that counts each refresh at least as often as it comes can read high,
* never low, and one without a refresh reads leakage alone. t0 is once both cells have
* stopped after their start (0.86 us at tt); t1 is a parameter. With today's controller the
* up cell's first refresh at tt comes far later than any run CI can afford (regulation at
* 0 / 1 mA, tt: V20 stopped at 0.86 us 1.3% above its target and drained 2.3 mV a us through
* 3.3 us without a refresh): this deck holds 1.6 us, the window that covers a cell refreshing
* at least every 1.6 us (fast_hot's up cell refreshes about every 0.8 us).
* Prints (benches/measure.py): iin_ua, the VIN source's mean current over the window,
* refreshes20, refreshes13 and each pausing cell's shortest refresh period.
.param vin_lo={vdd} vin_hi={vdd} t_up=1 t_dn=2 t_en=20n t0=0.9u t_win=1.6u
.param t1={t0 + t_win}
.csparam vlogic={vlogic} t0={t0} t1={t1}
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/running_ic.sp
.tran 2n {t1} 0 0.05n
.control
save i(VVIN) v(V20) v(V13) v(xdut.cka20) v(xdut.cka13)
run
rusage all
let ivin = i(VVIN)
let v20 = v(V20)
let v13 = v(V13)
let cka20 = v(xdut.cka20)
let cka13 = v(xdut.cka13)
set wr_singlescale
set wr_vecnames
wrdata wave.txt ivin v20 v13 cka20 cka13
echo "vlogic = $&vlogic" > cfg.txt
echo "v20_target = 2.0" >> cfg.txt
echo "v13_target = 1.3" >> cfg.txt
echo "t0 = $&t0" >> cfg.txt
echo "t1 = $&t1" >> cfg.txt
.endc
.end
