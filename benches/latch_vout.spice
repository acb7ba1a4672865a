* ==============================================================================
* latch_vout.spice          hand-over latch on VOUT at t = 0
* ==============================================================================
.ic v(xdut.xsel.q)=1.79 v(xdut.xsel.q_b)=0 v(xdut.xsel.gate_vout)=0 v(xdut.xsel.gate_kick)=1.79
