* ==============================================================================
* start.spice               converter state in regulation, for .ic
* ==============================================================================
* Steady-state benches start in regulation: VOUT and VDDC up, the bias
* running and the control on VOUT.
.ic v(vout)=1.79 v(xdut.vddc)=1.79 v(teg)={teg}
.ic v(xdut.vbn)=0.544

* The divider's taps start at their share of VOUT. Left to the operating
* point, one mismatch seed of the heavy bench drove an xhigh_po resistor far
* out of its range on the way (seed 17 at tt, an error that voided the run).
.ic v(xdut.xreg.upper_middle)=1.193 v(xdut.xreg.floor_tap)=0.643 v(xdut.xreg.tap)=0.597

* The rectifier's armed latch has no input at t = 0 with the clock low, and
* the operating point left it at its balance point, where it drew 37 uA
* from VOUT until the first clock edge (overload bench, ff_hot). Both of its
* latches start cleared, as a clock-high phase leaves them.
.ic v(xdut.xrect.armed)=0 v(xdut.xrect.done)=0
