* ==============================================================================
* forced_on.spice           set-reset gate forced on at t = 0
* ==============================================================================
* The high side starts conducting with the gate's latches set, outside any
* high-side window. The reset-dominant gate must end it at once. The core
* is the extracted one, whose inner nets are flat (xph_arm for xph.arm).
.ic v(xdut.hs_gate)=0 v(xdut.xcore.xph_arm)=1.79 v(xdut.xcore.xph_armb)=0
.ic v(xdut.xcore.xph_done)=0 v(xdut.xcore.xph_doneb)=1.79 v(xdut.xcore.hs_cmd)=1.79
