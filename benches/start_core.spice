* ==============================================================================
* start_core.spice          start state in regulation, extracted core
* ==============================================================================
* start.spice and forced_on.spice with the flat names of the extracted core
.ic v(vout)=1.79 v(xdut.vddc)=1.79 v(teg)={teg}
.ic v(xdut.vbn)=0.544 v(xdut.xcore.xzcd_vbf)=0.544
.ic v(xdut.hs_gate)=0 v(xdut.xcore.xph_arm)=1.79 v(xdut.xcore.xph_armb)=0
.ic v(xdut.xcore.xph_done)=0 v(xdut.xcore.xph_doneb)=1.79 v(xdut.xcore.hs_cmd)=1.79
