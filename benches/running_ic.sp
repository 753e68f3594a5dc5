* running_ic: the converter's running state, for benches that may begin from it (all but
* startup): rails at their targets, each flying capacitor at the mid-cycle voltage of an ideal
* 2:1 cell (down: VIN/2 = 1.65 V, CB on V13; up: (VIN - V13)/2 = 1.0 V, CB on V13).
.ic v(V20)=2.0 v(V13)=1.3
.ic v(xdut.ct13_10)=2.95 v(xdut.cb13_10)=1.3 v(xdut.ct13_11)=2.95 v(xdut.cb13_11)=1.3
.ic v(xdut.ct13_12)=2.95 v(xdut.cb13_12)=1.3 v(xdut.ct13_13)=2.95 v(xdut.cb13_13)=1.3
.ic v(xdut.ct13_20)=2.95 v(xdut.cb13_20)=1.3 v(xdut.ct13_21)=2.95 v(xdut.cb13_21)=1.3
.ic v(xdut.ct13_22)=2.95 v(xdut.cb13_22)=1.3 v(xdut.ct13_23)=2.95 v(xdut.cb13_23)=1.3
.ic v(xdut.ct20_10)=2.3 v(xdut.cb20_10)=1.3 v(xdut.ct20_11)=2.3 v(xdut.cb20_11)=1.3
.ic v(xdut.ct20_12)=2.3 v(xdut.cb20_12)=1.3 v(xdut.ct20_13)=2.3 v(xdut.cb20_13)=1.3
.ic v(xdut.ct20_20)=2.3 v(xdut.cb20_20)=1.3 v(xdut.ct20_21)=2.3 v(xdut.cb20_21)=1.3
.ic v(xdut.ct20_22)=2.3 v(xdut.cb20_22)=1.3 v(xdut.ct20_23)=2.3 v(xdut.cb20_23)=1.3
