* lightload: both rails at one light load {ild} (0.05, 0.15 and 0.4 mA in the project's rows,
* from the second review of the plan): each rail's worst mean, over its cell's switching cycles
* and, while the cell is stopped, over 1 us windows. The transient, the windows and what is
* printed are the regulation bench's (benches/regulation_body.sp): below 0.5 mA on either rail
* the window is 2.0 us long, so that a stopped cell's rail holds two 1 us windows.
.param ld20={ild} ld13={ild}
.include $ROOT/benches/regulation_body.sp
