* ==============================================================================
* kazbo_selector.spice      control rail selector and hand-over latch
* ==============================================================================

.subckt kazbo_selector vkick vout vddc x_vok vbn vbp vss

* ------------------------------------------------------------------------------
* Well and hold switches
* ------------------------------------------------------------------------------

* well pair, carries well current only
xwell_kick  nw    vout     vkick  nw   sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xwell_vout  nw    vkick    vout   nw   sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* 0.7 kohm at ss 0 C and 1.0 V
xkick_hold  vddc  gate_kick vkick nw   sky130_fd_pr__pfet_01v8     w=40   l=0.15 ad=11.6  as=11.6  pd=80.58 ps=80.58
xvout_hold  vddc  gate_vout vout  nw   sky130_fd_pr__pfet_01v8     w=40   l=0.15 ad=11.6  as=11.6  pd=80.58 ps=80.58

* ------------------------------------------------------------------------------
* x_vok receiver
* ------------------------------------------------------------------------------

* 20 nA line sink
xvok_sink   x_vok vbn      vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=12   ad=0.29  as=0.29  pd=2.58  ps=2.58
xvok_input  vok_b x_vok    vok_en vss  sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
* enable, open until the bias runs
xvok_enable vok_en vbn     vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
* 20 nA pull-up
xvok_pullup vok_b vbp      vddc   vddc sky130_fd_pr__pfet_01v8     w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58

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

* q = nor(por, not_ok, q_b)
xq_p1       q_1   por      vddc   vddc sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
xq_p2       q_2   not_ok   q_1    vddc sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
xq_p3       q     q_b      q_2    vddc sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
xq_n1       q     por      vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xq_n2       q     not_ok   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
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
