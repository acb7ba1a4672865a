KAZBO model parameter: control current from VOUT with switching held off
* ==============================================================================
* control.sp                control current, short idle run
* ==============================================================================
* The idle bench's circuit, started with VDDC and VOUT at the held level, so
* the first clock period holds no charging current and the second one can be
* read.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../../ip/kazbo_top.spice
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

xdut  lx vout vkick vref clk 0 kazbo_top
.ic v(xdut.vddc)=1.85 v(teg)={teg} v(xdut.vbn)=0.544
.include ../../benches/latch_vout.spice

.control
set num_threads=1
save i(vhold)
tran 5n 3.2u
meas tran held avg i(vhold) from=1.2u to=2.2u
meas tran later avg i(vhold) from=2.2u to=3.2u
let later_ua = -later * 1e6
print later_ua
let control_ua = -held * 1e6
print control_ua
.endc
.end
