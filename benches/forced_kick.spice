* ==============================================================================
* forced_kick.spice         hand-over latch forced to the kick rail at t = 0
* ==============================================================================
* With no kick rail present, the control starts on the kick hold. The latch
* must hand back to VOUT before VDDC falls below 1.0 V.
.ic v(xdut.xsel.q)=0 v(xdut.xsel.q_b)=1.79 v(xdut.xsel.gate_vout)=1.79 v(xdut.xsel.gate_kick)=0
