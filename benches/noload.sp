* noload: mean current from the 3.3 V supply with no load on either rail, after calibration.
* Begins from the running state (benches/running_ic.sp); EN at 20 ns; with no load the cells
* skip edges and stop, and restart when a rail reads low (refreshes). The window, 0.9 to 3.9 us,
* must hold at least two refreshes of each cell that stops (benches/measure.py voids the run
* otherwise), so that the figure carries the refresh charge, not leakage alone.
* Prints (benches/measure.py): iin_ua, the VIN source's mean current over the window, and
* refreshes20, refreshes13 (bursts of power edges after a pause in the window).
.param vin_lo={vdd} vin_hi={vdd} t_up=1 t_dn=2 t_en=20n t0=0.9u t1=3.9u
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
