KAZBO model parameter: high-side channel and body diode
* ==============================================================================
* high_side.sp              high-side channel resistance and body diode
* ==============================================================================
* The switch and the detector's slices share LX, so both are on the node. A
* current forced into LX reads the channel with the gate low and the body
* diodes with the gate at VOUT.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vout  vout    0       {1.8 + 0}
vgate gate_in 0       0
rgate gate_in hs_gate 100
ilx   0       lx      0
xhs   lx vout hs_gate hs_on 0 kazbo_hs_switch
chs   hs_on   0       10f
xzcd  lx vout hs_gate pos lxhi 0 kazbo_zcd
cpos  pos     0       5f

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Channel, gate at 0 V
* ------------------------------------------------------------------------------
dc ilx 0 4.4m 0.2m
meas dc channel_low  find v(lx) at=1m
meas dc channel_high find v(lx) at=3m
let r_hs_ohm = (channel_high - channel_low) / 2m

* ------------------------------------------------------------------------------
* Off switch, gate at VOUT
* ------------------------------------------------------------------------------
* Above about 0.6 V the switch and the sense slice conduct as pfets with LX
* as their source, beside their drain diodes, so the curve is read as it is.
alter vgate dc = 1.8
dc ilx 2u 6m 2u
meas dc off_1 find v(lx) at=10u
meas dc off_2 find v(lx) at=100u
meas dc off_3 find v(lx) at=1m
meas dc off_4 find v(lx) at=3m
meas dc off_5 find v(lx) at=6m
let r_hs_ohm = (dc1.channel_high - dc1.channel_low) / 2m
let off_10u_v  = off_1 - 1.8
let off_100u_v = off_2 - 1.8
let off_1m_v   = off_3 - 1.8
let off_3m_v   = off_4 - 1.8
let off_6m_v   = off_5 - 1.8
print r_hs_ohm off_10u_v off_100u_v off_1m_v off_3m_v off_6m_v
.endc
.end
