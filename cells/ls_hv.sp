* ls_hv: level shifter VDDL (1.2 V) -> VIN (3.3 V), no static current.
* OUT follows IN.  Cross-coupled hv pmos latch set by two hv nmos pull-downs: IN on MN1, IN
* inverted (lv inverter on VDDL) on MN2.  Q1 low <=> OUT high.  In either settled state one
* device of each branch is off, so only leakage flows (nA, benches/cells/ls_tb.sp).
* VDDL = 0: IN and INB are both 0, both pull-downs are off and a plain latch would keep any
* state.  Q1 is made the favoured node when VIN rises: MP1 is four times MP2 and the MOS
* capacitor MCQ couples Q1 to VIN; the keeper MK (gate Q1) then holds Q2 at VSS.  So the
* shifter comes up with OUT low when VIN rises before VDDL, and stays low when VDDL comes
* up later with IN low (ls_tb: vin_first_out_v, vddl_late_out_v).
* Not covered: VDDL removed while IN is high and VIN stays up.  The latch then keeps OUT
* high (ls_tb: vddl_loss_out_v); telling VDDL's absence apart in the VIN domain with no
* static current takes a supply detector, which this cell does not have.
* Delay target <= 2 ns at slow_cold (ss, VIN 3.15 V, VDDL 1.14 V, -40 C), load: a
* nonoverlap input or two slices' SLICE pins.
* Measured (benches/cells/ls_tb.sp, schematic, gear reltol 1e-3 on a copy): delay
* rise/fall 0.63/0.73 ns at tt, 0.81/0.78 ns at slow_cold, 0.52/0.70 ns at fast_hot
* (first-round sizes at slow_cold: 0.95/0.91 ns); OUT stays low with VDDL = 0 at all
* three (vin_first_out_v, vddl_late_out_v: below 1 mV at 290 ns, at most 12 mV on the
* way).  Energy: a CK shifter at 30 MHz draws 16 uW from VIN (tt, gear reltol 1e-3, a
* bench copy with the pair on its own VIN source: 42.4 -> 32.1 uW the pair, from MCQ
* halved and the output inverter at 0.7x).  MN1/MN2 at 2 um saved little more and made
* the rise delay 1.83 ns at slow_cold: they stay 3 um.
.subckt ls_hv VDDL VIN VSS IN OUT
* lv input inverter: small, the controller's buffer drives IN and MN1's gate directly.
XIIP INB IN VDDL VDDL sg13_lv_pmos w=1.0u l=0.13u
XIIN INB IN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* MN1/MN2: hv nmos driven at only VDDL (Vgs 1.14 V at slow_cold, about 0.4 V above Vt):
*          wide enough to overpower MP1/MP2 at full VIN drive with margin.  With the
*          pull-ups halved, 3 um each: the fight (crowbar) and the Q-node junctions, the
*          larger part of the energy per edge, shrink with them.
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
*      inverted and largest while Q1 is low, so a rising VIN drags Q1 up with it.  1 um x
*      1 um (half the first cut: it is charged every edge); with MP1 four times MP2 it
*      still brings OUT up low (ls_tb vin_first_out_max_v 11 mV at slow_cold).
XMCQ VIN Q1 VIN VIN sg13_hv_pmos w=1u l=1u
* output inverter: drives a nonoverlap input (~8 fF) or two SLICE pins (~30 fF with the
* smaller make-edge drivers of the slices) in under 1 ns; 1.4 um / 0.7 um (0.35x the first
* cut: less charge on Q1 and OUT each edge).
XOP OUT Q1 VIN VIN sg13_hv_pmos w=1.4u l=0.40u
XON OUT Q1 VSS VSS sg13_hv_nmos w=0.7u l=0.45u
.ends ls_hv
