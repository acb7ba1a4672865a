* ==============================================================================
* kazbo_zcd.spice           zero-current detector, common gate on LX
* ==============================================================================
.subckt kazbo_zcd lx vout en hs_gate vbn pos lxhi vss

* ------------------------------------------------------------------------------
* Sense switch and park switch
* ------------------------------------------------------------------------------
* The sense switch is a 1/80 slice of the high-side switch on the same gate,
* so it conducts exactly while the switch does and never forms a path from
* LX to VOUT after turn-off. Its drop at the sink current is the offset, a
* trip current that tracks the switch's resistance.
xsb  src   hs_gate lx   vout sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ 1/80 of the switch, 3.2 kohm
xsa  src   hgb   vout vout sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ parks src at VOUT while the switch is off
* High threshold: the park switch opens before the sense switch closes and
* closes only after it has opened.
xhp  hgb   hs_gate vout vout sky130_fd_pr__pfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ strong, threshold near 1.2 V
xhn  hgb   hs_gate vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42  ps=1.42  $ weak

* ------------------------------------------------------------------------------
* Common-gate pair, one n-well on VOUT
* ------------------------------------------------------------------------------
* Equal devices at equal currents, each side as two units for the common
* centroid.
xm1a d1    g     src  vout sky130_fd_pr__pfet_01v8 w=10   l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58 $ sense, 10 um2 a side, weak inversion
xm1b d1    g     src  vout sky130_fd_pr__pfet_01v8 w=10   l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58 $ sense unit
xm2a g     g     vout vout sky130_fd_pr__pfet_01v8 w=10   l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58 $ reference unit
xm2b g     g     vout vout sky130_fd_pr__pfet_01v8 w=10   l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58 $ reference unit

* ------------------------------------------------------------------------------
* Sinks
* ------------------------------------------------------------------------------
* 100 units of the bias at the same length, on a filtered copy of the line
* so the enable edges do not kick it. The sinks' drains swing by about
* 0.8 V at each enable, which the reservoir capacitor holds to a few mV.
xrf  vbn   vbf   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=18                                          $ 100 kohm
xcf  vbf   vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                $ 1.8 pF, holds vbf against the enable kick
xs1  n1    vbf   vss  vss  sky130_fd_pr__nfet_01v8 w=100  l=1    ad=29   as=29   pd=200.6 ps=200.6 $ sense sink, 9 uA at tt
xs2  n2    vbf   vss  vss  sky130_fd_pr__nfet_01v8 w=100  l=1    ad=29   as=29   pd=200.6 ps=200.6 $ reference sink
xe1  d1    en    n1   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ enable, small on d1
xe2  g     en    n2   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ enable, matches xe1
xoff d1    en    vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ parks d1 high while disabled

* ------------------------------------------------------------------------------
* Gain stages
* ------------------------------------------------------------------------------
xp1  o1    d1    vout vout sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ skewed high, short swing on d1
xn1  o1    d1    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ weak
xp2  pos   o1    vout vout sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ drives the trip gate
xn2  pos   o1    vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ half of xp2

* ------------------------------------------------------------------------------
* Arming on the LX edge
* ------------------------------------------------------------------------------
xpa  a1    lx    vout vout sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ equal pair, threshold near 0.8 V on the LX edge
xna  a1    lx    vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ equal pair with xpa
xpb  lxhi  a1    vout vout sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ drives the armed latch
xnb  lxhi  a1    vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ half of xpb

.ends kazbo_zcd
