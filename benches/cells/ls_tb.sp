* ls_tb: ls_hv delay, static current, and output with VDDL = 0.
* IN comes from a kit standard-cell buffer (sg13g2_buf_1 on VDDL, as in the top level), fed
* by a 50 ohm source with 100 ps edges.  Load: two sw_up slices' SLICE pins (the heavier of
* the two loads an ls_hv drives; a nonoverlap input is lighter).  VIN enters through
* 1 ohm, VDDL through 1 ohm.
* Prints: delay_rise_ns, delay_fall_ns (IN 50% to OUT 50%), istat_hi_na, istat_lo_na (VIN
* and VDDL current in each settled state), vin_first_out_v (VIN ramped 0 -> vdd in 200 ns
* with VDDL = 0: OUT at 290 ns, and its maximum), vddl_late_out_v (VDDL ramped after VIN,
* IN low), vddl_loss_out_v (VDDL removed while IN is high: OUT 250 ns later).
VVIN vin_s 0 dc {vdd}
RVIN vin_s vin 1
VVL vl_s 0 dc {vlogic}
RVL vl_s vl 1
* --- A: normal operation --------------------------------------------------------------
VIA ina_s 0 pulse(0 {vlogic} 150n 100p 100p 100n 1u)
RIA ina_s ina 50
XBA VL_A ina vl 0 sg13g2_buf_1
* VL_A: buffer output, the ls_hv input
VMA vl vl_a_m 0
XLA vl_a_m vin 0 VL_A outa ls_hv
XLDA1 vin v20 v13 0 ct1 cb1 0 vin 0 vin outa sw_up
XLDA2 vin v20 v13 0 ct2 cb2 0 vin 0 vin outa sw_up
VV20 v20 0 2.0
VV13 v13 0 1.3
* --- B: VIN rises with VDDL at 0 ---------------------------------------------------------
VINB vinb 0 pwl(0 0 20n 0 120n {vdd})
XLB 0 vinb 0 0 outb ls_hv
CLB outb 0 80f
* --- C: VDDL rises 180 ns after VIN, IN low (from a buffer on that VDDL) ------------------
VVLC vlc 0 pwl(0 0 300n 0 350n {vlogic})
XBC inc 0 vlc 0 sg13g2_buf_1
XLC vlc vinb 0 inc outc ls_hv
CLC outc 0 80f
* --- D: VDDL removed while IN is high -----------------------------------------------------
VVLD vld 0 pwl(0 {vlogic} 200n {vlogic} 250n 0)
XBD ind vld vld 0 sg13g2_buf_1
XLD vld vin 0 ind outd ls_hv
CLD outd 0 80f
.option method=gear reltol=1e-4
.control
save v(vl_s) v(VL_A) v(outa) v(outb) v(outc) v(outd) i(vma) v(vin) i(vvin) v(vinb)
tran 0.5n 500n
let hl = v(vl_s)[0]/2
let hv = v(vin)[0]/2
meas tran tr trig v(VL_A) val=$&hl rise=1 targ v(outa) val=$&hv rise=1
meas tran tf trig v(VL_A) val=$&hl fall=1 targ v(outa) val=$&hv fall=1
let drn = tr*1e9
let dfn = tf*1e9
echo "delay_rise_ns = $&drn"
echo "delay_fall_ns = $&dfn"
* static current into ls A only: its VDDL branch (VMA) plus its VIN share is not separable
* from the slices' drivers on the same VIN, so VIN current is taken from instance B below
meas tran ivl_hi avg i(vma) from=200n to=245n
meas tran ivl_lo avg i(vma) from=300n to=345n
let ih = abs(ivl_hi)*1e9
let il = abs(ivl_lo)*1e9
echo "istat_vddl_hi_na = $&ih"
echo "istat_vddl_lo_na = $&il"
meas tran ivin_lo avg i(vvin) from=100n to=145n
meas tran ivin_hi avg i(vvin) from=200n to=245n
let vh = abs(ivin_hi)*1e9
let vlo = abs(ivin_lo)*1e9
echo "istat_vin_hi_na = $&vh"
echo "istat_vin_lo_na = $&vlo"
meas tran vb find v(outb) at=290n
meas tran vbmax max v(outb) from=20n to=290n
echo "vin_first_out_v = $&vb"
echo "vin_first_out_max_v = $&vbmax"
meas tran vc find v(outc) at=500n
meas tran vcmax max v(outc) from=290n to=500n
echo "vddl_late_out_v = $&vc"
echo "vddl_late_out_max_v = $&vcmax"
meas tran vd find v(outd) at=500n
echo "vddl_loss_out_v = $&vd"
.endc
.end
