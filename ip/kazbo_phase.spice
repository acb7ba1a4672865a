* ==============================================================================
* kazbo_phase.spice         high-side set-reset gate and its timing
* ==============================================================================
.subckt kazbo_phase clk x_burst pos lxhi vbn hs_cmd vok vout vss

* ------------------------------------------------------------------------------
* Local PMOS bias
* ------------------------------------------------------------------------------
xbs  vbp  vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 nA
xbd  vbp  vbp  vout vout sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58  $ diode of the 50 nA mirror

* ------------------------------------------------------------------------------
* Burst receiver
* ------------------------------------------------------------------------------
* The line is released by 50 nA only, so it takes up to 300 ns to rise. It
* rises after a rising clock edge and is not read until the falling one.
xpu  x_burst vbp vout vout sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 nA pull-up
xpr1 bur  x_burst vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, slow input edge
xnr1 bur  x_burst vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, slow input edge

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------
xpc  clkb clk  vout vout sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clock inverter, 1 fF-class load on the pin
xnc  clkb clk  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ clock inverter, 1 fF-class load on the pin

* ------------------------------------------------------------------------------
* High-side window: burst, clock low, VOUT awake
* ------------------------------------------------------------------------------
xpw1 cycb bur  vout vout sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND3, nfets 1.5x for the stack
xpw2 cycb clkb vout vout sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND3, nfets 1.5x for the stack
xpw3 cycb vok  vout vout sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND3, nfets 1.5x for the stack
xnw1 cycb bur  nw1  vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ NAND3, nfets 1.5x for the stack
xnw2 nw1  clkb nw2  vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ NAND3, nfets 1.5x for the stack
xnw3 nw2  vok  vss  vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ NAND3, nfets 1.5x for the stack
xpw4 cyc  cycb vout vout sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND3, nfets 1.5x for the stack
xnw4 cyc  cycb vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ NAND3, nfets 1.5x for the stack

* ------------------------------------------------------------------------------
* Armed latch, set by the LX edge, reset outside the window
* ------------------------------------------------------------------------------
xpa1 pa1  cycb vout vout sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NOR latch, minimum
xpa2 arm  armb pa1  vout sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NOR latch, minimum
xna1 arm  cycb vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ NOR latch, minimum
xna2 arm  armb vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ NOR latch, minimum
xpa3 pa3  lxhi vout vout sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NOR latch, minimum
xpa4 armb arm  pa3  vout sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NOR latch, minimum
xna3 armb lxhi vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ NOR latch, minimum
xna4 armb arm  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ NOR latch, minimum

* ------------------------------------------------------------------------------
* Done latch, set by the trip or the backstop, reset after the armed latch
* ------------------------------------------------------------------------------
xpd1 pd1  armb vout vout sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NOR latch, minimum
xpd2 done doneb pd1 vout sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NOR latch, minimum
xnd1 done armb vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ NOR latch, minimum
xnd2 done doneb vss vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ NOR latch, minimum
xpd3 pd3  setd vout vout sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NOR latch, minimum
xpd4 doneb done pd3 vout sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NOR latch, minimum
xnd3 doneb setd vss vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trip path
xnd4 doneb done vss vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ NOR latch, minimum

* ------------------------------------------------------------------------------
* High side on: window, armed, not done
* ------------------------------------------------------------------------------
xph1 hcb  cyc  vout vout sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND3 on the trip path, nfets 1.5x for the stack
xph2 hcb  arm  vout vout sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND3 on the trip path, nfets 1.5x for the stack
xph3 hcb  doneb vout vout sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND3 on the trip path, nfets 1.5x for the stack
xnh1 hcb  doneb nh1 vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ trip path
xnh2 nh1  arm  nh2  vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ NAND3 on the trip path, nfets 1.5x for the stack
xnh3 nh2  cyc  vss  vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ NAND3 on the trip path, nfets 1.5x for the stack
xph4 hs_cmd hcb vout vout sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND3 on the trip path, nfets 1.5x for the stack
xnh4 hs_cmd hcb vss  vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ NAND3 on the trip path, nfets 1.5x for the stack

* ------------------------------------------------------------------------------
* Trip blanking after turn-on
* ------------------------------------------------------------------------------
* The trip is ignored for about 6 ns after the high side is commanded on,
* while the sense switch closes and the detector settles on LX. A detector
* that is slow to see positive current ends the phase early, into the body
* diode, which is safe.
xpb1 b1    hs_cmd vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow stage, 1 ns
xnb1 b1    hs_cmd vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42  $ slow stage, 1 ns
xpb2 pb2   hcb   vout vout sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum logic
xpb5 settle b1    pb2  vout sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum logic
xnb2 settle hcb   vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drops at turn-off at once
xnb5 settle b1    vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ minimum logic
xpb3 b3    settle vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=3   ad=0.12 as=0.12 pd=1.42 ps=1.42  $ slow stage, sets the blanking
xnb3 b3    settle vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=3   ad=0.12 as=0.12 pd=1.42 ps=1.42  $ slow stage, sets the blanking
xpb4 blank b3  vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=3     ad=0.12 as=0.12 pd=1.42 ps=1.42  $ slow stage, sets the blanking
xnb4 blank b3  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=3     ad=0.12 as=0.12 pd=1.42 ps=1.42  $ slow stage, sets the blanking

* ------------------------------------------------------------------------------
* Trip
* ------------------------------------------------------------------------------
xpt1 posb pos  vout vout sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND on the trip path, nfets 1.5x for the stack
xnt1 posb pos  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ NAND on the trip path, nfets 1.5x for the stack
xpt2 tripb blank vout vout sky130_fd_pr__pfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND on the trip path, nfets 1.5x for the stack
xpt3 tripb posb vout vout sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND on the trip path, nfets 1.5x for the stack
xnt2 tripb posb nt2  vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ NAND on the trip path, nfets 1.5x for the stack
xnt3 nt2  blank vss  vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ NAND on the trip path, nfets 1.5x for the stack
xps1 setd tripb vout vout sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NAND on the trip path, nfets 1.5x for the stack
xps2 setd bsok vout vout sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NAND on the trip path, nfets 1.5x for the stack
xns1 setd tripb ns1 vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ NAND on the trip path, nfets 1.5x for the stack
xns2 ns1  bsok vss  vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ NAND on the trip path, nfets 1.5x for the stack

* ------------------------------------------------------------------------------
* Backstop, 100 ns after turn-on
* ------------------------------------------------------------------------------
xpq1 bsn  hs_cmd vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic
xnq1 bsn  hs_cmd nq1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic
xnq2 nq1  vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 400 nA into 50 fF, 100 ns
xcq  bsn  vss  sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                $ 50 fF
xpq2 bsq  bsn  vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, slow input edge
xnq3 bsq  bsn  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, slow input edge
xpq3 bsok bsq  vout vout sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum logic
xnq4 bsok bsq  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ minimum logic

.ends kazbo_phase
