Divider deck for the runner test
* ==============================================================================
* divider.sp                resistor divider that prints one figure
* ==============================================================================
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
vin  in  0   {vdd}
r1   in  mid 3k
r2   mid 0   1k
.control
op
let mid_v = v(mid)
print mid_v
.endc
.end
