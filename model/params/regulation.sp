KAZBO model parameters: regulation comparator thresholds and decision
* ==============================================================================
* regulation.sp             comparator thresholds, hysteresis, decision time
* ==============================================================================
* The comparator, the bias and the burst gate's stop receiver run from VOUT,
* as in regulation. Slow ramps give the thresholds at the comparator's own
* output. Steps to 9 mV beyond each threshold (3 mV at the divider tap) give
* the decision times, read inside the burst gate after the stop line, whose
* 40 nA sink makes the release slow.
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
xreg   vout vref vbn vout x_stop 0 kazbo_regcmp
xclk   clk x_stop x_hs_on x_burst ls_in vout vbn vbp 0 kazbo_clkin
cstop  x_stop    0        10f
chson  x_hs_on   0        10f
cburst x_burst   0        10f
cls    ls_in     0        20f
cvbn   vbn       0        50f
.ic v(vbn)=0.544

.control
set num_threads=1
save v(vout) v(xreg.stop) v(xclk.stop)

* ------------------------------------------------------------------------------
* Thresholds, 5 mV/us
* ------------------------------------------------------------------------------
tran 50n 51u 0 50n
meas tran stop_high_v find v(vout) when v(xreg.stop)=0.9 rise=1 td=3u
meas tran stop_low_v find v(vout) when v(xreg.stop)=0.9 fall=1 td=27u
let hysteresis_mv = (stop_high_v - stop_low_v) * 1000
print stop_high_v stop_low_v hysteresis_mv

* ------------------------------------------------------------------------------
* Decision times
* ------------------------------------------------------------------------------
let below_high = stop_high_v - 0.045
let above_high = stop_high_v + 0.009
let above_low = stop_low_v + 0.045
let below_low = stop_low_v - 0.009
set high_level = $&stop_high_v
set low_level = $&stop_low_v
alter @vvout[pwl] = [ 0 $&below_high 3u $&below_high 3.00002u $&above_high 4u $&above_high 4.00002u $&above_low 5u $&above_low 5.00002u $&below_low 6u $&below_low ]
tran 1n 6u 0 2n
meas tran rise_cross when v(vout)=$high_level rise=1 td=2.9u
meas tran rise_decided when v(xclk.stop)=0.9 rise=1 td=2.9u
meas tran fall_cross when v(vout)=$low_level fall=1 td=4.9u
meas tran fall_decided when v(xclk.stop)=0.9 fall=1 td=4.9u
let stop_rise_ns = (rise_decided - rise_cross) * 1e9
let stop_fall_ns = (fall_decided - fall_cross) * 1e9
print stop_rise_ns stop_fall_ns
.endc
.end
