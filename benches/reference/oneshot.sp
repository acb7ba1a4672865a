KAZBO reference one-shot: high-side on-time from the turn-on command
* ==============================================================================
* oneshot.sp                one-shot delay into the high-side driver
* ==============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include oneshot.spice
.include ../../ip/kazbo_hs_driver.spice
.include ../../ip/kazbo_hs_switch.spice

* ------------------------------------------------------------------------------
* Supply and turn-on command
* ------------------------------------------------------------------------------
* The command comes from a minimum inverter, as at the set-reset gate's
* output, driven through 1 kohm. It stays high for the clock's low phase.
vout  vout    0      {1.8 + 0}
vcmd  cmd_src 0      pulse(1.8 0 100n 0.5n 0.5n 500n 1u)
rcmd  cmd_src startb 1k
xpi   start   startb vout vout sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the set-reset gate's output
xni   start   startb 0    0    sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as the set-reset gate's output

* ------------------------------------------------------------------------------
* One-shot, driver and switch
* ------------------------------------------------------------------------------
xos   start   hs_cmd  vout 0 ref_oneshot
xdrv  hs_cmd  hs_gate vout 0 kazbo_hs_driver
xhs   vout    vout    hs_gate hs_on 0 kazbo_hs_switch
chs   hs_on   0       10f

* ------------------------------------------------------------------------------
* Delay, driver delay and gate on-time
* ------------------------------------------------------------------------------
* The second command is measured, so the timing node starts from a recharge.
* delay_ns runs from the command's rise to the one-shot's fall at 0.9 V, and
* driver_ns on from there to the gate's rise through VOUT - 0.5 V.
.control
set num_threads=1
tran 10p 1.6u 0 50p
meas tran t_start when v(start)=0.9 rise=2
meas tran t_stop  when v(hs_cmd)=0.9 fall=2
meas tran t_on    when v(hs_gate)=1.3 fall=2
meas tran t_off   when v(hs_gate)=1.3 rise=2
let delay_ns  = (t_stop - t_start) * 1e9
let driver_ns = (t_off - t_stop) * 1e9
let on_ns     = (t_off - t_on) * 1e9
print delay_ns driver_ns on_ns
.endc
.end
