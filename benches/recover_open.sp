KAZBO recovery, kick pin open: 75 mV TEG, 10 uA load, a load pulse pulls VOUT to 1.1 V
* ==============================================================================
* recover_open.sp           droop and recovery with the kick pin open
* ==============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param teg=0.075 iload=10u kick=0 kick_off=1
.include env.spice
.include start.spice
.include latch_vout.spice

* open pin, 2 pF precharged to VDDC
* The source returns the kick rail's 10 kohm current, which leaves the pin open.
bopen  vkick kick_src i = v(kick_src, vkick) / 10k
cpin   vkick 0 2p
.ic v(vkick)=1.79

* The pulse starts at 25 us, with the pin still near 1.79 V, and is released
* at 28 us. The comparison may hand the control to the charged pin once and
* must give it back as the control's load drains it.
iextra vout 0 pwl(0 0 25u 0 25.1u 250u 27.9u 250u 28u 0)

* The run ends 100 us after the release, as in the recovery bench.
.options trtol=40
.tran 5n 128u
.include record.spice
.end
