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

* The clock input's ready latch holds either state while the clock is low, so
* it is set here, as in operation, to avoid a start with the first cycles held.
.ic v(xdut.xclk.ready)=1.79
