KAZBO model parameters: switches, switch node and low-side gate
* ==============================================================================
* switches.sp               switch resistances, LX node, low-side gate
* ==============================================================================
* Three independent groups: the low side alone, the high side with the
* detector's slices, and every block on LX with both switches held off.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ------------------------------------------------------------------------------
* Low side, driven and held on
* ------------------------------------------------------------------------------
* In regulation VDDC is VOUT through the hold switch.
vddc   vddc      0        {1.8 + 0}
vls    ls_src    0        pulse(0 1.8 50n 0.1n 0.1n 500n 1u)
rls    ls_src    ls_in    1k
xls    0 ls_in vddc 0 kazbo_ls_stage
ilson  0         lx_on    0
xlson  lx_on vddc vddc 0 kazbo_ls_stage

* ------------------------------------------------------------------------------
* High side with the detector's slices
* ------------------------------------------------------------------------------
vout   vout      0        {1.8 + 0}
vgate  gate_in   0        0
rgate  gate_in   hs_gate  100
ihs    0         lx_hs    0
xhs    lx_hs vout hs_gate hs_on 0 kazbo_hs_switch
chs    hs_on     0        10f
xzcd   lx_hs vout hs_gate pos lxhi 0 kazbo_zcd
cpos   pos       0        5f

* ------------------------------------------------------------------------------
* Switch node, both switches off
* ------------------------------------------------------------------------------
* The core is held reset (vok low), so its driver keeps the high side off
* while LX moves. The bias line gets one 100 nA unit.
ilx    0         lx       pulse(0 2m 0.2n 10p 10p 1n 10u)
ineg   0         lx       0
vddx   vddx      0        {1.8 + 0}
xlsx   lx 0 vddx 0 kazbo_ls_stage
xhsx   lx vout hs_gate_x hs_on_x 0 kazbo_hs_switch
chsx   hs_on_x   0        10f
xcore  lx vout clk x_burst vbn hs_gate_x vok 0 kazbo_core
vclk   clk       0        {1.8 + 0}
vburst x_burst   0        0
vvok   vok       0        0
ibias  0         vbn      100n
xbias  vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ic v(lx)=-0.1

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Channel resistances, chord at 2 mA
* ------------------------------------------------------------------------------
alter ilson dc = 2m
alter ihs dc = 2m
op
let r_ls_ohm = v(lx_on) / 2m
let r_hs_ohm = (v(lx_hs) - 1.8) / 2m
print r_ls_ohm r_hs_ohm

* ------------------------------------------------------------------------------
* Off high side, gate at VOUT
* ------------------------------------------------------------------------------
* Above about 0.6 V the switch and the sense slice conduct as pfets with LX
* as their source, beside their drain diodes, so the curve is read as it is.
alter vgate dc = 1.8
alter ilson dc = 0
alter ihs dc = 10u
op
let off_10u_v = v(lx_hs) - 1.8
print off_10u_v
alter ihs dc = 100u
op
let off_100u_v = v(lx_hs) - 1.8
print off_100u_v
alter ihs dc = 1m
op
let off_1m_v = v(lx_hs) - 1.8
print off_1m_v
alter ihs dc = 3m
op
let off_3m_v = v(lx_hs) - 1.8
print off_3m_v
alter ihs dc = 6m
op
let off_6m_v = v(lx_hs) - 1.8
print off_6m_v

* ------------------------------------------------------------------------------
* Off low side below ground
* ------------------------------------------------------------------------------
alter ihs dc = 0
alter ineg dc = -10u
op
let below_10u_v = -v(lx)
print below_10u_v
alter ineg dc = -100u
op
let below_100u_v = -v(lx)
print below_100u_v
alter ineg dc = -1m
op
let below_1m_v = -v(lx)
print below_1m_v
alter ineg dc = 0

* ------------------------------------------------------------------------------
* LX capacitance from a 2 mA charge
* ------------------------------------------------------------------------------
tran 2p 1.5n 0 5p
meas tran lx_0 when v(lx)=0.0 rise=1
meas tran lx_1 when v(lx)=0.4 rise=1
meas tran lx_2 when v(lx)=0.8 rise=1
meas tran lx_3 when v(lx)=1.2 rise=1
meas tran lx_4 when v(lx)=1.6 rise=1
let c_lx_1_pf = 2m * (lx_1 - lx_0) / 0.4 * 1e12
let c_lx_2_pf = 2m * (lx_2 - lx_1) / 0.4 * 1e12
let c_lx_3_pf = 2m * (lx_3 - lx_2) / 0.4 * 1e12
let c_lx_4_pf = 2m * (lx_4 - lx_3) / 0.4 * 1e12
print c_lx_1_pf c_lx_2_pf c_lx_3_pf c_lx_4_pf

* ------------------------------------------------------------------------------
* Low-side gate, one 1 us cycle
* ------------------------------------------------------------------------------
tran 1n 1.05u 0 2n
meas tran gate_rise when v(xls.gate)=0.9 rise=1
meas tran drive_rise when v(ls_in)=0.9 rise=1
meas tran gate_fall when v(xls.gate)=0.9 fall=1
meas tran drive_fall when v(ls_in)=0.9 fall=1
meas tran cycle_charge integ i(vddc) from=45n to=1045n
meas tran high_leak avg i(vddc) from=400n to=540n
meas tran low_leak avg i(vddc) from=900n to=1040n
let ls_on_ns  = (gate_rise - drive_rise) * 1e9
let ls_off_ns = (gate_fall - drive_fall) * 1e9
let ls_gate_pj = -1.8 * (cycle_charge - 0.5u * (high_leak + low_leak)) * 1e12
print ls_on_ns ls_off_ns ls_gate_pj
.endc
.end
