* ==============================================================================
* kazbo_hs_switch.spice     high-side switch and conduction replica
* ==============================================================================
.subckt kazbo_hs_switch lx vout hs_gate x_hs_on vss

* ------------------------------------------------------------------------------
* Switch, n-well on VOUT
* ------------------------------------------------------------------------------
xsw  lx      hs_gate vout vout sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 40 ohm at tt, the detector's signal

* ------------------------------------------------------------------------------
* Replica for the low-side interlock
* ------------------------------------------------------------------------------
* Source on VOUT, so an unpowered VOUT domain reads as high side off.
xrep x_hs_on hs_gate vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ beats the 20 nA line sink by 1000x

.ends kazbo_hs_switch
