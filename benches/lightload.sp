* lightload: both rails at one light load {ild} (0.05, 0.15 and 0.4 mA in the project's rows,
* from the second review of the plan): each rail's worst mean, over its cell's switching cycles
* and, while the cell is stopped, over 1 us windows. The transient, the windows and what is
* printed are the regulation bench's (benches/regulation_body.sp): where a cell pauses the
* window must hold a refresh with another refresh or a 1 us window on each side.
.param ld20={ild} ld13={ild}
.include $ROOT/benches/regulation_body.sp
