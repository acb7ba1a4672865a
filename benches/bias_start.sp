KAZBO bias start-up
* ==============================================================================
* bias_start.sp             bias start-up from control rail ramps
* ==============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/kazbo_bias.spice

.param vdd=1.8
.param fast_ramp=1u
.param slow_ramp=100u

* ------------------------------------------------------------------------------
* Fast ramp
* ------------------------------------------------------------------------------
vfast      fast_rail   0          pwl(0 0 {fast_ramp} {vdd})
xfast      fast_rail   fast_vbn   fast_vbp   0          kazbo_bias
cfast_vbn  fast_vbn    0          1p
cfast_vbp  fast_vbp    fast_rail  1p
vfast_sink fast_rail   fast_drain 0
xfast_sink fast_drain  fast_vbn   0          0          sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Slow ramp
* ------------------------------------------------------------------------------
vslow      slow_rail   0          pwl(0 0 {slow_ramp} {vdd})
xslow      slow_rail   slow_vbn   slow_vbp   0          kazbo_bias
cslow_vbn  slow_vbn    0          1p
cslow_vbp  slow_vbp    slow_rail  1p
vslow_sink slow_rail   slow_drain 0
xslow_sink slow_drain  slow_vbn   0          0          sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save time i(vfast_sink) i(vslow_sink)
tran 20n 160u 0 50n

* ------------------------------------------------------------------------------
* Settling after each ramp
* ------------------------------------------------------------------------------
let ramp_end = vector(2)
let ramp_end[0] = 1e-6
let ramp_end[1] = 100e-6
let current = i(vfast_sink)
let index = 0
repeat 2
  if index = 1
    let current = i(vslow_sink)
  end
  let final = current[length(current) - 1]
  let outside = abs(current - final) gt 0.1 * abs(final)
  let last_outside = vecmax(time * outside)
  let settle = last_outside - ramp_end[index]
  if settle < 0
    let settle = 0
  end
  if final < 10e-9
    echo "bias did not start, settle time set to the whole run"
    let settle = time[length(time) - 1] - ramp_end[index]
  end
  let settle_us = settle * 1e6
  let sink_na = final * 1e9
  print settle_us
  print sink_na
  let index = index + 1
end
.endc
.end
