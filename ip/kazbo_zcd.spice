* ==============================================================================
* kazbo_zcd.spice           zero-current detector, common gate on LX
* ==============================================================================
.subckt kazbo_zcd lx vout hs_gate vbn pos lxhi vss

* ------------------------------------------------------------------------------
* Sense and reference slices
* ------------------------------------------------------------------------------
* Slices are fingers of the high-side switch (w=5, l=0.15) on its gate, so
* they conduct exactly while it does and never join LX to VOUT after
* turn-off. Ten in series on the sense side and one on the reference side
* give a drop difference of 144 switch resistances at the sink current, so
* the trip is a current that does not move with the switch's resistance.
* The count sets how early the trip comes, to cover the detector's own
* delay and the gate's.
xsb0 lx    hs_gate sb1   vout sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/16 of the switch each
xsb1 sb1   hs_gate sb2   vout sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sense slice
xsb2 sb2   hs_gate sb3   vout sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sense slice
xsb3 sb3   hs_gate sb4   vout sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sense slice
xsb4 sb4   hs_gate sb5   vout sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sense slice
xsb5 sb5   hs_gate sb6   vout sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sense slice
xsb6 sb6   hs_gate sb7   vout sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sense slice
xsb7 sb7   hs_gate sb8   vout sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sense slice
xsb8 sb8   hs_gate sb9   vout sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sense slice
xsb9 sb9   hs_gate src   vout sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sense slice
xrb  refs  hs_gate vout  vout sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ reference slice
xsa  src   hgb     vout  vout sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ parks src at VOUT while the switch is off

* ------------------------------------------------------------------------------
* Switch-state inverters
* ------------------------------------------------------------------------------
* The park switch opens before the slices close and closes only after they
* have opened (threshold near 1.2 V). The sinks run only while the switch is
* firmly on (threshold near 0.5 V).
xhp  hgb   hs_gate vout  vout sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ strong, high threshold
xhn  hgb   hs_gate vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42  ps=1.42  $ weak
xlp  en    hs_gate vout  vout sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42  ps=1.42  $ weak, low threshold
xln  en    hs_gate vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ strong

* ------------------------------------------------------------------------------
* Common-gate pair, one n-well on VOUT
* ------------------------------------------------------------------------------
* Equal devices at equal currents, each side as two units for the common
* centroid. While the switch is off the gate is held low, so the pair
* starts each phase conducting hard and settles from below.
xm1a d1    g       src   vout sky130_fd_pr__pfet_01v8 w=10   l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58 $ sense, 10 um2 a side, weak inversion
xm1b d1    g       src   vout sky130_fd_pr__pfet_01v8 w=10   l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58 $ sense unit
xm2a g     g       refs  vout sky130_fd_pr__pfet_01v8 w=10   l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58 $ reference unit
xm2b g     g       refs  vout sky130_fd_pr__pfet_01v8 w=10   l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58 $ reference unit
xgp  g     hs_gate vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ holds g low while the switch is off

* ------------------------------------------------------------------------------
* Sinks
* ------------------------------------------------------------------------------
* 100 units of the bias at the same length, on a filtered copy of the line.
* Switches on both ends leave the sinks' drains where they were between
* phases, so an enable moves vbf by a few mV only.
xrf  vbn   vbf     vss        sky130_fd_pr__res_xhigh_po w=0.35 l=18                                        $ 100 kohm
xcf  vbf   vss     sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                    $ 1.8 pF, 300 ns with xrf
xs1  n1    vbf     s1    vss  sky130_fd_pr__nfet_01v8 w=100  l=1    ad=29   as=29   pd=200.6 ps=200.6 $ sense sink, 9 uA at tt
xs2  n2    vbf     s2    vss  sky130_fd_pr__nfet_01v8 w=100  l=1    ad=29   as=29   pd=200.6 ps=200.6 $ reference sink
xe1  d1    en      n1    vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ enable, small on d1
xe2  g     en      n2    vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ enable, matches xe1
xq1  s1    en      vss   vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ source enable, 2 mV at 9 uA
xq2  s2    en      vss   vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ source enable, matches xq1
xoff d1    en      vout  vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ parks d1 high while disabled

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
