KAZBO model parameters: regulation comparator thresholds and decision
* ==============================================================================
* regulation.sp             comparator thresholds, hysteresis, decision time
* ==============================================================================
* The comparator, the bias and the burst gate's stop receiver run from VOUT,
* as in regulation. Slow ramps give the thresholds at the comparator's own
* output. Steps to 9 mV beyond each threshold (3 mV at the divider tap) give
* the decision times, read inside the burst gate after the stop line, whose
* 40 nA sink makes the release slow. A release draws more charge the slower
* VOUT passes the threshold, so it is read at 20 and 5 mV/us.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ------------------------------------------------------------------------------
* VOUT, reference, clock held low
* ------------------------------------------------------------------------------
vvout  vout      0        pwl(0 1.74 3u 1.74 27u 1.86 51u 1.74)
vref   ref_src   0        0.6
rref   ref_src   vref     10k
vclk   clk_src   0        0
rclk   clk_src   clk      1k

* ------------------------------------------------------------------------------
* Bias, comparator and burst gate
* ------------------------------------------------------------------------------
xbias  vout vbn vbp 0 kazbo_bias
xreg   vout vref vbn vout clk x_stop hs_ok 0 kazbo_regcmp
xclk   clk x_stop x_hs_on x_burst ls_in vout vbn vbp 0 kazbo_clkin
cstop  x_stop    0        10f
chson  x_hs_on   0        10f
cburst x_burst   0        10f
cls    ls_in     0        20f
cvbn   vbn       0        50f
.ic v(vbn)=0.544

* The clock is held low, so the burst latch holds whatever state the
* operating point gives it. At ff_hot that was its balance point, where it
* drew 44 uA from VOUT and spoiled the charge figures, so it starts cleared.
* The ready latch holds in the same way, and starts set as in operation.
.ic v(xclk.burst)=0 v(xclk.slave)=1.74
.ic v(xclk.ready)=1.74

.control
set num_threads=1
save v(vout) v(xreg.stop) v(xclk.stop) i(vvout)

* ------------------------------------------------------------------------------
* Thresholds, and a release at 5 mV/us
* ------------------------------------------------------------------------------
tran 50n 51u 0 50n
meas tran stop_high_v find v(vout) when v(xreg.stop)=0.9 rise=1 td=3u
meas tran stop_low_v find v(vout) when v(xreg.stop)=0.9 fall=1 td=27u
meas tran slow_release when v(xreg.stop)=0.9 fall=1 td=27u
let hysteresis_mv = (stop_high_v - stop_low_v) * 1000
let charge = -integ(i(vvout))
meas tran slow_30 find charge at=30u
meas tran slow_32 find charge at=32u
meas tran slow_40 find charge at=40u
meas tran slow_50 find charge at=50u
meas tran slow_51 find charge at=51u
let release_slow_pc = ((slow_50 - slow_40) - (slow_32 - slow_30) / 2u * (slow_release - 40u) - (slow_51 - slow_50) / 1u * (50u - slow_release)) * 1e12
let release_slow_mv_us = (1.86 - 1.74) / 24 * 1000
print stop_high_v stop_low_v hysteresis_mv release_slow_pc release_slow_mv_us

* ------------------------------------------------------------------------------
* Decision times and charges
* ------------------------------------------------------------------------------
* Stop is asserted by a step to 9 mV above the upper threshold, as after a
* cycle, released by a step to 9 mV below the lower one, asserted again,
* and released by a ramp at 20 mV/us, as VOUT droops at heavy load. The
* charge of each decision is what the comparator and the stop line draw
* beyond their static currents before and after it.
let below_high = stop_high_v - 0.045
let above_high = stop_high_v + 0.009
let above_low = stop_low_v + 0.045
let below_low = stop_low_v - 0.009
let ramp_low = stop_low_v - 0.02
set fast_rate = 20
let ramp_end = 7.5u + (above_high - ramp_low) / $fast_rate * 1u * 1000
set high_level = $&stop_high_v
set low_level = $&stop_low_v
alter @vvout[pwl] = [ 0 $&below_high 3u $&below_high 3.00002u $&above_high 4u $&above_high 4.00002u $&above_low 5u $&above_low 5.00002u $&below_low 6.5u $&below_low 6.50002u $&above_high 7.5u $&above_high $&ramp_end $&ramp_low 10.5u $&ramp_low ]
tran 1n 10.5u 0 5n
meas tran rise_cross when v(vout)=$high_level rise=1 td=2.9u
meas tran rise_decided when v(xclk.stop)=0.9 rise=1 td=2.9u
meas tran fall_cross when v(vout)=$low_level fall=1 td=4.9u
meas tran fall_decided when v(xclk.stop)=0.9 fall=1 td=4.9u
meas tran assert_done when v(xreg.stop)=0.9 rise=1 td=2.9u
meas tran fast_release when v(xreg.stop)=0.9 fall=1 td=7.5u
let release_fast_mv_us = $fast_rate
let stop_rise_ns = (rise_decided - rise_cross) * 1e9
let stop_fall_ns = (fall_decided - fall_cross) * 1e9
let charge = -integ(i(vvout))
meas tran step_25 find charge at=2.5u
meas tran step_295 find charge at=2.95u
meas tran step_36 find charge at=3.6u
meas tran step_395 find charge at=3.95u
meas tran ramp_70 find charge at=7.0u
meas tran ramp_745 find charge at=7.45u
meas tran ramp_73 find charge at=7.3u
meas tran ramp_100 find charge at=10.0u
meas tran ramp_104 find charge at=10.45u
let assert_pc = ((step_395 - step_25) - (step_295 - step_25) / 0.45u * (assert_done - 2.5u) - (step_395 - step_36) / 0.35u * (3.95u - assert_done)) * 1e12
let release_fast_pc = ((ramp_100 - ramp_73) - (ramp_745 - ramp_70) / 0.45u * (fast_release - 7.3u) - (ramp_104 - ramp_100) / 0.45u * (10.0u - fast_release)) * 1e12
print stop_rise_ns stop_fall_ns assert_pc release_fast_pc release_fast_mv_us
.endc
.end
