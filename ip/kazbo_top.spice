* ==============================================================================
* kazbo_top.spice           KAZBO thermoelectric boost converter
* ==============================================================================
.subckt kazbo_top lx vout vkick vref clk vss drain_junction=1

* ------------------------------------------------------------------------------
* Control rail and bias
* ------------------------------------------------------------------------------
xsel  vkick vout vddc x_vok vbn vbp vss kazbo_selector
xbias vddc vbn vbp vss kazbo_bias

* ------------------------------------------------------------------------------
* Clock, burst gate and low side
* ------------------------------------------------------------------------------
xclk  clk x_stop x_hs_on x_burst ls_in vddc vbn vbp vss kazbo_clkin
xls   lx ls_in vddc vss kazbo_ls_stage

* ------------------------------------------------------------------------------
* VOUT domain
* ------------------------------------------------------------------------------
xhs   lx vout hs_gate x_hs_on vss kazbo_hs_switch drain_junction={drain_junction}
xcore lx vout clk x_burst vbn hs_gate hs_ok vss kazbo_core
xvok  vout vref vbn vok x_vok vss kazbo_vok
xreg  vout vref vbn vok clk x_stop hs_ok vss kazbo_regcmp
xrect lx vout clk hs_ok vss kazbo_rectifier drain_junction={drain_junction}

* ------------------------------------------------------------------------------
* Estimated wire loads, dropped once drawn
* ------------------------------------------------------------------------------
cw1   lx      vss 0.2p
cw2   x_burst vss 10f
cw3   x_hs_on vss 10f
cw4   x_stop  vss 10f
cw5   x_vok   vss 10f
cw6   ls_in   vss 10f
cw7   vbn     vss 50f

.ends kazbo_top
