* lvl_tb: lvl13 alone. V13 ramps from 0 to 1.4 V and back over 2 us each way (a start-up's V13
* rises in about 0.5 us; the slow ramp reads the static trip); LVL loaded by a NOR2's input.
* Prints the V13 at which LVL rises and falls (trip_up_v, trip_dn_v), the current from VDDL
* with V13 at 1.3 V (idd_ua) and with V13 at 0 (idd0_ua).
VV13 v13 0 pwl(0 0 0.1u 0 2.1u 1.4 2.2u 1.4 4.2u 0)
VVL vl 0 dc {vlogic}
* VIN at the corner's value, as beside the detector in the converter (lvl13 does not use it)
VVIN vin 0 dc {vdd}
RVIN vin 0 1meg
* half the logic supply: the level at which LVL is read as switched
VH half 0 dc {vlogic/2}
XDUT v13 vl 0 lvl lvl13
XL y lvl 0 vl 0 sg13g2_nor2_1
.tran 1n 4.3u
.control
run
meas tran trip_up_t when v(lvl)=v(half) rise=1
meas tran trip_dn_t when v(lvl)=v(half) fall=1
meas tran trip_up_v find v(v13) at=trip_up_t
meas tran trip_dn_v find v(v13) at=trip_dn_t
let idd = -i(VVL)
meas tran idd13 avg idd from=2.12u to=2.18u
meas tran idd00 avg idd from=0.02u to=0.08u
let idd_ua = idd13 * 1e6
let idd0_ua = idd00 * 1e6
print idd_ua idd0_ua
.endc
.end
