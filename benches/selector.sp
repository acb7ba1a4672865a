KAZBO selector bench
* ==============================================================================
* selector.sp               VDDC across kick rail and VOUT cases
* ==============================================================================

.include ../ip/kazbo_selector.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8
.param bias_on   = 2u
.param rate      = 1u

* ------------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------------

* The bias stand-in, the x_vok sender model and the control load are ideal and
* stay outside the IP. vsense carries the selector's whole draw from VOUT.
.subckt fixture vkick vout vddc clock params: load=5u gate=1
vsense    vout vout_dut 0
xdut      vkick vout_dut vddc x_vok vbn vbp 0 kazbo_selector

* bias stand-in, a case of its own so that no case couples into another
ibias_n   0 vbn   pwl(0 0 {bias_on} 0 {bias_on + 1u} 100n)
xbias_n   vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The selector leaves vbp unused.
rbias_p   vbp 0   1g

* x_vok sender, 1.38 V rising and 1.30 V falling as kazbo_vok at tt
bcompare  level 0 v = v(vout) > (v(state) > 0.5 ? 1.30 : 1.38) ? 1 : 0
rstate    level state 1k
cstate    state 0     1p
bsend     send_gate 0 v = v(vout) * (1 - v(state))
xsend     x_vok send_gate vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cline     x_vok 0     10f

* control load, 5 uA plus a gate charge of 3 pC at 1.8 V in 3 ns each microsecond
* The load fades out between 0.9 V and 0.3 V, where the control stops working.
bload     vddc 0 i = (load + gate * 1m * v(clock) * v(vddc) / 1.8) * min(max(v(vddc) - 0.3, 0) / 0.6, 1)
.ends fixture

* ------------------------------------------------------------------------------
* Shared sources
* ------------------------------------------------------------------------------

vclock    clock 0 pulse(0 1 {bias_on + 1.5u} 0.5n 0.5n 2.5n {rate})

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------

* VOUT through a 1.1 V kick rail and back
vkick_a   kick_a 0 pwl(0 0 1u {1.1 + 0})
rkick_a   kick_a pin_a 10k
vout_a    out_a 0  pwl(0 0.3 10u 0.3 60u 1.9 110u 0.3)
xcase_a   pin_a out_a vddc_a clock fixture

* VOUT through a 1.95 V kick rail and back
vkick_b   kick_b 0 pwl(0 0 1u {1.95 + 0})
rkick_b   kick_b pin_b 10k
vout_b    out_b 0  pwl(0 1.15 10u 1.15 60u 1.95 110u 1.15)
xcase_b   pin_b out_b vddc_b clock fixture

* VOUT through the corner kick rail and back
vkick_c   kick_c 0 pwl(0 0 1u {vdd})
rkick_c   kick_c pin_c 10k
vout_c    out_c 0  pwl(0 {max(vdd - 0.8, 0)} 10u {max(vdd - 0.8, 0)} 60u {min(vdd + 0.8, 1.95)} 110u {max(vdd - 0.8, 0)})
xcase_c   pin_c out_c vddc_c clock fixture

* kick rail removed, VOUT rising
vkick_d   kick_d 0 0
rkick_d   kick_d pin_d 10k
vout_d    out_d 0  pwl(0 0 10u 0 110u 1.95)
xcase_d   pin_d out_d vddc_d clock fixture

* kick rail open, VOUT rising
rkick_e   pin_e 0 1g
vout_e    out_e 0  pwl(0 0 10u 0 110u 1.95)
xcase_e   pin_e out_e vddc_e clock fixture

* start-up, 1.1 V kick rail, VOUT from 0 to 1.8 V
vkick_f   kick_f 0 pwl(0 0 1u {1.1 + 0})
rkick_f   kick_f pin_f 10k
vout_f    out_f 0  pwl(0 0 10u 0 110u 1.8)
xcase_f   pin_f out_f vddc_f clock fixture

* VOUT collapse from 1.8 V to 0.8 V, 1.35 V kick rail
vkick_g   kick_g 0 pwl(0 0 1u {1.35 + 0})
rkick_g   kick_g pin_g 10k
vout_g    out_g 0  pwl(0 1.8 30u 1.8 90u 0.8)
xcase_g   pin_g out_g vddc_g clock fixture

* VOUT droop to 1.1 V and back, kick rail removed
vkick_h   kick_h 0 0
rkick_h   kick_h pin_h 10k
vout_h    out_h 0  pwl(0 1.8 30u 1.8 80u 1.1 110u 1.8)
xcase_h   pin_h out_h vddc_h clock fixture

* VOUT droop to 1.1 V and back, kick pin open with 2 pF precharged to 1.8 V
cpin_i    pin_i 0  2p
vout_i    out_i 0  pwl(0 1.8 30u 1.8 80u 1.1 110u 1.8)
xcase_i   pin_i out_i vddc_i clock fixture
.ic v(pin_i)=1.8

* VOUT falls by 0.1 V/us through a 1.1 V kick rail
vkick_j   kick_j 0 pwl(0 0 1u {1.1 + 0})
rkick_j   kick_j pin_j 10k
vout_j    out_j 0  pwl(0 1.8 30u 1.8 40u 0.8)
xcase_j   pin_j out_j vddc_j clock fixture

* 1.8 V kick rail lost mid-droop, ramped to 0 V in 1 us at 40 us
vkick_k   kick_k 0 pwl(0 0 1u {1.8 + 0} 40u {1.8 + 0} 41u 0)
rkick_k   kick_k pin_k 10k
vout_k    out_k 0  pwl(0 1.8 10u 1.8 20u 1.24 60u 1.24 80u 1.8)
xcase_k   pin_k out_k vddc_k clock fixture

* weak 0.9 V kick rail, VOUT droop to 1.24 V and back
vkick_l   kick_l 0 pwl(0 0 1u {0.9 + 0})
rkick_l   kick_l pin_l 10k
vout_l    out_l 0  pwl(0 1.8 10u 1.8 20u 1.24 60u 1.24 80u 1.8)
xcase_l   pin_l out_l vddc_l clock fixture

* 1.8 V kick rail left open at 20 us, 2 pF on the pin, VOUT droop from 21 us
* The source returns the kick rail's 10 kohm current once the rail goes.
vkick_m   kick_m 0 pwl(0 0 1u {1.8 + 0})
bopen_m   kick_m pin_m i = (time < 20u ? 1 : 0) * v(kick_m, pin_m) / 10k
cpin_m    pin_m 0  2p
vout_m    out_m 0  pwl(0 1.8 21u 1.8 25u 1.24 60u 1.24 80u 1.8)
xcase_m   pin_m out_m vddc_m clock fixture

* take and give-back levels, VOUT at 1.26 V, kick rail ramped at 25 mV/us
vkick_n   kick_n 0 pwl(0 0 1u {1.0 + 0} 10u {1.0 + 0} 30u {1.5 + 0} 50u {1.0 + 0})
rkick_n   kick_n pin_n 10k
vout_n    out_n 0  {1.26 + 0}
xcase_n   pin_n out_n vddc_n clock fixture gate=0

* settled draw, VOUT 1.3 V over a 1.1 V kick rail, no control load
vkick_o   kick_o 0 {1.1 + 0}
rkick_o   kick_o pin_o 10k
vout_o    out_o 0  {1.3 + 0}
xcase_o   pin_o out_o vddc_o clock fixture load=0 gate=0

* settled draw, VOUT and kick rail at 1.8 V, no control load
vkick_p   kick_p 0 {1.8 + 0}
rkick_p   kick_p pin_p 10k
vout_p    out_p 0  {1.8 + 0}
xcase_p   pin_p out_p vddc_p clock fixture load=0 gate=0

.save v(vddc_a) v(vddc_b) v(vddc_c) v(vddc_d) v(vddc_e) v(vddc_f) v(vddc_g) v(vddc_h) v(vddc_i) v(vddc_j)
.save v(vddc_k) v(vddc_l) v(vddc_m) v(vddc_n)
.save v(pin_a) v(pin_k) v(pin_n) v(kick_j) v(out_n)
.save v(out_a) v(out_b) v(out_c) v(out_d) v(out_e) v(out_f) v(out_g) v(out_h) v(out_i) v(out_j) v(out_k)
.save v(xcase_a.xdut.gate_kick) v(xcase_b.xdut.gate_kick) v(xcase_c.xdut.gate_kick) v(xcase_d.xdut.gate_kick)
.save v(xcase_e.xdut.gate_kick) v(xcase_f.xdut.gate_kick) v(xcase_g.xdut.gate_kick) v(xcase_h.xdut.gate_kick)
.save v(xcase_i.xdut.gate_kick) v(xcase_j.xdut.gate_kick) v(xcase_k.xdut.gate_kick) v(xcase_l.xdut.gate_kick)
.save v(xcase_m.xdut.gate_kick) v(xcase_n.xdut.gate_kick)
.save v(xcase_f.xdut.gate_vout) v(xcase_k.xdut.gate_vout) v(xcase_n.xdut.q)
.save i(v.xcase_o.vsense) i(v.xcase_p.vsense)

.control
set num_threads=1
tran 2n 120u

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* A figure that cannot be measured is reported and the deck exits with 1.
let failures = 0

* Every case makes at most one swap each way, counted from 8 us. Before the
* bias runs the x_vok receiver reads "not ok" and the fixture's first state
* settles, which is no event.
foreach case a b c d e f g h i j k l m n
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
    let counted = 8e-6
    if reached gt counted
      let counted = reached
    end
    let above = v(xcase_{$case}.xdut.gate_kick) gt 0.5 * v(vddc_$case)
    let points = length(above)
    let before = above[0,points-2]
    let after = above[1,points-1]
    let late = time[1,points-1] gt counted
    let takes = floor(mean(before * (1 - after) * late) * (points - 1) + 0.5)
    let gives = floor(mean((1 - before) * after * late) * (points - 1) + 0.5)
    echo "kick_takes = $&takes"
    echo "kick_gives = $&gives"
    if takes gt 1
      echo "more than one swap to the kick rail"
      let failures = failures + 1
    end
    if gives gt 1
      echo "more than one swap to VOUT"
      let failures = failures + 1
    end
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
meas tran kick_drop avg kick_gap from=15u to=30u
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

* The kick side takes the control once VOUT falls below the 1.35 V rail.
let return = -1
meas tran return when v(xcase_g.xdut.gate_kick)=0.4 fall=1 from=30u
if return lt 0
  echo "no return to the kick rail in the collapse case"
  let failures = failures + 1
else
  meas tran vout_at_return find v(out_g) at=$&return
  echo "vout_return_v = $&vout_at_return"
end

* A kick rail that is absent or lower than VOUT must never get the control.
foreach case h l
  meas tran kick_gate min v(xcase_{$case}.xdut.gate_kick) from=30u to=120u
  echo "case $case"
  echo "kick_gate_min_v = $&kick_gate"
end

* the take in the falling case, from VOUT crossing the unloaded pin
let cross = -1
let handback = -1
let above = v(out_j) - v(kick_j)
meas tran cross when above=0 fall=1 from=30u
if cross gt 0
  meas tran handback when v(xcase_j.xdut.gate_kick)=0.4 fall=1 from=$&cross
end
if handback lt 0
  echo "no return to the kick rail in the falling case"
  let failures = failures + 1
else
  let handback_ns = (handback - cross) * 1e9
  meas tran vout_at_handback find v(out_j) at=$&handback
  echo "handback_ns = $&handback_ns"
  echo "vout_handback_v = $&vout_at_handback"
end

* Levels read at q, before the hold switches move the pin.
let decision = v(xcase_n.xdut.q) - 0.5 * v(vddc_n)
let take = -1
let give = -1
meas tran take when decision=0 fall=1 from=10u
if take gt 0
  let after = take + 0.5u
  meas tran give when decision=0 rise=1 from=$&after
end
if give lt 0
  echo "take and give-back levels not measured"
  let failures = failures + 1
else
  meas tran pin_take find v(pin_n) at=$&take
  meas tran pin_give find v(pin_n) at=$&give
  meas tran out_level find v(out_n) at=$&give
  let take_mv = (pin_take - out_level) * 1000
  let giveback_mv = (pin_give - out_level) * 1000
  echo "take_mv = $&take_mv"
  echo "giveback_mv = $&giveback_mv"
end

* give-back time after the rail is lost, from the pin crossing that level
let lost = -1
let back = -1
if give gt 0
  let level = v(out_k) + giveback_mv / 1000
  let below = v(pin_k) - level
  meas tran lost when below=0 fall=1 from=40u
end
if lost gt 0
  let vout_half = v(xcase_k.xdut.gate_vout) - 0.5 * v(vddc_k)
  meas tran back when vout_half=0 fall=1 from=$&lost
end
if back lt 0
  echo "no give-back after the kick rail was lost"
  let failures = failures + 1
else
  let giveback_ns = (back - lost) * 1e9
  meas tran vddc_after min v(vddc_k) from=$&lost to=60u
  echo "giveback_ns = $&giveback_ns"
  echo "vddc_giveback_min_v = $&vddc_after"
end

* selector's whole draw from VOUT, bounding the comparison's
meas tran draw_o avg i(v.xcase_o.vsense) from=100u to=120u
meas tran draw_p avg i(v.xcase_p.vsense) from=100u to=120u
let compare_o = draw_o * 1e9
let compare_p = draw_p * 1e9
echo "compare_na = $&compare_o"
echo "compare_na = $&compare_p"

if failures gt 0
  quit 1
end
.endc

.end
