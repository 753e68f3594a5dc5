* fixture: the bench around one jescap, shared by the transient benches.
* Every supply, the reference and the clock enter through a real source impedance with real
* edges: VIN 1 ohm + 1 nH, VDDL 1 ohm + 1 nH, VREF 1 kohm, CLK 50 MHz with 100 ps edges and
* 50 ohm, EN 50 ohm. Package model of each supply pin: the 1 nH bond wire with 3 ohm across it,
* an estimate of its loss at the tank frequencies (skin effect and the package's eddy currents
* make a wire resistive there): with the chip's decoupling (about 450 pF on VIN, 100 pF on
* VDDL) the wire forms a tank of 240 / 500 MHz and 1.5 / 3.2 ohm, which the 3 ohm damps to a Q
* near 1, so a clock edge no longer rings for tens of time points while nothing switches
* (calibration to 0.6 us, tt, trap 1e-3: 1669 points with the 3 ohm, 1358 with the wires
* shorted; doc/design-notes.md). The deck sets t_en (when EN rises) and the VIN source: vin_lo, stepping in
* 100 ns to vin_hi at t_up and back at t_dn (a steady VIN: vin_lo = vin_hi = {vdd}). VIN and VDDL are measured at the pins (VINP, VDDLP) and by their sources' currents.
VVIN vin_s 0 pwl(0 {vin_lo} {t_up} {vin_lo} {t_up+100n} {vin_hi} {t_dn} {vin_hi} {t_dn+100n} {vin_lo})
RVIN vin_s vin_l 1
LVIN vin_l VINP 1n
RPVIN vin_l VINP 3
VVDDL vddl_s 0 {vlogic}
RVDDL vddl_s vddl_l 1
LVDDL vddl_l VDDLP 1n
RPVDDL vddl_l VDDLP 3
VVREF vref_s 0 0.8
RVREF vref_s VREF 1k
VCLK clk_s 0 pulse(0 {vlogic} 0 100p 100p 9.9n 20n)
RCLK clk_s CLK 50
VEN en_s 0 pulse(0 {vlogic} {t_en} 100p 100p 1 2)
REN en_s EN 50
.include $ROOT/top/jescap.sp
XDUT VINP VDDLP 0 VREF CLK EN V20 V13 jescap
