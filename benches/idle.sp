KAZBO idle: VOUT held at 1.85 V, no kick rail, clock running
* ==============================================================================
* idle.sp                   control current with switching held off
* ==============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param teg=0.05
.include ../ip/kazbo_top.spice
.include ../ip/kazbo_core.spice
.include ../ip/kazbo_bias.spice
.include ../ip/kazbo_selector.spice
.include ../ip/kazbo_clkin.spice
.include ../ip/kazbo_ls_stage.spice
.include ../ip/kazbo_hs_switch.spice
.include ../ip/kazbo_hs_driver.spice
.include ../ip/kazbo_zcd.spice
.include ../ip/kazbo_phase.spice
.include ../ip/kazbo_regcmp.spice
.include ../ip/kazbo_rectifier.spice
.include switch_pnp.spice

* ------------------------------------------------------------------------------
* VOUT held above the regulation threshold
* ------------------------------------------------------------------------------
vhold hold_src 0    {1.85 + 0}
vamp  hold_src vout 0

* ------------------------------------------------------------------------------
* TEG, inductor, clock, reference, kick rail removed
* ------------------------------------------------------------------------------
vteg  teg_emf 0    0.05
rteg  teg_emf teg  2
cteg  teg     0    100n
lind  teg     lxi  10u
rind  lxi     lx   3.14
vclk  clk_src 0    pulse(0 1.8 250n 2n 2n 498n 1u)
rclk  clk_src clk  1k
vref  ref_src 0    0.6
rref  ref_src vref 10k
vkick kick_src 0   0
rkick kick_src vkick 10k

xdut  lx vout vkick vref clk 0 kazbo_top drain_junction=0
xpnp  lx vout 0 kazbo_switch_pnp
.include start.spice
.include latch_vout.spice

.control
set num_threads=1
save i(vhold)
tran 2n 12u
let ivout = -i(vhold)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata wave.txt ivout
.endc
.end
