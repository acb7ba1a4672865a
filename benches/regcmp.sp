KAZBO regulation comparator
* ==============================================================================
* regcmp.sp                 regulation comparator decision and hysteresis
* ==============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/kazbo_bias.spice
.include ../ip/kazbo_regcmp.spice

.param vdd=1.8

* ------------------------------------------------------------------------------
* Control rail and bias
* ------------------------------------------------------------------------------
vvddc      vddc        0          pwl(0 0 1u {vdd})
xbias      vddc        vbn        vbp        0          kazbo_bias
cvbn       vbn         0          1p
cvbp       vbp         vddc       1p

* ------------------------------------------------------------------------------
* Reference, output rail, wake signal and clock
* ------------------------------------------------------------------------------
vref_ideal reference   0          0.6
rref       reference   vref       10k
vvout      vout        0          pwl(0 1.72 30u 1.72 430u 1.88 830u 1.72)
vwake      wake        0          pwl(0 1 1 1)
bvok       vok         0          v = v(vout) * v(wake)
vclk       clk_src     0          pulse(0 1.8 250n 2n 2n 498n 1u)
rclk       clk_src     clk        1k

* ------------------------------------------------------------------------------
* Comparator and stop receiver
* ------------------------------------------------------------------------------
xdut       vout        vref       vbn        vok        clk        x_stop     hs_ok      0  kazbo_regcmp
cline      x_stop      0          10f
xsink1     x_stop      vbn        sink1      0          sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink2     sink1       vbn        sink2      0          sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink3     sink2       vbn        sink3      0          sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink4     sink3       vbn        sink4      0          sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink5     sink4       vbn        0          0          sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpullup    received    vbp        vddc       vddc       sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreceiver  received    x_stop     0          0          sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Divider replica
* ------------------------------------------------------------------------------
* A copy of the comparator's divider on a mirror of VOUT, so that the
* comparator's own draw can be told from the divider's.
ereplica   replica     0          vout       0          1
vdivider   replica     replica1   0
xreplica1  replica1    replica2   0          sky130_fd_pr__res_xhigh_po w=0.69 l=791
xreplica2  replica2    replica3   0          sky130_fd_pr__res_xhigh_po w=0.69 l=791
xreplica3  replica3    0          0          sky130_fd_pr__res_xhigh_po w=0.69 l=791

.control
set num_threads=1
save v(vout) v(x_stop) v(hs_ok) i(vvout) i(vdivider)

* ------------------------------------------------------------------------------
* Thresholds from a slow ramp up and down
* ------------------------------------------------------------------------------
tran 50n 830u 0 200n
meas tran vout_rise_v find v(vout) when v(x_stop)=0.9 rise=1 td=30u
meas tran vout_fall_v find v(vout) when v(x_stop)=0.9 fall=1 td=430u
let hysteresis_mv = (vout_rise_v - vout_fall_v) * 1000
print hysteresis_mv

* ------------------------------------------------------------------------------
* Decision at 3 mV of tap overdrive
* ------------------------------------------------------------------------------
* The divider is 1/3, so 3 mV at the tap is 9 mV at VOUT. The 54 mV step
* matches one cycle at a 100 mV input.
let vout_low  = vout_rise_v - 0.045
let vout_high = vout_rise_v + 0.009
set rise_level = $&vout_rise_v
alter @vvout[pwl] = [ 0 $&vout_low 30u $&vout_low 30.02u $&vout_high 40u $&vout_high ]
alter @vwake[pwl] = [ 0 1 36u 1 36.01u 0 40u 0 ]
tran 1n 40u 0 2n
meas tran crossing when v(vout)=$rise_level rise=1 td=29u
meas tran decided when v(x_stop)=0.9 rise=1 td=29u
let decision_ns = (decided - crossing) * 1e9
print decision_ns
meas tran below_current avg i(vvout) from=25u to=30u
meas tran stop_current avg i(vvout) from=33u to=36u
meas tran below_divider avg i(vdivider) from=25u to=30u
meas tran stop_divider avg i(vdivider) from=33u to=36u
let below_ua = -1e6 * below_current
let stop_ua = -1e6 * stop_current
let iq_ua = below_ua gt stop_ua ? below_ua : stop_ua
let below_comparator = below_ua - 1e6 * below_divider
let stop_comparator = stop_ua - 1e6 * stop_divider
let comparator_ua = below_comparator gt stop_comparator ? below_comparator : stop_comparator
print iq_ua
print comparator_ua
meas tran x_stop_vok_low_v find v(x_stop) at=39.9u

* ------------------------------------------------------------------------------
* Settled draw over the whole output range
* ------------------------------------------------------------------------------
* VOUT climbs in 50 mV steps held 5 us each, and the draw is averaged over
* the 2 us before each step ends, so switching edges do not count.
alter @vvout[pwl] = [ 0 0 20u 0 20.1u 0.05 25u 0.05 25.1u 0.1 30u 0.1 30.1u 0.15 35u 0.15 35.1u 0.2 40u 0.2 40.1u 0.25 45u 0.25 45.1u 0.3 50u 0.3 50.1u 0.35 55u 0.35 55.1u 0.4 60u 0.4 60.1u 0.45 65u 0.45 65.1u 0.5 70u 0.5 70.1u 0.55 75u 0.55 75.1u 0.6 80u 0.6 80.1u 0.65 85u 0.65 85.1u 0.7 90u 0.7 90.1u 0.75 95u 0.75 95.1u 0.8 100u 0.8 100.1u 0.85 105u 0.85 105.1u 0.9 110u 0.9 110.1u 0.95 115u 0.95 115.1u 1.0 120u 1.0 120.1u 1.05 125u 1.05 125.1u 1.1 130u 1.1 130.1u 1.15 135u 1.15 135.1u 1.2 140u 1.2 140.1u 1.25 145u 1.25 145.1u 1.3 150u 1.3 150.1u 1.35 155u 1.35 155.1u 1.4 160u 1.4 160.1u 1.45 165u 1.45 165.1u 1.5 170u 1.5 170.1u 1.55 175u 1.55 175.1u 1.6 180u 1.6 180.1u 1.65 185u 1.65 185.1u 1.7 190u 1.7 190.1u 1.75 195u 1.75 195.1u 1.8 200u 1.8 200.1u 1.85 205u 1.85 205.1u 1.9 210u 1.9 210.1u 1.95 215u 1.95 ]
alter @vwake[pwl] = [ 0 1 1 1 ]
tran 50n 215u 0 200n
let step_end = 20e-6
let iq_max_ua = 0
let worst_vout = 0
repeat 39
  let step_end = step_end + 5e-6
  let window_start = step_end - 2.1e-6
  let window_end = step_end - 0.1e-6
  meas tran step_current avg i(vvout) from=$&window_start to=$&window_end
  if -1e6 * step_current > iq_max_ua
    let iq_max_ua = -1e6 * step_current
    let worst_vout = (step_end - 20e-6) / 5e-6 * 0.05
  end
end
print iq_max_ua
print worst_vout

* ------------------------------------------------------------------------------
* Overload level from a slow ramp down and up
* ------------------------------------------------------------------------------
* VOUT moves at 1 mV/us, and the high side is allowed while hs_ok is high.
* hs_ok follows only while the clock is high, so a level reads up to 1 mV late.
alter @vvout[pwl] = [ 0 1.76 20u 1.76 330u 1.45 640u 1.76 ]
tran 50n 640u 0 200n
meas tran floor_fall_v find v(vout) when v(hs_ok)=0.8 fall=1 td=20u
meas tran floor_rise_v find v(vout) when v(hs_ok)=0.8 rise=1 td=330u
let floor_hysteresis_mv = (floor_rise_v - floor_fall_v) * 1000
print floor_hysteresis_mv
.endc
.end
