* ==============================================================================
* kazbo_vok.spice           VOUT power-on detector
* ==============================================================================
.subckt kazbo_vok vout vref vbn vok x_vok vss

* ------------------------------------------------------------------------------
* VOUT power-on detector
* ------------------------------------------------------------------------------
* A pfet from VOUT with its gate on VREF outruns a 20 nA sink once VOUT is
* about a threshold above 0.6 V. A second pfet joins once awake, which gives
* the hysteresis.
xpk  k    vref vout vout sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wakes at 1.38 V, sleeps at 1.30 V at tt
xpkh kh   vref vout vout sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64 as=4.64 pd=32.58 ps=32.58 $ x4, hysteresis
xpks k    vok_b kh  vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic
xnk  k    vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 nA
xpk1 vok_b k   vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, slow input edge
xnk1 vok_b k   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, slow input edge
xpk2 vok  vok_b vout vout sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum logic
xnk2 vok  vok_b vss vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ minimum logic
xpv  x_vok vok_b vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ x_vok sender

.ends kazbo_vok
