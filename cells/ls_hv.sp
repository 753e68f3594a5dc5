* ls_hv: level shifter VDDL (1.2 V) -> VIN (3.3 V), no static current; OUT low while VDDL or IN
* is low, also when VIN rises before VDDL. Delay <= 2 ns at slow_cold: measured 0.81 / 0.78 ns
* rise / fall (benches/cells/ls_tb.sp). Open: OUT stays high if VDDL is lost while IN is high.
.subckt ls_hv VDDL VIN VSS IN OUT
* lv input inverter: small, the controller's buffer drives IN and MN1's gate directly.
XIIP INB IN VDDL VDDL sg13_lv_pmos w=1.0u l=0.13u
XIIN INB IN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* MN1/MN2: hv nmos driven at only VDDL (Vgs 1.14 V at slow_cold, about 0.4 V above Vt):
*          3 um overpowers MP1/MP2 at full VIN drive with margin; 2 um made the rise 1.83 ns
*          at slow_cold.
XMN1 Q1 IN  VSS VSS sg13_hv_nmos w=3u l=0.45u
XMN2 Q2 INB VSS VSS sg13_hv_nmos w=3u l=0.45u
* MP1/MP2: weak cross-coupled pull-ups (long l keeps the fight with MN short); MP1 is the
*          stronger so that Q1 wins the race when VIN rises with VDDL absent.
*          MP1 0.6/0.6 is four times MP2 0.3/1.2 in W/L.
XMP1 Q1 Q2 VIN VIN sg13_hv_pmos w=0.6u l=0.6u
XMP2 Q2 Q1 VIN VIN sg13_hv_pmos w=0.3u l=1.2u
* MK: keeper for the OUT-low state, Q1 high -> Q2 held at VSS; weak, so MP2 still lifts Q2
*     once MN1 pulls Q1 down.
XMK Q2 Q1 VSS VSS sg13_hv_nmos w=0.3u l=2u
* MCQ: hv pmos used as capacitor between Q1 and VIN (gate on Q1, body/source/drain on VIN):
*      a rising VIN drags Q1 up with it; 1 um x 1 um, the least that with MP1 four times MP2
*      brings OUT up low (ls_tb vin_first_out_max_v 11 mV at slow_cold); it is charged every edge.
XMCQ VIN Q1 VIN VIN sg13_hv_pmos w=1u l=1u
* output inverter: drives a nonoverlap input (~8 fF) or two SLICE pins (~30 fF) in under
* 1 ns; 1.4 um / 0.7 um, no larger, so Q1 and OUT take little charge each edge.
XOP OUT Q1 VIN VIN sg13_hv_pmos w=1.4u l=0.40u
XON OUT Q1 VSS VSS sg13_hv_nmos w=0.7u l=0.45u
.ends ls_hv
