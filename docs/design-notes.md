# Design notes: failures met, their causes and fixes

Each entry names the bench or run that showed it. All figures are from the schematic (ngspice,
kit models) unless said otherwise.

## Controller and co-simulation
- **An 87-bit d_cosim output reached ngspice as all zeros.** Cause: the Icarus link of d_cosim
  moves one 32-bit word per port. Fix: rtl/jescap_cosim.sv exposes the output vector as three
  port words (out[86:64], out[63:32], out[31:0]) declared MSB word first, so the deck still sees
  one 87-node vector (benches/cells/cosim_tb.sp, tt: mismatches = 0).
- **87 kit buffers took 5 min 17 s for 2 us** (benches/cells/cosim_tb.sp, tt). Cause: a `.tran`
  step of 20 ps caps the time step. Fix: `.tran 0.5n`; the 100 ps edges are digital events and
  are still resolved (26 s).
- **`$isunknown` on the wide output concatenation gave false hits in Icarus 13.** Fix: reduction
  XOR compared with `=== 1'bx` (tests/rtl/jescap_ctrl_tb.sv).
- **The whole converter took 2 minutes for 30 ns** (regulation deck, tt, before the fix). Cause:
  with XSPICE devices in the circuit ngspice sets trtol to 1, which roughly halves every time step
  of the analog part, and reltol = 1e-4 halved it again. Fix: `xtrtol=7` and the default reltol in
  signoff/jescap.toml (292 in place of 654 time points for the same 30 ns).
- **Even with nothing switching, the whole converter needed a time point every 0.12 ns**
  (regulation deck, tt, during calibration: 2769 points in 0.3 us). Cause: the 1 nH bond wires
  of VIN and VDDL with the chip's 40 pF and 20 pF of decoupling rang at 0.8 to 1.1 GHz with a Q
  of 5 to 7, re-excited by every clock edge. With the wires shorted the same run took 816 points
  (47 s in place of 113 s). Fix in the circuit: an output-capacitor cell (about 450 pF) on VIN
  and 100 pF of MOS capacitance on VDDL, so each wire and the chip form a damped tank (Q near 1).
- **The kit varactors of the up cell cost many Newton iterations while CT and CB float**
  (during calibration every switch is open): 20 iterations a time point, against 3.5 with ideal
  capacitors in their place (regulation deck, tt, 0.3 us, a profiling run only). Fix:
  `rshunt=1e10` in signoff/jescap.toml (0.1 nA a volt on each node; at most about 3 uA over the
  whole chip, against the 150 uA no-load limit).
- **The kit's standard-cell buffers are about half of each Newton iteration's cost**: 87 buffers
  (348 MOS) between the controller and the analog blocks; 1.9 against 3.6 ms an iteration without
  and with them (the same profiling runs). They stay: every controller output reaches an analog
  input through a transistor-level cell.

## Power stage
- **Dead time 0.94 ns at tt, under the 1 ns floor** (benches/cells/nonoverlap_tb.sp), with delay
  inverters of l = 1 um. Fix: l = 1.9 um gives 1.56 to 1.96 ns at every corner.
- **S4 at exactly 3x S3's conductance at tt fell to 2.94x at fast_hot** (benches/cells/sw_tb.sp).
  Fix: S4 raised to 17 um (down) and 29 um (up): 3.09x or more at every corner.
- **The kit varactor's well diode (vj 0.1 V) returns NaN at 60 C and above.** Fix: cfly_up ties
  the varactor's substrate pin to CB and carries the well-to-substrate bottom plate as a named
  `cparasitic` estimate (300 fF) from CB to VSS.
- **Subcircuit `m` does not scale the kit varactor** (m = 8 gave 0.77 pF in place of 6 pF,
  benches/cells/cfly_tb.sp). Fix: eight separate instances.
- **The output capacitor at l = 10 um rolled off to 50 pF at 30 MHz.** Fix: l = 1 um, 451 pF at
  30 MHz and 1.3 V (benches/cells/cfly_tb.sp, tt).
- **The varactor's operating point fails with CT and CB floating, and costs about ten Newton
  iterations a step while they float.** Fix in the cell benches: supplies ramped with `uic`.

## Sensing and timing
- **The first DCO bias gave 293 MHz at code 31 and 274 uA** (benches/cells/dco_tb.sp, tt). Fix:
  1.2 Mohm legs (rhigh l = 400 um) and a quarter mirror: 84 MHz and 68 uA.
- **Wide divider units (w 1 um, l 226 um) made the tap lag 4.2 % of a step at 10 ns**
  (benches/cells/div_tb.sp). Fix: units of a quarter of the area: 0.06 % (div20), 0.8 % (div13).
- **The comparator's kickback pulled INP down 170 mV through cal_mux's gate, while REFR moved
  20 mV, so OUT stuck low** (benches/cells/comparator_tb.sp, tt). A 150 fF capacitor on INP and
  wider gates left 28.6 mV of systematic offset, beyond the trim range. Fix: INN reaches the
  comparator through a matched, always-closed gate in cal_mux, so both inputs see the same
  source impedance and kickback.
