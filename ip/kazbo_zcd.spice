* ==============================================================================
* kazbo_zcd.spice           zero-current detector, common gate on LX
* ==============================================================================
.subckt kazbo_zcd lx vout en sense vbn pos lxhi vss

* ------------------------------------------------------------------------------
* Sense source: VOUT until the high side conducts, then LX
* ------------------------------------------------------------------------------
* The sense device never sees the LX edge, only VOUT + I * R once the high
* side is on, so its gate is barely kicked. While open, the LX switch has its
* gate on the higher of LX and VOUT, because LX overshoots VOUT by a body
* diode before the high side takes over and sits at 0 V while the low side is
* on.
xsa  src   sense vout vout sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9   as=2.9   pd=20.58  ps=20.58  $ outruns the LX switch's leak after turn-off
xsb  src   swg   lx   vout sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9   as=2.9   pd=20.58  ps=20.58  $ 6 mV at 21 uA at tt, part of the offset
xsx1 swg   vout  lx   vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42   ps=1.42  $ minimum, gate charge only
xsx2 swg   lx    vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42   ps=1.42  $ minimum, gate charge only
xsbn swg   sense vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58   ps=4.58   $ overrides the pair once LX is near VOUT

* ------------------------------------------------------------------------------
* Common-gate pair, one n-well on VOUT
* ------------------------------------------------------------------------------
* The reference side is a stack at 1/100 of the sense side's W/L, so it runs
* always at about 170 nA near the sense side's current density. The density ratio
* and the sense switch set the trip at LX - VOUT of about 25 mV, early by the
* detector, gate and driver delay.
xm1  d1    gate  src  vout sky130_fd_pr__pfet_01v8 w=40   l=1    ad=11.6  as=11.6  pd=80.6   ps=80.6   $ 40 um2, 3 sigma offset 4 mV
xm2a gate  gate  r1   vout sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58   $ stack of ten, 40 um2
xm2b r1    gate  r2   vout sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58  $ stack member
xm2c r2    gate  r3   vout sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58  $ stack member
xm2d r3    gate  r4   vout sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58  $ stack member
xm2e r4    gate  r5   vout sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58  $ stack member
xm2f r5    gate  r6   vout sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58  $ stack member
xm2g r6    gate  r7   vout sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58  $ stack member
xm2h r7    gate  r8   vout sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58  $ stack member
xm2i r8    gate  r9   vout sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58  $ stack member
xm2j r9    gate  vout vout sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58  $ stack member
xcg  gate  vout sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                 $ 1.8 pF, holds the gate to VOUT

* ------------------------------------------------------------------------------
* Sinks
* ------------------------------------------------------------------------------
* The sense sink's gate is filtered from the shared bias line, so its
* switching does not kick the line.
xrf  vbn   vbf   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=18                                          $ 100 kohm
xcf  vbf   vss   sky130_fd_pr__cap_mim_m3_1 w=39 l=39                                                 $ 3 pF, 300 ns
xen1 d1    en    s1   vss  sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58  ps=16.58  $ switch in series with the sink
xs1  s1    vbf   vss  vss  sky130_fd_pr__nfet_01v8 w=80   l=0.15 ad=23.2  as=23.2  pd=160.6  ps=160.6  $ 21 uA while enabled at tt, short for little Miller charge
xs2  gate  vbn   vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 170 nA at tt, always
* Disabled, the sense drain is parked at VOUT so the sense device, whose
* source stays on VOUT, carries no current.
xoff d1    en    vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42   ps=1.42  $ minimum, parks d1

* ------------------------------------------------------------------------------
* Inverter gain stage
* ------------------------------------------------------------------------------
xp1  o1    d1    vout vout sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58  $ small load on d1
xn1  o1    d1    vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15  as=0.15  pd=1.58   ps=1.58  $ half of xp1, threshold near mid-rail
xp2  pos   o1    vout vout sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58   ps=4.58  $ drives the phase logic
xn2  pos   o1    vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58  $ half of xp2

* ------------------------------------------------------------------------------
* Arming on the LX edge
* ------------------------------------------------------------------------------
xpa  a1    lx    vout vout sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58  $ equal pair, threshold near 0.8 V on the LX edge
xna  a1    lx    vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58  $ equal pair with xpa
xpb  lxhi  a1    vout vout sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58   ps=4.58  $ drives the armed latch
xnb  lxhi  a1    vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58  $ half of xpb

.ends kazbo_zcd
