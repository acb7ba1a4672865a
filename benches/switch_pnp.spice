* ==============================================================================
* switch_pnp.spice          vertical PNPs at the switch node's PMOS drains
* ==============================================================================
* Every deck that instantiates kazbo_top places this beside it and sets the
* top's drain_junction=0, which takes the drain junctions of the high-side
* switch and the rectifier out. The unit's model has no perimeter term, so
* the drains' 254 um of edge is represented by the units' 41 um.
.subckt kazbo_switch_pnp lx vout vss

* ------------------------------------------------------------------------------
* Emitter on LX, base on the VOUT n-well, collector on the substrate
* ------------------------------------------------------------------------------
xq1 vss vout lx sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 2 x 11.56 um2 for the 16 x 1.45 um2 of drain
xq2 vss vout lx sky130_fd_pr__pnp_05v5_W3p40L3p40 $ separate instances, separate mismatch draws
xq3 vss vout lx sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 11.56 um2 for the rectifier's 8 x 1.45 um2

.ends kazbo_switch_pnp
