* regulation: both rails' cycle means, ripple and efficiency at loads {i20} and {i13}.
* Begins from the running state (benches/running_ic.sp) with the loads off; EN rises at 20 ns;
* the controller calibrates both comparators and starts both cells at one slice; the loads
* ramp in from 0.54 us over 0.2 us; the window starts 0.35 us after the ramp's end and lasts
* 0.8 us where both cells run, 1.0 us where one runs alone (at least 8 cycles of each running
* cell), 1.7 us at every other point (benches/regulation_body.sp gives each timing's reason; benches/measure.py
* voids a run whose window holds too little). The time step is capped at 50 ps
* (doc/design-notes.md: a longer step across a DCO's or comparator's fast stages lets a Newton
* attempt diverge to a NaN that stops the run).
* Prints (benches/measure.py): v20_mean_err_pct, v13_mean_err_pct, mean_err_pct (the worse),
* v20_ripple_mv, v13_ripple_mv, and with both rails loaded efficiency_pct: all VIN and VDDL power
* at the pins plus the controller's named 2 pJ per 50 MHz clock, over whole down-cell cycles,
* less the change of the energy stored in the rails, the decoupling and the flying capacitors
* (their capacitances below are estimates from benches/cells/cfly_tb.sp and the cells' sizes);
* the slices each cell ends at; when the DCO codes first held (held_us) and each code's range in
* the window.
.param ld20={i20} ld13={i13}
.include $ROOT/benches/regulation_body.sp
