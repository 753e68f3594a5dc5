* startup: from enable, calibration included, until both rails' cycle means are within 3% and
* stay there. Every rail and flying capacitor starts at 0 V with VIN and VDDL up; EN rises at
* 20 ns. With full = 0 (the default) the rails carry no load; with full = 1 the full load as
* resistors (2 kohm on V20, 1.3 kohm on V13: 1 mA each at target). With reen = 1 the bench
* holds EN low from t_off to t_on (a switch of 1 ohm from EN to VSS against the fixture's
* 50 ohm; 1.3 to 1.4 us, once the first start-up has settled, 1.03 us at tt) and the start-up is
* read from the second enable, with V13 and V20 still charged; t_rerun holds the second
* calibration (0.52 us), the cells' run and a stopped cell's 1 us window (EN low from 1.0 us,
* before V13 was up, and 1.6 us voided the eighth build's run at tt: doc/design-notes.md).
* The run ends at t_end (t_run, or t_on + t_rerun with reen = 1): a rail whose cycle means are
* not inside 3% for good by then voids the settling figure (no figure), so a start-up is never
* read as shorter than it was. t_run holds about 0.5 us after the settling with the full load
* (2.4 us: settled at 1.90 us at slow_cold, 1.27 us at tt and fast_hot); at no load the cells
* stop once the rails are up (0.95 us at tt; 1.62 us at slow_cold, where the cold-start charge
* on the taps holds the rails low for longer) and a stopped cell's first window closes 1 us
* later (benches/measure.py), so t_run is 2.7 us there. Both were shorter (1.7 and 2.1 us)
* and voided slow_cold (doc/design-notes.md, 'Eighth build').
* Prints (benches/measure.py): settle_us (the later rail, from the last EN rise), cb_min_mv
* (the lowest V(CB) of every slice of both cells) and well_margin_mv (the least margin of
* V(CB) or V(CT) below VIN, the n-well of the pmos switches S1, S2 and S3, over every slice);
* the junction figures print even where the settling figure is void. wave0.txt also holds each
* divider's tap and replica (tap13, refr13, tap20, refr20) and CALN.
.param vin_lo={vdd} vin_hi={vdd} t_up=1 t_dn=2 t_en=20n full=0 reen=0 t_off=1.3u t_on=1.4u
.param t_run={full > 0.5 ? 2.4u : 2.7u} t_rerun=1.9u
.param t_end={reen > 0.5 ? t_on + t_rerun : t_run}
.param t_last={reen > 0.5 ? t_on : t_en}
.csparam vlogic={vlogic} t_en={t_last}
.include $ROOT/benches/fixture.sp
* reen = 1: EN held low from t_off to t_on
VREEN reen_c 0 pwl(0 0 {t_off} 0 {t_off+100p} {reen > 0.5 ? 1 : 0} {t_on} {reen > 0.5 ? 1 : 0} {t_on+100p} 0)
SREEN EN 0 reen_c 0 sw_reen
.model sw_reen sw vt=0.5 vh=0 ron=1 roff=1e12
RL20 V20 0 {full > 0.5 ? 2k : 1e9}
RL13 V13 0 {full > 0.5 ? 1.3k : 1e9}
.ic v(V20)=0 v(V13)=0
.ic v(xdut.ct13_10)=0 v(xdut.cb13_10)=0 v(xdut.ct13_11)=0 v(xdut.cb13_11)=0 v(xdut.ct13_12)=0 v(xdut.cb13_12)=0 v(xdut.ct13_13)=0 v(xdut.cb13_13)=0 v(xdut.ct13_20)=0 v(xdut.cb13_20)=0 v(xdut.ct13_21)=0 v(xdut.cb13_21)=0 v(xdut.ct13_22)=0 v(xdut.cb13_22)=0 v(xdut.ct13_23)=0 v(xdut.cb13_23)=0 v(xdut.ct20_10)=0 v(xdut.cb20_10)=0 v(xdut.ct20_11)=0 v(xdut.cb20_11)=0 v(xdut.ct20_12)=0 v(xdut.cb20_12)=0 v(xdut.ct20_13)=0 v(xdut.cb20_13)=0 v(xdut.ct20_20)=0 v(xdut.cb20_20)=0 v(xdut.ct20_21)=0 v(xdut.cb20_21)=0 v(xdut.ct20_22)=0 v(xdut.cb20_22)=0 v(xdut.ct20_23)=0 v(xdut.cb20_23)=0
.tran 2n {t_end} 0 0.05n
.control
save v(V20) v(V13) v(VINP) v(xdut.cka20) v(xdut.cka13) v(EN)
+ v(xdut.tap13) v(xdut.refr13) v(xdut.tap20) v(xdut.refr20) v(xdut.caln)
+ v(xdut.cb13_10) v(xdut.ct13_10) v(xdut.cb13_11) v(xdut.ct13_11) v(xdut.cb13_12) v(xdut.ct13_12) v(xdut.cb13_13) v(xdut.ct13_13) v(xdut.cb13_20) v(xdut.ct13_20) v(xdut.cb13_21) v(xdut.ct13_21) v(xdut.cb13_22) v(xdut.ct13_22) v(xdut.cb13_23) v(xdut.ct13_23) v(xdut.cb20_10) v(xdut.ct20_10) v(xdut.cb20_11) v(xdut.ct20_11) v(xdut.cb20_12) v(xdut.ct20_12) v(xdut.cb20_13) v(xdut.ct20_13) v(xdut.cb20_20) v(xdut.ct20_20) v(xdut.cb20_21) v(xdut.ct20_21) v(xdut.cb20_22) v(xdut.ct20_22) v(xdut.cb20_23) v(xdut.ct20_23)
run
rusage all
let v20 = v(V20)
let v13 = v(V13)
let cka20 = v(xdut.cka20)
let cka13 = v(xdut.cka13)
let tap13 = v(xdut.tap13)
let refr13 = v(xdut.refr13)
let tap20 = v(xdut.tap20)
let refr20 = v(xdut.refr20)
let caln = v(xdut.caln)
let en = v(EN)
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
wrdata wave0.txt v20 v13 cka20 cka13 tap13 refr13 tap20 refr20 caln en cb_13_10 cb_13_11 cb_13_12 cb_13_13 cb_13_20 cb_13_21 cb_13_22 cb_13_23 cb_20_10 cb_20_11 cb_20_12 cb_20_13 cb_20_20 cb_20_21 cb_20_22 cb_20_23 cbw_ct13_10 cbw_ct13_11 cbw_ct13_12 cbw_ct13_13 cbw_ct13_20 cbw_ct13_21 cbw_ct13_22 cbw_ct13_23 cbw_ct20_10 cbw_ct20_11 cbw_ct20_12 cbw_ct20_13 cbw_ct20_20 cbw_ct20_21 cbw_ct20_22 cbw_ct20_23 cbw_cb20_10 cbw_cb20_11 cbw_cb20_12 cbw_cb20_13 cbw_cb20_20 cbw_cb20_21 cbw_cb20_22 cbw_cb20_23
echo "vlogic = $&vlogic" > cfg.txt
echo "v20_target = 2.0" >> cfg.txt
echo "v13_target = 1.3" >> cfg.txt
echo "t_en = $&t_en" >> cfg.txt
echo "runs = 1" >> cfg.txt
.endc
.end
