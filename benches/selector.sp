KAZBO selector bench
* ==============================================================================
* selector.sp               VDDC across kick rail and VOUT cases
* ==============================================================================

.include ../ip/kazbo_selector.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd       = 1.8
.param bias_on   = 2u
.param rate      = 1u

* ------------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------------

* The bias stand-in, the x_vok sender model and the control load are ideal and
* stay outside the IP.
.subckt fixture vkick vout vddc vbn clock
xdut      vkick vout vddc x_vok vbn vbp 0 kazbo_selector

* vbp stand-in, 100 nA into a unit device once the bias starts
xbias_p   vbp vbp vddc vddc sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
bbias_p   vbp 0   i = 100n * (time > bias_on ? 1 : 0) * min(max(v(vbp), 0) / 0.05, 1)

* x_vok sender, 1.35 V rising and 1.2 V falling
bcompare  level 0 v = v(vout) > (v(state) > 0.5 ? 1.2 : 1.35) ? 1 : 0
rstate    level state 1k
cstate    state 0     1p
bsend     send_gate 0 v = v(vout) * (1 - v(state))
xsend     x_vok send_gate vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cline     x_vok 0     10f

* control load, 5 uA plus 3 pC in 3 ns each microsecond
* The load fades out between 0.9 V and 0.3 V, where the control stops working.
bload     vddc 0 i = (5u + 1m * v(clock)) * min(max(v(vddc) - 0.3, 0) / 0.6, 1)
.ends fixture

* ------------------------------------------------------------------------------
* Shared sources
* ------------------------------------------------------------------------------

ibias_n   0 vbn   pwl(0 0 {bias_on} 0 {bias_on + 1u} 100n)
xbias_n   vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vclock    clock 0 pulse(0 1 {bias_on + 1.5u} 0.5n 0.5n 2.5n {rate})

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------

* VOUT through a 1.1 V kick rail and back
vkick_a   kick_a 0 pwl(0 0 1u {1.1 + 0})
rkick_a   kick_a pin_a 10k
vout_a    out_a 0  pwl(0 0.3 10u 0.3 60u 1.9 110u 0.3)
xcase_a   pin_a out_a vddc_a vbn clock fixture

* VOUT through a 1.95 V kick rail and back
vkick_b   kick_b 0 pwl(0 0 1u {1.95 + 0})
rkick_b   kick_b pin_b 10k
vout_b    out_b 0  pwl(0 1.15 10u 1.15 60u 1.95 110u 1.15)
xcase_b   pin_b out_b vddc_b vbn clock fixture

* VOUT through the corner kick rail and back
vkick_c   kick_c 0 pwl(0 0 1u {vdd})
rkick_c   kick_c pin_c 10k
vout_c    out_c 0  pwl(0 {max(vdd - 0.8, 0)} 10u {max(vdd - 0.8, 0)} 60u {min(vdd + 0.8, 1.95)} 110u {max(vdd - 0.8, 0)})
xcase_c   pin_c out_c vddc_c vbn clock fixture

* kick rail removed, VOUT rising
vkick_d   kick_d 0 0
rkick_d   kick_d pin_d 10k
vout_d    out_d 0  pwl(0 0 10u 0 110u 1.95)
xcase_d   pin_d out_d vddc_d vbn clock fixture

* kick rail open, VOUT rising
rkick_e   pin_e 0 1g
vout_e    out_e 0  pwl(0 0 10u 0 110u 1.95)
xcase_e   pin_e out_e vddc_e vbn clock fixture

* start-up, 1.1 V kick rail, VOUT from 0 to 1.8 V
vkick_f   kick_f 0 pwl(0 0 1u {1.1 + 0})
rkick_f   kick_f pin_f 10k
vout_f    out_f 0  pwl(0 0 10u 0 110u 1.8)
xcase_f   pin_f out_f vddc_f vbn clock fixture

* VOUT collapse from 1.8 V to 0.8 V, 1.35 V kick rail
vkick_g   kick_g 0 pwl(0 0 1u {1.35 + 0})
rkick_g   kick_g pin_g 10k
vout_g    out_g 0  pwl(0 1.8 30u 1.8 90u 0.8)
xcase_g   pin_g out_g vddc_g vbn clock fixture

* VOUT droop to 1.1 V and back, kick rail removed
vkick_h   kick_h 0 0
rkick_h   kick_h pin_h 10k
vout_h    out_h 0  pwl(0 1.8 30u 1.8 80u 1.1 110u 1.8)
xcase_h   pin_h out_h vddc_h vbn clock fixture

* VOUT droop to 1.1 V and back, kick pin open with 2 pF precharged to 1.8 V
cpin_i    pin_i 0  2p
vout_i    out_i 0  pwl(0 1.8 30u 1.8 80u 1.1 110u 1.8)
xcase_i   pin_i out_i vddc_i vbn clock fixture
.ic v(pin_i)=1.8

* VOUT falls by 0.1 V/us through a 1.1 V kick rail
vkick_j   kick_j 0 pwl(0 0 1u {1.1 + 0})
rkick_j   kick_j pin_j 10k
vout_j    out_j 0  pwl(0 1.8 30u 1.8 40u 0.8)
xcase_j   pin_j out_j vddc_j vbn clock fixture

.save v(vddc_a) v(vddc_b) v(vddc_c) v(vddc_d) v(vddc_e) v(vddc_f) v(vddc_g) v(vddc_h) v(vddc_i) v(vddc_j)
.save v(pin_a)
.save v(out_a) v(out_b) v(out_c) v(out_d) v(out_e) v(out_f) v(out_g) v(out_h) v(out_i) v(out_j) v(pin_i)
.save v(xcase_f.xdut.gate_vout) v(xcase_g.xdut.gate_kick) v(xcase_d.xdut.gate_vout) v(xcase_e.xdut.gate_vout)
.save v(xcase_h.xdut.gate_kick) v(xcase_i.xdut.gate_kick) v(xcase_j.xdut.gate_kick) v(xcase_j.x_vok)
.save v(xcase_i.xdut.kick_ok)

.control
set num_threads=1
tran 2n 120u

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* A figure that cannot be measured is reported and the deck exits with 1.
let failures = 0

foreach case a b c d e f g h i j
  let reached = -1
  meas tran initial find v(vddc_$case) at=0
  if initial ge 1.0
    let reached = 0
  else
    meas tran reached when v(vddc_$case)=1.0 rise=1
  end
  echo "case $case"
  if reached lt 0
    meas tran vddc_peak max v(vddc_$case)
    echo "VDDC never reached 1.0 V"
    echo "vddc_peak_v = $&vddc_peak"
    let failures = failures + 1
  else
    meas tran vddc_low min v(vddc_$case) from=$&reached to=120u
    echo "vddc_min_v = $&vddc_low"
  end
end

let start = -1
let handover = -1
meas tran start when v(vddc_f)=1.0 rise=1
if start gt 0
  meas tran handover when v(xcase_f.xdut.gate_vout)=0.4 fall=1 from=$&start
end
if handover lt 0
  echo "no hand-over in the start-up case"
  let failures = failures + 1
else
  meas tran vout_at_handover find v(out_f) at=$&handover
  echo "vout_handover_v = $&vout_at_handover"
end

let kick_gap = v(pin_a) - v(vddc_a)
let vout_gap = v(out_a) - v(vddc_a)
let kick_drop = -1
let vout_drop = -1
meas tran kick_drop avg kick_gap from=15u to=40u
meas tran vout_drop avg vout_gap from=50u to=70u
if kick_drop lt -0.5
  echo "kick hold drop not measured"
  let failures = failures + 1
else
  let kick_mv = kick_drop * 1000
  echo "kick_hold_drop_mv = $&kick_mv"
end
if vout_drop lt -0.5
  echo "VOUT hold drop not measured"
  let failures = failures + 1
else
  let vout_mv = vout_drop * 1000
  echo "vout_hold_drop_mv = $&vout_mv"
end

let return = -1
meas tran return when v(xcase_g.xdut.gate_kick)=0.4 fall=1 from=30u
if return lt 0
  echo "no return to the kick rail in the collapse case"
  let failures = failures + 1
else
  meas tran vout_at_return find v(out_g) at=$&return
  echo "vout_return_v = $&vout_at_return"
end

* A kick rail that is absent must never get the control back.
meas tran kick_gate_h min v(xcase_h.xdut.gate_kick) from=30u to=120u
meas tran kick_gate_i min v(xcase_i.xdut.gate_kick) from=30u to=120u
echo "case h"
echo "kick_gate_min_v = $&kick_gate_h"
echo "case i"
echo "kick_gate_min_v = $&kick_gate_i"

* The bias and with it the test sink start at 2 us.
let absent = -1
meas tran absent when v(xcase_i.xdut.kick_ok)=0.9 fall=1
if absent lt 0
  echo "the open pin never reads absent"
  let failures = failures + 1
else
  let pin_absent_us = absent * 1e6
  echo "pin_absent_us = $&pin_absent_us"
end

let release = -1
let handback = -1
meas tran release when v(xcase_j.x_vok)=0.9 fall=1 from=30u
if release gt 0
  meas tran handback when v(xcase_j.xdut.gate_kick)=0.4 fall=1 from=$&release
end
if handback lt 0
  echo "no return to the kick rail in the falling case"
  let failures = failures + 1
else
  let handback_ns = (handback - release) * 1e9
  meas tran vout_at_handback find v(out_j) at=$&handback
  echo "handback_ns = $&handback_ns"
  echo "vout_handback_v = $&vout_at_handback"
end

if failures gt 0
  quit 1
end
.endc

.end
