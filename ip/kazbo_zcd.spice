* ==============================================================================
* kazbo_zcd.spice           zero-current detector, common gate on LX
* ==============================================================================
.subckt kazbo_zcd lx vout hs_gate pos lxhi vss

* ------------------------------------------------------------------------------
* Sense and reference slices
* ------------------------------------------------------------------------------
* Each slice is one finger of the high-side switch on its gate, so it
* conducts exactly while the switch does and never joins LX to VOUT after
* turn-off. One slice on each side carries the same sink current, so their
* drops cancel.
xsb0 lx    hs_gate src   vout sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sense slice, 640 ohm
xrb  refs  hs_gate vout  vout sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ reference slice
xsa  src   hgb     vout  vout sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ parks src at VOUT while the switch is off

* ------------------------------------------------------------------------------
* Park switch control
* ------------------------------------------------------------------------------
* High threshold: the park switch opens before the slices close and closes
* only after they have opened.
xhp  hgb   hs_gate vout  vout sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ strong, threshold near 1.2 V
xhn  hgb   hs_gate vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42  ps=1.42  $ weak

* ------------------------------------------------------------------------------
* Common-gate pair, one n-well on VOUT
* ------------------------------------------------------------------------------
* Two sense units against four reference units, with the reference sink at
* 4/5 of the sense sink. The sense side runs at 2.5 times the density, so
* it balances with its source above the reference's by a trip of about
* 1.3 mA through the switch, early by the detector's and the gate's delay. The offset is a
* density ratio of equal units in weak inversion, so it does not follow the
* sink current. While the switch is off the gate is held low, so the pair
* starts each phase conducting hard and settles from below.
xm1a d1    g       src   vout sky130_fd_pr__pfet_01v8 w=10   l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58 $ sense unit, two fingers of 5 um, gm/ID 11.7 at tt
xm1b d1    g       src   vout sky130_fd_pr__pfet_01v8 w=10   l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58 $ sense unit
xm2a g     g       refs  vout sky130_fd_pr__pfet_01v8 w=10   l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58 $ reference unit, gm/ID 14.1 at tt
xm2b g     g       refs  vout sky130_fd_pr__pfet_01v8 w=10   l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58 $ reference unit
xm2c g     g       refs  vout sky130_fd_pr__pfet_01v8 w=10   l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58 $ reference unit
xm2d g     g       refs  vout sky130_fd_pr__pfet_01v8 w=10   l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58 $ reference unit
xgp  g     hs_gate vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ holds g low while the switch is off

* ------------------------------------------------------------------------------
* Sinks
* ------------------------------------------------------------------------------
* A resistor from VOUT sets the sink current only while the switch is on,
* so the detector draws nothing between phases and needs no bias line. The
* current sets the detector's speed, not its trip. The resistor is
* res_high_po, whose model is linear. The xhigh_po model's resistance turns
* negative above about 210 V across it, and the heavy bench at ss and 70 C
* started there once, with rt at -257 V.
xen  rt    hs_gate vout  vout sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ opens with the slices
xrfa rt    rm      vss        sky130_fd_pr__res_high_po  w=0.35 l=65                                         $ half of 130 kohm, 7.6 uA at tt
xrfb rm    vb      vss        sky130_fd_pr__res_high_po  w=0.35 l=65                                         $ second half, folded beside the first
xd   vb    vb      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58  $ reference diode
xvbo vb    hs_gate vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ clears vb at turn-off
xs1  d1    vb      vss   vss  sky130_fd_pr__nfet_01v8 w=5    l=0.5  ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sense sink, 2.5 diodes, 29 uA at tt
xs2  g     vb      vss   vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58  $ reference sink, 4/5 of xs1
xoff d1    hgb     vout  vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ parks d1 high while the switch is off

* ------------------------------------------------------------------------------
* Gain stages
* ------------------------------------------------------------------------------
xp1  o1    d1      vout  vout sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ skewed high, shorter swing on d1
xn1  o1    d1      vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ weak
xp2  pos   o1      vout  vout sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ drives the trip gate
xn2  pos   o1      vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ half of xp2

* ------------------------------------------------------------------------------
* Arming on the LX edge
* ------------------------------------------------------------------------------
xpa  a1    lx      vout  vout sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ equal pair, threshold near 0.8 V on the LX edge
xna  a1    lx      vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ equal pair with xpa
xpb  lxhi  a1      vout  vout sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ drives the armed latch
xnb  lxhi  a1      vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ half of xpb

.ends kazbo_zcd
