* ==============================================================================
* kazbo_clkin.spice         clock buffer, burst gate and low-side command
* ==============================================================================

.subckt kazbo_clkin clk x_stop x_hs_on x_burst ls_in vddc vbn vbp vss

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------

* The clock's high level can sit 0.15 V below VDDC, so the pull-up is stacked
* to keep its leakage during the high phase small.
xclock_b_p1 clock_b_s clk   vddc   vddc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xclock_b_p2 clock_b clk     clock_b_s vddc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xclock_b_n  clock_b clk     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclock_p    clock   clock_b vddc   vddc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xclock_n    clock   clock_b vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* x_stop receiver
* ------------------------------------------------------------------------------

* 20 nA line sink. With the pull-up, the receiver draws 40 nA while stop is
* asserted and the clock is low, inside the 50 nA that a receiver may draw.
xstop_sink  x_stop  vbn     vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
* small gate, light line
xstop_input stop_b  x_stop  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* The pull-up and the keeper conduct only while the clock is low, so that a
* release cannot complete while the clock is high. At the converter benches'
* 1 ns step, the snap that ends a slow crossing moves several nodes within one
* step, and in the heavy bench at ss_cold (seed 11) such a step flipped the
* closed master beside it. A line that crosses during the high phase now snaps after the
* falling edge, 0.5 us before the rising edge that takes it.
xstop_gate  stop_up clock   vddc   vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 20 nA pull-up
xstop_pull  stop_b  vbp     stop_up vddc sky130_fd_pr__pfet_01v8 w=1    l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
* off device, leaks stop_b up while the bias is off
xstop_keep  stop_b  vddc    stop_up vddc sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* snaps stop_b high once stop starts to fall, which ends the slow crossing
xstop_snap  stop_b  stop    vddc   vddc sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
xstop_p     stop    stop_b  vddc   vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstop_n     stop    stop_b  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* x_hs_on receiver
* ------------------------------------------------------------------------------

* The line and hs_b settle well within the 0.45 us between a high-side
* phase and the next rising edge. With a 100 nA sink and a 20 nA pull-up they
* took up to 0.4 us more at ff_hot, and a late low side cut the peak to a
* quarter. The 400 nA sink and the 100 nA pull-up conduct only while the line
* is high, so they draw no static current.
xhs_sink    x_hs_on vbn     vss    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
* small gate, light line
xhs_input   hs_b    x_hs_on vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* As for stop, hs_b rises only while the clock is low, so a line that is
* still high at the rising edge skips the cycle instead of starting a late
* low side. hs_off can still fall at any time, which ends the low side.
xhs_gate    hs_up   clock   vddc   vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 100 nA pull-up, which conducts only while the line is high
xhs_pull    hs_b    vbp     hs_up  vddc sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
* off device, leaks hs_b up while the bias is off
xhs_keep    hs_b    vddc    hs_up  vddc sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* snaps hs_b high once hs_on starts to fall
xhs_snap    hs_b    hs_on   vddc   vddc sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
xhs_on_p    hs_on   hs_b    vddc   vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhs_on_n    hs_on   hs_b    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhs_off_p   hs_off  hs_on   vddc   vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhs_off_n   hs_off  hs_on   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Ready delay
* ------------------------------------------------------------------------------

* The first low-side phase after the bias starts comes at the second rising
* edge, 1 to 2 us later, so that VDDC has settled on its ramp before the
* first gate charge. Three latches, open while the clock is low, high and
* low, carry awake to waiting, and idle clears all three at once. Waiting
* falls only just after a falling edge, so go never moves near a rising edge.
* Every PMOS here sits off across the rail in one of its states, so each is
* drawn at L = 0.18.

* bias sense, high while the bias is off
xidle_sink  idle    vbn     vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
* off device, holds idle up while the bias is off
xidle_keep  idle    vddc    vddc   vddc sky130_fd_pr__pfet_01v8 w=1    l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Lifts idle to about 0.9 of the rail during a VDDC ramp, which starts every
* node low. The sink takes it below half the rail about 0.3 us after the
* bias starts.
xidle_lift  idle    vddc    sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xawake_p    awake   idle    vddc   vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xawake_n    awake   idle    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* first latch, open while the clock is low
xarm_in_n   awake   clock_b arm_in vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xarm_in_p   awake   clock   arm_in vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xarm_b_p1   arm_b   arm_in  vddc   vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xarm_b_p2   arm_b   awake   vddc   vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xarm_b_n1   arm_b   arm_in  arm_s  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xarm_b_n2   arm_s   awake   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xarm_p      arm     arm_b   vddc   vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xarm_n      arm     arm_b   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xarm_fb_n   arm     clock   arm_in vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xarm_fb_p   arm     clock_b arm_in vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Second latch, open while the clock is high. With the bias on and the clock
* low, both of its states are operating points, so a bench that starts in
* operation sets ready by .ic.
xready_in_n arm_b   clock   ready_in vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xready_in_p arm_b   clock_b ready_in vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xready_p    ready   ready_in vddc   vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xready_n    ready   ready_in vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xready_b_p1 ready_b ready   vddc   vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xready_b_p2 ready_b awake   vddc   vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xready_b_n1 ready_b ready   ready_s vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xready_b_n2 ready_s awake   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xready_fb_n ready_b clock_b ready_in vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xready_fb_p ready_b clock   ready_in vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42

* third latch, open while the clock is low
xrun_in_n   ready   clock_b run_in vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrun_in_p   ready   clock   run_in vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwait_p1    waiting run_in  vddc   vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwait_p2    waiting awake   vddc   vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwait_n1    waiting run_in  wait_s vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwait_n2    wait_s  awake   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrun_p      run     waiting vddc   vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrun_n      run     waiting vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrun_fb_n   run     clock   run_in vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrun_fb_p   run     clock_b run_in vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42

* go, stop released and ready
xgo_p1      go_s    stop    vddc   vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgo_p2      go      waiting go_s   vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgo_n1      go      stop    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgo_n2      go      waiting vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Burst flip-flop, positive edge
* ------------------------------------------------------------------------------

* master, open while the clock is low
xm_in_n     go      clock_b master_in  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_in_p     go      clock   master_in  vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_out_p    master_out master_in vddc  vddc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_out_n    master_out master_in vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_hold_p   master  master_out vddc    vddc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_hold_n   master  master_out vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_fb_n     master  clock   master_in  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_fb_p     master  clock_b master_in  vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* slave, open while the clock is high
xs_in_n     master_out clock  slave_in vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs_in_p     master_out clock_b slave_in vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs_out_p    burst   slave_in vddc   vddc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs_out_n    burst   slave_in vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs_hold_p   slave   burst   vddc   vddc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs_hold_n   slave   burst   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs_fb_n     slave   clock_b slave_in vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs_fb_p     slave   clock   slave_in vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Low-side command
* ------------------------------------------------------------------------------

* The gate takes the master's held copy of burst, which is already valid when
* the clock rises, so ls_in has no clock-to-output glitch at that edge.
* Neither master nor hs_off can rise while the clock is high, so ls_in rises
* only at the rising edge and ends at the falling edge, or earlier at hs_off's
* fall if the high side conducts, which the phase logic allows only while the
* clock is low. Every low-side phase thus lasts the whole high phase, and a
* phase too short for the detector's 6 ns blanking never reaches the core.
xls_b_p1    ls_b    clock   vddc   vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xls_b_p2    ls_b    master  vddc   vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xls_b_p3    ls_b    hs_off  vddc   vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xls_b_n1    ls_b    clock   ls_n1  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xls_b_n2    ls_n1   master  ls_n2  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xls_b_n3    ls_n2   hs_off  vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* drives about 20 fF
xls_p       ls_in   ls_b    vddc   vddc sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xls_n       ls_in   ls_b    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* x_burst sender
* ------------------------------------------------------------------------------

xburst_send x_burst burst   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends kazbo_clkin
