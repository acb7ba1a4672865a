KAZBO overload: 50 mV TEG, 20 uA down to 1.1 V, then 1 uA, no kick rail
* ==============================================================================
* overload.sp              overload to the floor and recovery
* ==============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param teg=0.05 iload=1u kick=0 kick_off=1
.include env.spice
.include start.spice
.include latch_vout.spice

* ------------------------------------------------------------------------------
* Overload, released once VOUT falls to 1.1 V
* ------------------------------------------------------------------------------
* The switch opens below 1.1 V and would close again only above 2.5 V, so the
* extra 19 uA stay off for the rest of the run.
vheld held_src 0        1
sheld held_src held     vout 0 release on
rheld held     0        1meg
gover load     0        held 0 19u
.model release sw vt=1.8 vh=0.7 ron=1 roff=1e12

.tran 1n 250u
.save v(held)
.include record.spice

* ------------------------------------------------------------------------------
* Recovery from the release to 1.74 V
* ------------------------------------------------------------------------------
.control
meas tran released when v(held)=0.5 fall=1
meas tran recovered when v(vout)=1.74 rise=1 td=$&released
let recovery_us = (recovered - released) * 1e6
print recovery_us
.endc
.end
