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
* carry, its current from LX. The bias line is held by a large capacitor because only charge is
* read here. Phase timing comes from the converter bench.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ------------------------------------------------------------------------------
* Supplies, clock and bias
* ------------------------------------------------------------------------------
vcore  vout      0        {1.8 + 0}
vsw    vout_sw   0        {1.8 + 0}
vddx   vddx      0        {1.8 + 0}
vclk   clk_src   0        pwl(0 1.8 50n 1.8 52n 0 250n 0 252n 1.8 350n 1.8 352n 0 600n 0 602n 1.8)
rclk   clk_src   clk      1k
vvok   vok       0        {1.8 + 0}
vburst burst     0        {1.8 + 0}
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

.control
set num_threads=1
save v(hs_gate) i(vcore) i(vsw)
tran 20p 435n 0 0.5n
meas tran gate_on_1 when v(hs_gate)=0.9 fall=1
meas tran gate_off_1 when v(hs_gate)=0.9 rise=1 td=gate_on_1
meas tran gate_on_2 when v(hs_gate)=0.9 fall=1 td=300n
meas tran idle_current avg i(vcore) from=20n to=48n
meas tran enabled_current avg i(vcore) from=370n to=430n
meas tran switch_current avg i(vsw) from=370n to=430n
meas tran phase_charge integ i(vcore) from=48n to=200n
let phase_1_ns = (gate_off_1 - gate_on_1) * 1e9
let core_on_ua = -(enabled_current - idle_current) * 1e6
let core_lx_ua = (3m - switch_current) * 1e6
let core_phase_pc = -(phase_charge - idle_current * 152n) * 1e12 - core_on_ua * phase_1_ns * 1e-6
print phase_1_ns core_on_ua core_lx_ua core_phase_pc
.endc
.end
