* ==============================================================================
* start.spice               converter state in regulation, for .ic
* ==============================================================================
* Steady-state benches start in regulation: VOUT and VDDC up, the bias
* running and the control on VOUT.
.ic v(vout)=1.79 v(xdut.vddc)=1.79 v(teg)={teg}
.ic v(xdut.vbn)=0.544
