* startup: from enable, calibration included, until both rails' cycle means are within 3% and
* stay there. Every rail and flying capacitor starts at 0 V with VIN and VDDL up; EN rises at
* 20 ns. With full = 0 (the default) the rails carry no load; with full = 1 the full load as
* resistors (2 kohm on V20, 1.3 kohm on V13: 1 mA each at target). The run ends at 3.0 us: a
* rail whose cycle means are not inside 3% for good by then voids the run (no figure), so a
* start-up is never read as shorter than it was.
* Prints (benches/measure.py): settle_us (the later rail, from EN), cb_min_mv (the lowest V(CB)
* of every slice of both cells) and well_margin_mv (the least margin of V(CB) or V(CT) below
* VIN, the n-well of the pmos switches S1, S2 and S3, over every slice).
.param vin_lo={vdd} vin_hi={vdd} t_up=1 t_dn=2 t_en=20n t_end=3.0u full=0
.csparam vlogic={vlogic} t_en={t_en}
.include $ROOT/benches/fixture.sp
RL20 V20 0 {full > 0.5 ? 2k : 1e9}
RL13 V13 0 {full > 0.5 ? 1.3k : 1e9}
.ic v(V20)=0 v(V13)=0
.ic v(xdut.ct13_10)=0 v(xdut.cb13_10)=0 v(xdut.ct13_11)=0 v(xdut.cb13_11)=0 v(xdut.ct13_12)=0 v(xdut.cb13_12)=0 v(xdut.ct13_13)=0 v(xdut.cb13_13)=0 v(xdut.ct13_20)=0 v(xdut.cb13_20)=0 v(xdut.ct13_21)=0 v(xdut.cb13_21)=0 v(xdut.ct13_22)=0 v(xdut.cb13_22)=0 v(xdut.ct13_23)=0 v(xdut.cb13_23)=0 v(xdut.ct20_10)=0 v(xdut.cb20_10)=0 v(xdut.ct20_11)=0 v(xdut.cb20_11)=0 v(xdut.ct20_12)=0 v(xdut.cb20_12)=0 v(xdut.ct20_13)=0 v(xdut.cb20_13)=0 v(xdut.ct20_20)=0 v(xdut.cb20_20)=0 v(xdut.ct20_21)=0 v(xdut.cb20_21)=0 v(xdut.ct20_22)=0 v(xdut.cb20_22)=0 v(xdut.ct20_23)=0 v(xdut.cb20_23)=0
.tran 2n {t_end} 0 0.05n
.control
save v(V20) v(V13) v(VINP) v(xdut.cka20) v(xdut.cka13)
+ v(xdut.cb13_10) v(xdut.ct13_10) v(xdut.cb13_11) v(xdut.ct13_11) v(xdut.cb13_12) v(xdut.ct13_12) v(xdut.cb13_13) v(xdut.ct13_13) v(xdut.cb13_20) v(xdut.ct13_20) v(xdut.cb13_21) v(xdut.ct13_21) v(xdut.cb13_22) v(xdut.ct13_22) v(xdut.cb13_23) v(xdut.ct13_23) v(xdut.cb20_10) v(xdut.ct20_10) v(xdut.cb20_11) v(xdut.ct20_11) v(xdut.cb20_12) v(xdut.ct20_12) v(xdut.cb20_13) v(xdut.ct20_13) v(xdut.cb20_20) v(xdut.ct20_20) v(xdut.cb20_21) v(xdut.ct20_21) v(xdut.cb20_22) v(xdut.ct20_22) v(xdut.cb20_23) v(xdut.ct20_23)
run
rusage all
let v20 = v(V20)
let v13 = v(V13)
let cka20 = v(xdut.cka20)
let cka13 = v(xdut.cka13)
let cb_13_10 = v(xdut.cb13_10)
let cb_13_11 = v(xdut.cb13_11)
let cb_13_12 = v(xdut.cb13_12)
let cb_13_13 = v(xdut.cb13_13)
let cb_13_20 = v(xdut.cb13_20)
let cb_13_21 = v(xdut.cb13_21)
let cb_13_22 = v(xdut.cb13_22)
let cb_13_23 = v(xdut.cb13_23)
let cb_20_10 = v(xdut.cb20_10)
let cb_20_11 = v(xdut.cb20_11)
let cb_20_12 = v(xdut.cb20_12)
let cb_20_13 = v(xdut.cb20_13)
let cb_20_20 = v(xdut.cb20_20)
let cb_20_21 = v(xdut.cb20_21)
let cb_20_22 = v(xdut.cb20_22)
let cb_20_23 = v(xdut.cb20_23)
let cbw_ct13_10 = v(xdut.ct13_10) - v(VINP)
let cbw_ct13_11 = v(xdut.ct13_11) - v(VINP)
let cbw_ct13_12 = v(xdut.ct13_12) - v(VINP)
let cbw_ct13_13 = v(xdut.ct13_13) - v(VINP)
let cbw_ct13_20 = v(xdut.ct13_20) - v(VINP)
let cbw_ct13_21 = v(xdut.ct13_21) - v(VINP)
let cbw_ct13_22 = v(xdut.ct13_22) - v(VINP)
let cbw_ct13_23 = v(xdut.ct13_23) - v(VINP)
let cbw_ct20_10 = v(xdut.ct20_10) - v(VINP)
let cbw_ct20_11 = v(xdut.ct20_11) - v(VINP)
let cbw_ct20_12 = v(xdut.ct20_12) - v(VINP)
let cbw_ct20_13 = v(xdut.ct20_13) - v(VINP)
let cbw_ct20_20 = v(xdut.ct20_20) - v(VINP)
let cbw_ct20_21 = v(xdut.ct20_21) - v(VINP)
let cbw_ct20_22 = v(xdut.ct20_22) - v(VINP)
let cbw_ct20_23 = v(xdut.ct20_23) - v(VINP)
let cbw_cb20_10 = v(xdut.cb20_10) - v(VINP)
let cbw_cb20_11 = v(xdut.cb20_11) - v(VINP)
let cbw_cb20_12 = v(xdut.cb20_12) - v(VINP)
let cbw_cb20_13 = v(xdut.cb20_13) - v(VINP)
let cbw_cb20_20 = v(xdut.cb20_20) - v(VINP)
let cbw_cb20_21 = v(xdut.cb20_21) - v(VINP)
let cbw_cb20_22 = v(xdut.cb20_22) - v(VINP)
let cbw_cb20_23 = v(xdut.cb20_23) - v(VINP)
set wr_singlescale
set wr_vecnames
wrdata wave0.txt v20 v13 cka20 cka13 cb_13_10 cb_13_11 cb_13_12 cb_13_13 cb_13_20 cb_13_21 cb_13_22 cb_13_23 cb_20_10 cb_20_11 cb_20_12 cb_20_13 cb_20_20 cb_20_21 cb_20_22 cb_20_23 cbw_ct13_10 cbw_ct13_11 cbw_ct13_12 cbw_ct13_13 cbw_ct13_20 cbw_ct13_21 cbw_ct13_22 cbw_ct13_23 cbw_ct20_10 cbw_ct20_11 cbw_ct20_12 cbw_ct20_13 cbw_ct20_20 cbw_ct20_21 cbw_ct20_22 cbw_ct20_23 cbw_cb20_10 cbw_cb20_11 cbw_cb20_12 cbw_cb20_13 cbw_cb20_20 cbw_cb20_21 cbw_cb20_22 cbw_cb20_23
echo "vlogic = $&vlogic" > cfg.txt
echo "v20_target = 2.0" >> cfg.txt
echo "v13_target = 1.3" >> cfg.txt
echo "t_en = $&t_en" >> cfg.txt
echo "runs = 1" >> cfg.txt
.endc
.end
