Deck with an unknown model
* ==============================================================================
* broken.sp                 element with a model that no file defines
* ==============================================================================
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
vin  in  0   1
m1   in  in  0 0 nomodel w=1u l=1u
.control
op
let mid_v = v(in)
print mid_v
.endc
.end
