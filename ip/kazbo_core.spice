* ==============================================================================
* kazbo_core.spice          detector, set-reset gate and high-side driver
* ==============================================================================
.subckt kazbo_core lx vout clk x_burst vbn hs_gate vok vss

xzcd lx vout hs_gate pos lxhi vss kazbo_zcd
xph  clk x_burst pos lxhi vbn hs_cmd vok vout vss kazbo_phase
xdrv hs_cmd hs_gate vout vss kazbo_hs_driver

.ends kazbo_core
