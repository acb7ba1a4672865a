* ==============================================================================
* kazbo_selector.spice      control rail selector on the higher live rail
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
xvok_sink   x_vok vbn      vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=7    ad=0.29  as=0.29  pd=2.58  ps=2.58

* The receiver is an inverter on the line. Its pull-up lifts vok_b within
* nanoseconds once the line falls. With the line at VOUT and VDDC up to 0.6 V
* above it on a 1.95 V kick rail, the pull-up sits below its threshold and the
* enable holds vok_b low against it.
xvok_pullup vok_b x_vok    vddc   vddc sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.12  as=0.12  pd=1.42  ps=1.42
* small gate, light line
xvok_input  vok_b x_vok    vok_en vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
* enable, open until the bias runs, 400 nA against the pull-up's leakage
xvok_enable vok_en vbn     vss    vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58

* The receiver must read "not ok" while the bias is still off, so a capacitor
* to VDDC lifts vok_b during a VDDC ramp.
xvok_lift   vok_b vddc     sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* long gate, slow input edge
xok_p       ok    vok_b    vddc   vddc sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.12  as=0.12  pd=1.42  ps=1.42
xok_n       ok    vok_b    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.12  as=0.12  pd=1.42  ps=1.42
xnok_p      not_ok ok      vddc   vddc sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.12  as=0.12  pd=1.42  ps=1.42
xnok_n      not_ok ok      vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Kick side against VOUT
* ------------------------------------------------------------------------------

* reference diode on VOUT, 70 nA
xref        g     g        vout   vout sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.12  as=0.12  pd=1.42  ps=1.42
xref_sink   g     vbn      vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58

* Keeps g on VOUT while the kick pin slews past the pin devices' gates.
xg_hold     g     vout     sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* pin side, one reference unit against a 140 nA sink, twice the reference,
* which sets the take 20 to 40 mV above VOUT and speeds the give-back
xpin        c     g        pin_on vkick sky130_fd_pr__pfet_01v8    w=0.42 l=0.18 ad=0.12  as=0.12  pd=1.42  ps=1.42
xpin_sink   c     vbn      pin_en vss  sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58

* The pin side runs only below the hand-over level, where its decision is
* read, so a kick rail in regulation feeds it nothing. The reference stays
* on, so that g is settled when the pin side wakes, and c is held low until
* then.
xpin_en     pin_en not_ok  vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xc_clear    c     ok       vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42

* Cuts the pin device's source while c is held low. A kick rail above VOUT
* would otherwise drive about 1.1 uA through the pin device into the clear.
xpin_cut    pin_on ok      vkick  vkick sky130_fd_pr__pfet_01v8    w=0.42 l=0.18 ad=0.12  as=0.12  pd=1.42  ps=1.42

* The hysteresis device joins while the kick side carries, so the give-back
* level sits about 0.1 V below VOUT, past the kick side's drop under the
* control's load. Its drain is folded in four fingers to keep c light.
xhyst_on    hs    q        vkick  vkick sky130_fd_pr__pfet_01v8    w=1    l=0.18 ad=0.29  as=0.29  pd=2.58  ps=2.58
xhyst       c     g        hs     vkick sky130_fd_pr__pfet_01v8    w=6.3  l=0.18 ad=0.92  as=1.37  pd=6.8   ps=9.8

* ------------------------------------------------------------------------------
* Decision
* ------------------------------------------------------------------------------

* q = nand(c, not_ok), high while VOUT carries
* minimum gates, light c node
xq_pc       q     c        vddc   vddc sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.12  as=0.12  pd=1.42  ps=1.42
xq_pok      q     not_ok   vddc   vddc sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.12  as=0.12  pd=1.42  ps=1.42
xq_nc       q     c        q_n    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xq_nok      q_n   not_ok   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42

* The hysteresis switch follows q. At a give-back the keeper holds q_b high
* until q has opened that switch, since the pin's step as the kick hold opens
* would otherwise chatter the decision. At a take, the weak PMOS at a low VDDC
* already holds q_b low until q has closed it.
xqb_p       q_b   q        vddc   vddc sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  ad=0.24  as=0.24  pd=2.26  ps=2.26
xqb_n       q_b   q        vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12  as=0.12  pd=1.42  ps=1.42
xqbk_p      q_b   gate_kick vddc  vddc sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.12  as=0.12  pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Hold switch gates
* ------------------------------------------------------------------------------

* Both gates follow q alone, so no settled state turns on both hold switches.
* At a take the VOUT hold opens one stage before the kick hold closes. At a
* give-back the VOUT hold closes first and the two overlap for a few tens of
* ns while the kick side falls, which keeps VDDC off the falling pin.
xgk_p       gate_kick q_b  vddc   vddc sky130_fd_pr__pfet_01v8     w=6    l=0.18 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ 0.3 pF of gate and hold cap
xgk_n       gate_kick q_b  vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xgv_p       gate_vout q    vddc   vddc sky130_fd_pr__pfet_01v8     w=0.84 l=0.18 ad=0.24  as=0.24  pd=2.26  ps=2.26
xgv_n       gate_vout q    vss    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58 $ closes the VOUT hold fast at a give-back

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
