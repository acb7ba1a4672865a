* ==============================================================================
* kazbo_selector.spice      control rail selector and hand-over latch
* ==============================================================================

.subckt kazbo_selector vkick vout vddc x_vok vbn vbp vss

* ------------------------------------------------------------------------------
* Well and hold switches
* ------------------------------------------------------------------------------

* well pair, carries well current only
xwell_kick  nw    vout     vkick  nw   sky130_fd_pr__pfet_01v8     w=1.2  l=0.18 ad=0.35  as=0.35  pd=2.98  ps=2.98
xwell_vout  nw    vkick    vout   nw   sky130_fd_pr__pfet_01v8     w=1.2  l=0.18 ad=0.35  as=0.35  pd=2.98  ps=2.98

* 0.7 kohm at ss 0 C and 1.0 V, long enough that the off hold leaks a few nA
* into an open kick pin at ff and 70 C
xkick_hold  vddc  gate_kick vkick nw   sky130_fd_pr__pfet_01v8     w=48   l=0.18 ad=13.92 as=13.92 pd=96.58 ps=96.58
xvout_hold  vddc  gate_vout vout  nw   sky130_fd_pr__pfet_01v8     w=48   l=0.18 ad=13.92 as=13.92 pd=96.58 ps=96.58

* ------------------------------------------------------------------------------
* x_vok receiver
* ------------------------------------------------------------------------------

* 30 nA line sink, the receiver's only static current
xvok_sink   x_vok vbn      vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=3    ad=0.29  as=0.29  pd=2.58  ps=2.58

* The receiver is an inverter on the line. Its pull-up lifts vok_b within
* nanoseconds once the line falls. With the line at VOUT and VDDC up to 0.6 V
* above it on a 1.95 V kick rail, the pull-up sits below its threshold and the
* enable holds vok_b low against it.
xvok_pullup vok_b x_vok    vddc   vddc sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.12  as=0.12  pd=1.42  ps=1.42
* small gate, light line
xvok_input  vok_b x_vok    vok_en vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
* enable, open until the bias runs, 400 nA against the pull-up's leakage
xvok_enable vok_en vbn     vss    vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58

* The receiver must read "not ok" while the bias is still off, so a wide off
* device leaks vok_b up and a capacitor to VDDC lifts it during a VDDC ramp.
xvok_keeper vok_b vddc     vddc   vddc sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xvok_lift   vok_b vddc     sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* long gate, slow input edge
xok_p       ok    vok_b    vddc   vddc sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.12  as=0.12  pd=1.42  ps=1.42
xok_n       ok    vok_b    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.12  as=0.12  pd=1.42  ps=1.42
xnok_p      not_ok ok      vddc   vddc sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xnok_n      not_ok ok      vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Kick rail presence
* ------------------------------------------------------------------------------

* A kick rail holds the pin up against the test sink and drops 2 mV across
* its 10 kohm, while an open pin of 2 pF falls below the sense threshold
* about 16 us after the bias starts (selector bench, tt). A test against
* VDDC could not tell, since the kick hold ties the pin to VDDC once it
* conducts.
* 200 nA test sink
xkick_test  vkick vbn      vss    vss  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
xkick_sense kick_b vkick   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.12  as=0.12  pd=1.42  ps=1.42
* 20 nA pull-up
xkick_pull  kick_b vbp     vddc   vddc sky130_fd_pr__pfet_01v8     w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
* off device, leaks kick_b up while the bias is off
xkick_keep  kick_b vddc    vddc   vddc sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42

* long gate, slow input edge
xkok_p      kick_ok kick_b vddc   vddc sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.12  as=0.12  pd=1.42  ps=1.42
xkok_n      kick_ok kick_b vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.12  as=0.12  pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* VDDC power-on reset
* ------------------------------------------------------------------------------

* The sink needs the bias, so before the bias starts por_ok reads high and the
* reset comes from the x_vok receiver instead.
* trip near 0.75 V against the 20 nA sink
xpor_sense  por_ok vss     vddc   vddc sky130_fd_pr__pfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xpor_sink   por_ok vbn     vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=12   ad=0.29  as=0.29  pd=2.58  ps=2.58

* long gate, slow input edge
xpor_p      por    por_ok  vddc   vddc sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.12  as=0.12  pd=1.42  ps=1.42
xpor_n      por    por_ok  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.12  as=0.12  pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Hand-over latch, reset dominant
* ------------------------------------------------------------------------------

* q = nor(por, not_ok and kick_ok, q_b)
xq_p1       q_1   por      vddc   vddc sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
xq_p2       q_2   not_ok   q_1    vddc sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
xq_p2k      q_2   kick_ok  q_1    vddc sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
xq_p3       q     q_b      q_2    vddc sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
xq_n1       q     por      vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xq_n2       q     not_ok   q_n2   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xq_n2k      q_n2  kick_ok  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xq_n3       q     q_b      vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42

* q_b = nor(ok, q)
xqb_p1      qb_1  ok       vddc   vddc sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
xqb_p2      q_b   q        qb_1   vddc sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
xqb_n1      q_b   ok       vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xqb_n2      q_b   q        vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Hold switch gates
* ------------------------------------------------------------------------------

* Both gates come from q alone, so a set and a reset together never turn on
* both hold switches.
xgv_p       gate_vout q    vddc   vddc sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
xgv_n       gate_vout q    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xgk_p       gate_kick gate_vout vddc vddc sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
xgk_n       gate_kick gate_vout vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42

* The kick rail couples into gate_kick through the hold switch while VDDC is
* too low to drive it, so this capacitor keeps the kick hold on at power-up.
xgk_hold    gate_kick vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------

* 7.5 pF each
xdecap1     vddc  vss      sky130_fd_pr__cap_mim_m3_1 w=61 l=61
xdecap2     vddc  vss      sky130_fd_pr__cap_mim_m3_1 w=61 l=61
xdecap3     vddc  vss      sky130_fd_pr__cap_mim_m3_1 w=61 l=61
xdecap4     vddc  vss      sky130_fd_pr__cap_mim_m3_1 w=61 l=61

.ends kazbo_selector
