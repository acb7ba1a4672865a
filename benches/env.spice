* ==============================================================================
* env.spice                 converter testbench parts around kazbo_top
* ==============================================================================
* Parameters set by each bench: teg (V), iload (A), kick (kick rail, V),
* kick_off (time the kick rail is removed, s). A bench that interrupts the
* TEG sets teg_off and teg_on after this file.
.param teg_off=1 teg_on=2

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
.include ../ip/kazbo_vok.spice
.include ../ip/kazbo_regcmp.spice
.include ../ip/kazbo_rectifier.spice
.include switch_pnp.spice

* LX rings near 70 MHz after every turn-off. Gear damps the integration
* error of that ring, where the trapezoidal rule gave false turn-off shares.
.options method=gear

* ------------------------------------------------------------------------------
* TEG, 2 ohm with 100 nF at its terminals
* ------------------------------------------------------------------------------
vteg  teg_emf 0    pwl(0 {teg} {teg_off} {teg} {teg_off + 0.1u} 0 {teg_on} 0 {teg_on + 0.1u} {teg})
rteg  teg_emf teg  2
cteg  teg     0    100n

* ------------------------------------------------------------------------------
* Inductor, 10 uH with Q of 20 at 1 MHz
* ------------------------------------------------------------------------------
lind  teg     lxi  10u
rind  lxi     lx   3.14

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
cout  vout    0    1n
vload vout    load 0
iload load    0    {iload}

* ------------------------------------------------------------------------------
* Clock, reference and kick rail through their source resistances
* ------------------------------------------------------------------------------
vclk  clk_src 0    pulse(0 1.8 250n 2n 2n 498n 1u)
rclk  clk_src clk  1k
vref  ref_src 0    0.6
rref  ref_src vref 10k
vkick kick_src 0   pwl(0 {kick} {kick_off} {kick} {kick_off + 1u} 0)
rkick kick_src vkick 10k

* ------------------------------------------------------------------------------
* Converter, its VOUT pin current through vpin (positive out of the IP)
* ------------------------------------------------------------------------------
xdut  lx vout_pin vkick vref clk 0 kazbo_top drain_junction=0
xpnp  lx vout_pin 0 kazbo_switch_pnp
vpin  vout_pin vout 0
