* ==============================================================================
* kazbo_hs_switch.spice     high-side switch and conduction replica
* ==============================================================================
.subckt kazbo_hs_switch lx vout hs_gate x_hs_on vss drain_junction=1

* ------------------------------------------------------------------------------
* Switch, n-well on VOUT
* ------------------------------------------------------------------------------
* The drain is also the emitter of a vertical PNP into the substrate, which
* a deck models beside this cell with drain_junction=0, so that the drawn
* switch still matches this netlist and its junction is not counted twice.
* The kit reads an area or perimeter of 0 as not given and puts back a
* junction larger than the drain's, so the smallest value is 1e-6.
xsw  lx      hs_gate vout vout sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=16 ad={max(1.45*drain_junction,1e-6)} as=1.45 pd={max(10.58*drain_junction,1e-6)} ps=10.58 $ 40 ohm at tt, the detector's signal

* ------------------------------------------------------------------------------
* Replica for the low-side interlock
* ------------------------------------------------------------------------------
* Source on VOUT, so an unpowered VOUT domain reads as high side off.
xrep x_hs_on hs_gate vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ beats the 20 nA line sink by 1000x

.ends kazbo_hs_switch
