* connect_tb: the kit buffer that drives each controller output into the analog blocks
* (sg13g2_buf_1 on VDDL), measured to set the connect elements of top/jescap.sp: each
* controller output reaches its analog input through a dac_bridge and a resistor, in place of
* the buffer itself. The bench gives the buffer's output resistance on each edge and its
* intrinsic delay: two copies drive 20 fF and 200 fF from one input edge (50 ohm, 100 ps);
* the 50% delay grows with load as 0.69 R C, so R = (d200 - d20) / (0.69 x 180 fF), and
* the intrinsic delay is d20 - 0.69 R x 20 fF.
* Prints r_rise_ohm, r_fall_ohm (output rising / falling), t0_rise_ps, t0_fall_ps.
VDD VDDS 0 {vlogic}
RDD VDDS VDDL 0.5
CDD VDDL 0 10p
VIN in_s 0 pulse(0 {vlogic} 1n 100p 100p 5n 10n)
RIN in_s IN 50
XB1 O1 IN VDDL 0 sg13g2_buf_1
XB2 O2 IN VDDL 0 sg13g2_buf_1
C1 O1 0 20f
C2 O2 0 200f
.csparam vh={vlogic/2}
.tran 5p 10n
.control
run
meas tran d1r trig v(IN) val=$&vh rise=1 targ v(O1) val=$&vh rise=1
meas tran d2r trig v(IN) val=$&vh rise=1 targ v(O2) val=$&vh rise=1
meas tran d1f trig v(IN) val=$&vh fall=1 targ v(O1) val=$&vh fall=1
meas tran d2f trig v(IN) val=$&vh fall=1 targ v(O2) val=$&vh fall=1
let r_rise_ohm = (d2r - d1r) / (0.69 * 180e-15)
let r_fall_ohm = (d2f - d1f) / (0.69 * 180e-15)
let t0_rise_ps = 1e12 * (d1r - 0.69 * r_rise_ohm * 20e-15)
let t0_fall_ps = 1e12 * (d1f - 0.69 * r_fall_ohm * 20e-15)
print r_rise_ohm r_fall_ohm t0_rise_ps t0_fall_ps
.endc
.end
