KAZBO model parameters: core charge from VOUT per high-side phase
* ==============================================================================
* core.sp                   core charge and enabled detector current
* ==============================================================================
* The core drives the real high-side switch from its own 1.8 V source, so
* its draw can be read apart from the switch current. A current source stands
* in for the inductor and the low side carries it until its gate falls. The
* first phase falls at 0.175 mA/ns from 4.4 mA and is ended by the detector.
* The second holds 3 mA, and its steady middle gives the enabled detector's
* current from VOUT and, as the part of the 3 mA that the switch does not
* carry, its current from LX. At the next rising clock edge the burst ends:
* the burst line is released to the gate's 50 nA pull-up, and its slow edge
* draws charge in the gate's receiver. The bias line is held by a large
* capacitor because only charge is read here. Phase timing comes from the
* converter bench.
*
* Charge is read from integ(), because meas integ misread uneven steps in
* the switch deck. A tight truncation-error limit lets the 2 ns step through
* the quiet parts and keeps it short at the edges.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ------------------------------------------------------------------------------
* Supplies, clock and bias
* ------------------------------------------------------------------------------
vcore  vout      0        {1.8 + 0}
vsw    vout_sw   0        {1.8 + 0}
vddx   vddx      0        {1.8 + 0}
vclk   clk_src   0        pwl(0 1.8 50n 1.8 52n 0 250n 0 252n 1.8 350n 1.8 352n 0 600n 0 602n 1.8 1100n 1.8 1102n 0)
rclk   clk_src   clk      1k
vvok   vok       0        {1.8 + 0}
vburst burst     0        pwl(0 1.8 603n 1.8 603.1n 0)
xsend  x_burst burst 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cburst x_burst   0        10f
ibias  0         vbn      100n
xbias  vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cvbn   vbn       0        10p

* ------------------------------------------------------------------------------
* Inductor current and low side
* ------------------------------------------------------------------------------
ilx    0         lx       pwl(0 0 20n 0 20.3n 4.4m 53n 4.4m 84.43n -1.1m 85n 0 320n 0 320.3n 3m 480n 3m 481n 0)
vls    ls_src    0        pwl(0 1.8 52.5n 1.8 52.6n 0 300n 0 300.1n 1.8 352.5n 1.8 352.6n 0)
rls    ls_src    ls_in    1k

* ------------------------------------------------------------------------------
* Blocks on LX
* ------------------------------------------------------------------------------
xcore  lx vout clk x_burst vbn hs_gate vok 0 kazbo_core
xhs    lx vout_sw hs_gate hs_on 0 kazbo_hs_switch
chs    hs_on     0        10f
xls    lx ls_in vddx 0 kazbo_ls_stage

.options trtol=1

.control
set num_threads=1
save v(hs_gate) i(vcore) i(vsw)
tran 20p 1.8u 0 2n
meas tran gate_on_1 when v(hs_gate)=0.9 fall=1
meas tran gate_off_1 when v(hs_gate)=0.9 rise=1 td=gate_on_1
let core_charge = integ(i(vcore))
let switch_charge = integ(i(vsw))
meas tran core_20 find core_charge at=20n
meas tran core_48 find core_charge at=48n
meas tran core_200 find core_charge at=200n
meas tran core_370 find core_charge at=370n
meas tran core_430 find core_charge at=430n
meas tran switch_370 find switch_charge at=370n
meas tran switch_430 find switch_charge at=430n
let idle_current = (core_48 - core_20) / 28n
let enabled_current = (core_430 - core_370) / 60n
let switch_current = (switch_430 - switch_370) / 60n
let phase_charge = core_200 - core_48
let phase_1_ns = (gate_off_1 - gate_on_1) * 1e9
let core_on_ua = -(enabled_current - idle_current) * 1e6
let core_lx_ua = (3m - switch_current) * 1e6
let core_phase_pc = -(phase_charge - idle_current * 152n) * 1e12 - core_on_ua * phase_1_ns * 1e-6
print phase_1_ns core_on_ua core_lx_ua core_phase_pc

meas tran core_600 find core_charge at=600n
meas tran core_1700 find core_charge at=1700n
meas tran core_1790 find core_charge at=1790n
let burst_end_pc = -((core_1700 - core_600) - (core_1790 - core_1700) / 90n * 1100n) * 1e12
print burst_end_pc
.endc
.end
