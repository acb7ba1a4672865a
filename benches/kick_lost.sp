KAZBO kick rail lost mid-droop: 75 mV TEG, 10 uA load, 1.8 V kick rail removed while VOUT climbs
* ==============================================================================
* kick_lost.sp              kick rail removed below the hand-over level
* ==============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param teg=0.075 iload=10u kick={1.8 + 0} kick_off=20u
.include env.spice
.include start.spice
.include latch_vout.spice

* A 100 uA pulse pulls VOUT to about 1.13 V, below the hand-over level at
* every corner (1.17 V at ff_hot), and the control moves to the kick rail.
* The rail is 1.8 V at every corner, so that it stands above the drooped VOUT
* even at ss_cold. It ramps to 0 V from 20 us. Below the hold-off level the
* rectifier lets the converter carry about 31 uA at 75 mV, so an 18 uA tail
* of the pulse holds VOUT near 1.2 V, under the hand-over level, until the
* rail goes. The run ends once VOUT has passed the hand-over level, which is
* highest at ss_cold (1.47 V).
iextra vout 0 pwl(0 0 5u 0 5.1u 100u 13u 100u 13.1u 18u 20u 18u 20.1u 0)

.options trtol=40
.tran 5n 72u
.include record.spice
.end
