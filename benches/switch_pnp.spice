* ==============================================================================
* switch_pnp.spice          vertical PNP at the high-side switch's drain
* ==============================================================================
* Every deck that instantiates kazbo_top places this beside it and sets the
* top's drain_junction=0, which takes the switch's own drain junction out.
* The unit's model has no perimeter term, so the drain's 169 um of edge is
* represented by the units' 27 um.
.subckt kazbo_switch_pnp lx vout vss

* ------------------------------------------------------------------------------
* Emitter on LX, base on the VOUT n-well, collector on the substrate
* ------------------------------------------------------------------------------
xq1 vss vout lx sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 2 x 11.56 um2 for the 16 x 1.45 um2 of drain
xq2 vss vout lx sky130_fd_pr__pnp_05v5_W3p40L3p40 $ separate instances, separate mismatch draws

.ends kazbo_switch_pnp
