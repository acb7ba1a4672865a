KAZBO model parameter: control current from VOUT with switching held off
* ==============================================================================
* control.sp                control current, short idle run
* ==============================================================================
* The idle bench's circuit, started with VDDC and VOUT at the held level.
* Charge is read from integ(), because meas integ misread uneven steps in
* the switch deck, and averages are taken the same way.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../../ip/kazbo_top.spice
.include ../../benches/switch_pnp.spice
.param teg=0.05

* ------------------------------------------------------------------------------
* VOUT held above the regulation threshold
* ------------------------------------------------------------------------------
vhold hold_src 0    {1.85 + 0}
vamp  hold_src vout 0

* ------------------------------------------------------------------------------
* TEG, inductor, clock, reference, kick rail removed
* ------------------------------------------------------------------------------
vteg  teg_emf 0    {teg}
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
.ic v(xdut.vddc)=1.85 v(teg)={teg} v(xdut.vbn)=0.544
* ready delay over, as in operation
.ic v(xdut.xclk.ready)=1.85
.include ../../benches/latch_vout.spice

.control
set num_threads=1
save i(vhold)
* At ff_hot the start still settles in the second period (-1.0 uA read from
* 1.2 to 2.2 us, 4.5 uA after it, commit 56b17d4), so the fourth is read.
tran 2n 4.2u 0 10n
let charge = integ(i(vhold))
meas tran charge_start find charge at=3.2u
meas tran charge_end find charge at=4.2u
let control_ua = -(charge_end - charge_start) / 1u * 1e6
print control_ua
.endc
.end
