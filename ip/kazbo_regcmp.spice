* ==============================================================================
* kazbo_regcmp.spice        regulation comparator with hysteresis
* ==============================================================================

.subckt kazbo_regcmp vout vref vbn vok clk x_stop hs_ok vss

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
* 2.5 Mohm each, tap at one third of VOUT, wide for 0.3 % matching
xr1  vout         upper_middle vss                       sky130_fd_pr__res_xhigh_po  w=0.69 l=791
xr2a upper_middle floor_tap    vss                       sky130_fd_pr__res_xhigh_po  w=0.69 l=729
xr2b floor_tap    tap          vss                       sky130_fd_pr__res_xhigh_po  w=0.69 l=62
xr3  tap          vss          vss                       sky130_fd_pr__res_xhigh_po  w=0.69 l=791

* speed-up, in the divider's ratio with the tap's capacitance
xc2  vout         upper_middle                           sky130_fd_pr__cap_mim_m3_1  w=6    l=6

* ------------------------------------------------------------------------------
* Tail bias
* ------------------------------------------------------------------------------
* one vbn unit, 100 nA
xn1  tail_gate    vbn          vss          vss          sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror diode
xp1  tail_gate    tail_gate    vout         vout         sky130_fd_pr__pfet_01v8     w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, 8 units
xp2a tail         tail_gate    vout         vout         sky130_fd_pr__pfet_01v8     w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2b tail         tail_gate    vout         vout         sky130_fd_pr__pfet_01v8     w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2c tail         tail_gate    vout         vout         sky130_fd_pr__pfet_01v8     w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2d tail         tail_gate    vout         vout         sky130_fd_pr__pfet_01v8     w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2e tail         tail_gate    vout         vout         sky130_fd_pr__pfet_01v8     w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2f tail         tail_gate    vout         vout         sky130_fd_pr__pfet_01v8     w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2g tail         tail_gate    vout         vout         sky130_fd_pr__pfet_01v8     w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2h tail         tail_gate    vout         vout         sky130_fd_pr__pfet_01v8     w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Input pair and cross-coupled loads
* ------------------------------------------------------------------------------
* The cross-coupled devices are weaker than the diodes, so the loads add gain
* but never latch, and the first stage stays fast enough. The hysteresis comes
* from a small hold current that a stop decision draws from the left node.

* 50 um2 each for matching, weak inversion
xp3  left         tap          tail         vout         sky130_fd_pr__pfet_01v8     w=20   l=2.5   ad=5.8 as=5.8 pd=40.58 ps=40.58
xp4  right        vref         tail         vout         sky130_fd_pr__pfet_01v8     w=20   l=2.5   ad=5.8 as=5.8 pd=40.58 ps=40.58

* long for matching, low swing
xn2  left         left         vss          vss          sky130_fd_pr__nfet_01v8     w=0.42 l=3     ad=0.122 as=0.122 pd=1.42 ps=1.42
xn3  right        right        vss          vss          sky130_fd_pr__nfet_01v8     w=0.42 l=3     ad=0.122 as=0.122 pd=1.42 ps=1.42

* 0.6 of the diodes, gain without latching
xn4  left         right        vss          vss          sky130_fd_pr__nfet_01v8     w=0.42 l=5     ad=0.122 as=0.122 pd=1.42 ps=1.42
xn5  right        left         vss          vss          sky130_fd_pr__nfet_01v8     w=0.42 l=5     ad=0.122 as=0.122 pd=1.42 ps=1.42

* hold switch
xn11 left         stop         hold         vss          sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold current
xn12 hold         vbn          hold_stack   vss          sky130_fd_pr__nfet_01v8     w=1    l=8     ad=0.29 as=0.29 pd=2.58 ps=2.58
xn13 hold_stack   vbn          vss          vss          sky130_fd_pr__nfet_01v8     w=1    l=8     ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* second-stage pair, 300 nA tail
xn6  mirror       left         sense_tail         vss          sky130_fd_pr__nfet_01v8     w=0.6  l=0.6   ad=0.174 as=0.174 pd=1.78 ps=1.78

xn7  below        right        sense_tail         vss          sky130_fd_pr__nfet_01v8     w=0.6  l=0.6   ad=0.174 as=0.174 pd=1.78 ps=1.78

* three units
xn14 sense_tail   vbn          vss          vss          sky130_fd_pr__nfet_01v8     w=3    l=1     ad=0.87 as=0.87 pd=6.58 ps=6.58

* mirror load
xp5  mirror       mirror       vout         vout         sky130_fd_pr__pfet_01v8     w=0.6  l=1     ad=0.174 as=0.174 pd=1.78 ps=1.78
xp6  below        mirror       vout         vout         sky130_fd_pr__pfet_01v8     w=0.6  l=1     ad=0.174 as=0.174 pd=1.78 ps=1.78

* ------------------------------------------------------------------------------
* Stop logic and sender
* ------------------------------------------------------------------------------
* short, trip near mid-rail
xp7  stop         below        vout         vout         sky130_fd_pr__pfet_01v8     w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58

* minimum inverter
xn8  stop         below        vss          vss          sky130_fd_pr__nfet_01v8     w=0.42 l=0.5   ad=0.122 as=0.122 pd=1.42 ps=1.42

* minimum nand
xp8  send_bar     stop         vout         vout         sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xp9  send_bar     vok          vout         vout         sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xn9  send_bar     stop         series       vss          sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xn10 series       vok          vss          vss          sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42

* beats the 20 nA sink at once
xp10 x_stop       send_bar     vout         vout         sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* High-side hold-off below the overload level
* ------------------------------------------------------------------------------
* Below about 1.65 V the detector, gate and driver grow too slow for the
* detector's offset, and the high side would turn off after the current has
* reversed. The high side is held off there, and kazbo_rectifier ends each
* phase. The tap 62 um above the regulation tap gives 1.67 V rising.

* one tail unit, 100 nA
xf1  floor_tail   tail_gate    vout         vout         sky130_fd_pr__pfet_01v8     w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58

* small gates, little load on the divider
xf2  floor_left   floor_tap    floor_tail   vout         sky130_fd_pr__pfet_01v8     w=4    l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58
xf3  floor_right  vref         floor_tail   vout         sky130_fd_pr__pfet_01v8     w=4    l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror load, output on the right
xf4  floor_left   floor_left   vss          vss          sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
xf5  floor_right  floor_left   vss          vss          sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58

* hysteresis, a few nA from the diode side while VOUT is above
xf6  floor_left   above        floor_hold   vss          sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xf7  floor_hold   vbn          floor_stack  vss          sky130_fd_pr__nfet_01v8     w=0.42 l=8    ad=0.12 as=0.12 pd=1.42 ps=1.42
xf8  floor_stack  vbn          vss          vss          sky130_fd_pr__nfet_01v8     w=0.42 l=8    ad=0.12 as=0.12 pd=1.42 ps=1.42

* long, slow input edge
xf9  above_b      floor_right  vout         vout         sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
xf10 above_b      floor_right  vss          vss          sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42

* minimum inverter
xf11 above        above_b      vout         vout         sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf12 above        above_b      vss          vss          sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* minimum nand, with vok
xf13 allow_b      above        vout         vout         sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf14 allow_b      vok          vout         vout         sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf15 allow_b      above        allow_series vss          sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf16 allow_series vok          vss          vss          sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* minimum inverter
xf17 allow        allow_b      vout         vout         sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf18 allow        allow_b      vss          vss          sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Hold-off latch, written while the clock is high
* ------------------------------------------------------------------------------
* The phase window opens as the clock falls, so a release that came during a
* high-side phase would open it mid-phase. The latch passes the decision
* only while the clock is high, when no high-side phase runs. The clock is
* at 1.8 V levels and drives NMOS gates only.

* Write stacks, 10x the keepers. The clock's device sits at the latch node,
* because with the decision's device there a change while the clock is low
* shares the node's charge with the stack and glitches hs_ok.
xl1  shut         clk          shut_series  vss          sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xl2  shut_series  allow        vss          vss          sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xl3  open         clk          open_series  vss          sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xl4  open_series  allow_b      vss          vss          sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* weak keepers
xl5  open         shut         vout         vout         sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xl6  open         shut         vss          vss          sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xl7  shut         open         vout         vout         sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xl8  shut         open         vss          vss          sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42

* Shut while vok is low, whatever the clock. VOUT rising from 0 then starts
* the latch shut, and the high side waits for a write above the level.
xl9  shut         vok          vout         vout         sky130_fd_pr__pfet_01v8     w=2    l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5x the keeper xl8

* output to the phase window
xl10 hs_ok        shut         vout         vout         sky130_fd_pr__pfet_01v8     w=1    l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl11 hs_ok        shut         vss          vss          sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends kazbo_regcmp
