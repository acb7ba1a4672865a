KAZBO model parameters: high-side phase timing in the converter
* ==============================================================================
* phase.sp                  arming, drive, blanking, trip and backstop
* ==============================================================================
* The converter itself, with VOUT held below the regulation threshold so that
* every clock cycle bursts. A current source stands in for the inductor.
* Phase A is a normal cycle: the current flows through the low side until
* the clock falls, then falls from 4.4 mA at 0.175 mA/ns until the detector
* ends the phase. The low side stays off for the next cycles because the
* high side's interlock line is still asserted, so in phases B and C the
* source pulls LX below ground while the clock is high, which resets the
* gate as the low side would, and steps up once it falls. Phase B falls at
* half the slope, which separates the detector's trip current from its
* delay. Phase C holds 3 mA and is ended by the backstop. Times are read at
* half of VOUT.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../../ip/kazbo_top.spice
.include ../../benches/switch_pnp.spice
.param held=1.75

* ------------------------------------------------------------------------------
* VOUT held low, clock, reference, kick rail removed
* ------------------------------------------------------------------------------
vhold hold_src 0    {held + 0}
vamp  hold_src vout 0
vclk  clk_src 0    pwl(0 0 20n 0 22n 1.8 60n 1.8 62n 0 100n 0 102n 1.8 120n 1.8 122n 0 180n 0 182n 1.8 200n 1.8 202n 0)
rclk  clk_src clk  1k
vref  ref_src 0    0.6
rref  ref_src vref 10k
vkick kick_src 0   0
rkick kick_src vkick 10k

* ------------------------------------------------------------------------------
* Inductor current
* ------------------------------------------------------------------------------
ilx   0 lx pwl(0 0 20n 0 56n 4.4m 62.5n 4.4m 87.64n 0 100n 0 100.3n -1m 122.5n -1m 122.8n 4.4m 123n 4.4m 173.29n 0 180n 0 180.3n -1m 202.5n -1m 202.8n 3m 440n 3m)

xdut  lx vout vkick vref clk 0 kazbo_top drain_junction=0
xpnp  lx vout 0 kazbo_switch_pnp
.ic v(xdut.vddc)={held} v(xdut.vbn)=0.544
* ready delay over, as in operation
.ic v(xdut.xclk.ready)={held}
.include ../../benches/latch_vout.spice
.options trtol=1

.control
set num_threads=1
save v(lx) v(xdut.hs_gate) v(xdut.xcore.lxhi) v(xdut.xcore.hs_cmd)
save v(xdut.xcore.pos) v(xdut.xcore.xph_blank) v(xdut.xcore.xph_bsok)
tran 20p 440n 0 2n
let half = 0.875

* ------------------------------------------------------------------------------
* Phase A: arming, drive, blanking, trip
* ------------------------------------------------------------------------------
meas tran edge_a when v(lx)=half rise=1 td=55n
meas tran arm_a when v(xdut.xcore.lxhi)=half rise=1 td=55n
meas tran gate_on_a when v(xdut.hs_gate)=half fall=1 td=arm_a
meas tran blank_a when v(xdut.xcore.xph_blank)=half rise=1 td=arm_a
meas tran trip_a when v(xdut.xcore.pos)=half fall=1 td=blank_a
meas tran gate_off_a when v(xdut.hs_gate)=half rise=1 td=trip_a
meas tran command_on_a when v(xdut.xcore.hs_cmd)=half rise=1 td=arm_a
meas tran command_off_a when v(xdut.xcore.hs_cmd)=half fall=1 td=trip_a
let arm_ns = (arm_a - edge_a) * 1e9
let on_ns = (gate_on_a - arm_a) * 1e9
let blank_ns = (blank_a - arm_a) * 1e9
let off_ns = (gate_off_a - trip_a) * 1e9
let command_ns = (command_on_a - arm_a) * 1e9
let driver_off_ns = (gate_off_a - command_off_a) * 1e9
print arm_ns on_ns blank_ns off_ns command_ns driver_off_ns

* ------------------------------------------------------------------------------
* Phase B: second slope for the detector
* ------------------------------------------------------------------------------
meas tran gate_on_b when v(xdut.hs_gate)=half fall=1 td=122n
meas tran trip_b when v(xdut.xcore.pos)=half fall=1 td=gate_on_b
let fire_a_ua = (4.4m - 0.175m * (trip_a - 62.5n) * 1e9) * 1e6
let fire_b_ua = (4.4m - 0.0875m * (trip_b - 123n) * 1e9) * 1e6
let zcd_trip_ua = 2 * fire_b_ua - fire_a_ua
let zcd_delay_ns = (fire_b_ua - fire_a_ua) / 87.5
print fire_a_ua fire_b_ua zcd_trip_ua zcd_delay_ns

* ------------------------------------------------------------------------------
* Phase C: backstop
* ------------------------------------------------------------------------------
meas tran arm_c when v(xdut.xcore.lxhi)=half rise=1 td=202n
meas tran expire_c when v(xdut.xcore.xph_bsok)=half fall=1 td=arm_c
let expire_ns = (expire_c - arm_c) * 1e9
print expire_ns
.endc
.end
