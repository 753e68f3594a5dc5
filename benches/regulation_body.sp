* regulation_body: the transient of the regulation and lightload benches (benches/regulation.sp,
* benches/lightload.sp), which set the loads ld20 and ld13 before including it.
* Timings, each a parameter so that it moves with the controller:
*   t_en     EN rises; the controller calibrates both comparators (CALN rises near 0.53 us);
*            the run keeps calibration from enable (a mismatch sample must calibrate);
*   t_load   the loads ramp in over t_ramp, as soon as calibration has ended;
*   t_catch  from the ramp's end to the window's start t0: the rails are back inside 3% about
*            0.3 us after the ramp at tt and slow_cold (regulation, 1 mA / 1 mA); the DCO codes
*            still walk down for about 1 us more, so the window is read on a loop that still
*            moves (benches/measure.py prints when the codes first held for t_hold, held_us,
*            and each code's range in the window); a window that waits for the codes to hold
*            costs a run over its budget with this controller;
*   t_win    8 cycles of each running cell at full load (0.8 us with both rails at 1 mA: the
*            up cell makes 9 to 12; 1.0 us with V13 alone at 1 mA: the down cell made 7 in
*            0.8 us at tt), and at every other point a pausing cell's refresh with another
*            refresh or a 1 us window on each side (1.7 us: the up cell refreshes about every
*            0.8 us at fast_hot with no load). Shorter windows voided the partly loaded points
*            (eighth build, tt): at V20 1 / V13 0 mA the down cell, carrying 0.5 mA, paused
*            with 2 bursts in 0.8 and in 1.0 us; at 1 / 0.3 mA it made 6 cycles in 0.8 us.
.param vin_lo={vdd} vin_hi={vdd} t_up=1 t_dn=2 t_en=20n t_load=0.54u t_ramp=0.2u t_hold=0.2u
.param t_catch=0.35u full2={ld20 >= 0.9m && ld13 >= 0.9m} full13={ld20 < 0.01m && ld13 >= 0.9m}
.param t_win={full2 ? 0.8u : (full13 ? 1.0u : 1.7u)}
.param t_search={t_load + t_ramp} t0={t_search + t_catch} t1={t0 + t_win}
.csparam vlogic={vlogic} t_search={t_search} t_hold={t_hold} t0={t0} t1={t1} ld20={ld20} ld13={ld13}
* stored-energy estimates: cout at low frequency (benches/cells/cfly_tb.sp, 515 / 501 pF at
* 2.0 / 1.3 V), one on V20 and two on V13, the same cell on VIN, 100 pF on VDDL, and each
* flying capacitor at its cell's size (cfly_up 9.1 pF, cfly_down 12 pF)
.csparam crail=0.5n crail13=1n cvin=0.5n cvddl=100p cfly20=9.1p cfly13=12p
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/running_ic.sp
VML20 V20 l20 0
IL20 l20 0 pwl(0 0 {t_load} 0 {t_load+t_ramp} {ld20})
VML13 V13 l13 0
IL13 l13 0 pwl(0 0 {t_load} 0 {t_load+t_ramp} {ld13})
.tran 2n {t1} 0 0.05n
.control
save v(V20) v(V13) v(VINP) v(VDDLP) i(VVIN) i(VVDDL) i(VML20) i(VML13) v(xdut.cka20) v(xdut.cka13)
+ v(xdut.s20_0) v(xdut.s20_1) v(xdut.s20_2) v(xdut.s20_3) v(xdut.s13_0) v(xdut.s13_1) v(xdut.s13_2) v(xdut.s13_3)
+ v(xdut.c20_0) v(xdut.c20_1) v(xdut.c20_2) v(xdut.c20_3) v(xdut.c20_4) v(xdut.c20_5) v(xdut.c20_6) v(xdut.c20_7) v(xdut.c20_8) v(xdut.c20_9) v(xdut.c20_10) v(xdut.c20_11) v(xdut.c20_12) v(xdut.c20_13) v(xdut.c20_14) v(xdut.c20_15) v(xdut.c20_16) v(xdut.c20_17) v(xdut.c20_18) v(xdut.c20_19) v(xdut.c20_20) v(xdut.c20_21) v(xdut.c20_22) v(xdut.c20_23) v(xdut.c20_24) v(xdut.c20_25) v(xdut.c20_26) v(xdut.c20_27) v(xdut.c20_28) v(xdut.c20_29) v(xdut.c20_30)
+ v(xdut.c13_0) v(xdut.c13_1) v(xdut.c13_2) v(xdut.c13_3) v(xdut.c13_4) v(xdut.c13_5) v(xdut.c13_6) v(xdut.c13_7) v(xdut.c13_8) v(xdut.c13_9) v(xdut.c13_10) v(xdut.c13_11) v(xdut.c13_12) v(xdut.c13_13) v(xdut.c13_14) v(xdut.c13_15) v(xdut.c13_16) v(xdut.c13_17) v(xdut.c13_18) v(xdut.c13_19) v(xdut.c13_20) v(xdut.c13_21) v(xdut.c13_22) v(xdut.c13_23) v(xdut.c13_24) v(xdut.c13_25) v(xdut.c13_26) v(xdut.c13_27) v(xdut.c13_28) v(xdut.c13_29) v(xdut.c13_30)
+ v(xdut.ct20_10) v(xdut.cb20_10) v(xdut.ct20_11) v(xdut.cb20_11) v(xdut.ct20_12) v(xdut.cb20_12) v(xdut.ct20_13) v(xdut.cb20_13) v(xdut.ct20_20) v(xdut.cb20_20) v(xdut.ct20_21) v(xdut.cb20_21) v(xdut.ct20_22) v(xdut.cb20_22) v(xdut.ct20_23) v(xdut.cb20_23) v(xdut.ct13_10) v(xdut.cb13_10) v(xdut.ct13_11) v(xdut.cb13_11) v(xdut.ct13_12) v(xdut.cb13_12) v(xdut.ct13_13) v(xdut.cb13_13) v(xdut.ct13_20) v(xdut.cb13_20) v(xdut.ct13_21) v(xdut.cb13_21) v(xdut.ct13_22) v(xdut.cb13_22) v(xdut.ct13_23) v(xdut.cb13_23)
* the profile of the run's two parts: calibration with the loads' ramp, then the rest
stop when time = $&t_search
run
rusage all
resume
rusage all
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
* each cell's active slices and DCO code over time (for the plots; benches/plot_regulation.py)
let k20 = (v(xdut.s20_0) gt 0.6) + (v(xdut.s20_1) gt 0.6) + (v(xdut.s20_2) gt 0.6) + (v(xdut.s20_3) gt 0.6)
let k13 = (v(xdut.s13_0) gt 0.6) + (v(xdut.s13_1) gt 0.6) + (v(xdut.s13_2) gt 0.6) + (v(xdut.s13_3) gt 0.6)
* the DCO code is the number of high code lines (thermometer)
let code20 = 0 * v(V20)
let code13 = 0 * v(V13)
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let code20 = code20 + (v(xdut.c20_$i) gt 0.6)
  let code13 = code13 + (v(xdut.c13_$i) gt 0.6)
end
let fly20_10 = v(xdut.ct20_10) - v(xdut.cb20_10)
let fly20_11 = v(xdut.ct20_11) - v(xdut.cb20_11)
let fly20_12 = v(xdut.ct20_12) - v(xdut.cb20_12)
let fly20_13 = v(xdut.ct20_13) - v(xdut.cb20_13)
let fly20_20 = v(xdut.ct20_20) - v(xdut.cb20_20)
let fly20_21 = v(xdut.ct20_21) - v(xdut.cb20_21)
let fly20_22 = v(xdut.ct20_22) - v(xdut.cb20_22)
let fly20_23 = v(xdut.ct20_23) - v(xdut.cb20_23)
let fly13_10 = v(xdut.ct13_10) - v(xdut.cb13_10)
let fly13_11 = v(xdut.ct13_11) - v(xdut.cb13_11)
let fly13_12 = v(xdut.ct13_12) - v(xdut.cb13_12)
let fly13_13 = v(xdut.ct13_13) - v(xdut.cb13_13)
let fly13_20 = v(xdut.ct13_20) - v(xdut.cb13_20)
let fly13_21 = v(xdut.ct13_21) - v(xdut.cb13_21)
let fly13_22 = v(xdut.ct13_22) - v(xdut.cb13_22)
let fly13_23 = v(xdut.ct13_23) - v(xdut.cb13_23)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v20 v13 vinp vddlp ivin ivddl il20 il13 cka20 cka13 k20 k13 code20 code13 fly20_10 fly20_11 fly20_12 fly20_13 fly20_20 fly20_21 fly20_22 fly20_23 fly13_10 fly13_11 fly13_12 fly13_13 fly13_20 fly13_21 fly13_22 fly13_23
echo "vlogic = $&vlogic" > cfg.txt
echo "v20_target = 2.0" >> cfg.txt
echo "v13_target = 1.3" >> cfg.txt
echo "t_search = $&t_search" >> cfg.txt
echo "t_hold = $&t_hold" >> cfg.txt
echo "t0 = $&t0" >> cfg.txt
echo "t1 = $&t1" >> cfg.txt
echo "i20 = $&ld20" >> cfg.txt
echo "i13 = $&ld13" >> cfg.txt
echo "e_ctrl_pj = 2" >> cfg.txt
echo "f_clk_mhz = 50" >> cfg.txt
echo "c_v20 = $&crail" >> cfg.txt
echo "c_v13 = $&crail13" >> cfg.txt
echo "c_vinp = $&cvin" >> cfg.txt
echo "c_vddlp = $&cvddl" >> cfg.txt
echo "c_fly20_10 = $&cfly20" >> cfg.txt
echo "c_fly20_11 = $&cfly20" >> cfg.txt
echo "c_fly20_12 = $&cfly20" >> cfg.txt
echo "c_fly20_13 = $&cfly20" >> cfg.txt
echo "c_fly20_20 = $&cfly20" >> cfg.txt
echo "c_fly20_21 = $&cfly20" >> cfg.txt
echo "c_fly20_22 = $&cfly20" >> cfg.txt
echo "c_fly20_23 = $&cfly20" >> cfg.txt
echo "c_fly13_10 = $&cfly13" >> cfg.txt
echo "c_fly13_11 = $&cfly13" >> cfg.txt
echo "c_fly13_12 = $&cfly13" >> cfg.txt
echo "c_fly13_13 = $&cfly13" >> cfg.txt
echo "c_fly13_20 = $&cfly13" >> cfg.txt
echo "c_fly13_21 = $&cfly13" >> cfg.txt
echo "c_fly13_22 = $&cfly13" >> cfg.txt
echo "c_fly13_23 = $&cfly13" >> cfg.txt
let n = length(v20) - 1
* gt, not '>': in a control line '>' redirects the output to a file
let sl20 = (v(xdut.s20_0)[n] gt 0.6) + (v(xdut.s20_1)[n] gt 0.6) + (v(xdut.s20_2)[n] gt 0.6) + (v(xdut.s20_3)[n] gt 0.6)
let sl13 = (v(xdut.s13_0)[n] gt 0.6) + (v(xdut.s13_1)[n] gt 0.6) + (v(xdut.s13_2)[n] gt 0.6) + (v(xdut.s13_3)[n] gt 0.6)
echo "v20_slices = $&sl20"
echo "v13_slices = $&sl13"
.endc
.end
