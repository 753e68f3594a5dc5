* regulation: both rails' cycle means, ripple and efficiency at loads {i20} and {i13}.
* Begins from the running state (benches/running_ic.sp) with the loads off; EN rises at 20 ns;
* the controller calibrates both comparators (CAL falls near 0.53 us) and starts both cells at
* one slice; the loads ramp in from 0.58 us over 0.2 us (the rails dip 5 to 10% while the loop
* adds slices, and are back inside 3% by about 1.0 us at tt and 1.1 us at slow_cold). The window
* starts 0.55 us after the ramp begins, once the loop has caught the load, and lasts 0.8 us: at
* least 8 cycles of each cell (the up cell makes 9 to 11 at full load), or, where a rail is
* lightly loaded and its cell stops, 2 us: at least two of the 1 us windows that the mean takes
* while a cell is stopped (benches/measure.py voids the run otherwise). The time step is
* capped at 50 ps (doc/design-notes.md: a longer step across a DCO's or comparator's fast
* stages lets a Newton attempt diverge to a NaN that stops the run).
* Prints (benches/measure.py): v20_mean_err_pct, v13_mean_err_pct, mean_err_pct (the worse),
* v20_ripple_mv, v13_ripple_mv, and with both rails loaded efficiency_pct: all VIN and VDDL power
* at the pins plus the controller's named 2 pJ per 50 MHz clock, over whole down-cell cycles,
* less the change of the energy stored in the rails, the decoupling and the flying capacitors
* (their capacitances below are estimates from benches/cells/cfly_tb.sp and the cells' sizes);
* and the slices each cell ends at.
.param ld20={i20} ld13={i13}
.include $ROOT/benches/regulation_body.sp
