KAZBO open kick pin, early droop: 75 mV TEG, 10 uA load, pin charged to 1.79 V
* ==============================================================================
* kick_open_early.sp        droop while an open kick pin holds its charge
* ==============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param teg=0.075 iload=10u kick=0 kick_off=1
.include env.spice
.include start.spice
.include latch_vout.spice

* open pin, 2 pF charged to VDDC when its rail went at 0 us
* The source returns the kick rail's 10 kohm current, which leaves the pin open.
bopen  vkick kick_src i = v(kick_src, vkick) / 10k
cpin   vkick 0 2p
.ic v(vkick)=1.79

* The pulse ends near 1.14 V, below the hand-over level at every corner,
* while the pin still holds most of its charge.
iextra vout 0 pwl(0 0 2u 0 2.1u 250u 4.6u 250u 4.7u 0)

.options trtol=40
.tran 5n 45u
.include record.spice
.end
