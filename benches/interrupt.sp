KAZBO TEG interruption: 75 mV TEG pauses with the kick rail present
* ==============================================================================
* interrupt.sp              recovery after VOUT collapses with a kick rail
* ==============================================================================
* The TEG stops at 5 us and a 100 uA load pulls VOUT down to about 0.8 V in
* 10 us, in place of the 250 us that 4 uA would take. At 16 us the TEG
* returns with a 1 uA load, and the converter must restart from the kick
* rail and climb until the control is back on VOUT, past the kick rail or
* the hand-over level.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param teg=0.075 iload=1u kick={vdd} kick_off=1
.include env.spice
.param teg_off=5u teg_on=16u
.include start.spice
.include latch_vout.spice

iextra vout 0 pwl(0 9u 5u 9u 5.1u 99u 15u 99u 15.1u 9u 16u 9u 16.1u 0)

* The control was back on VOUT by 34 us at ss_cold and 43.5 us at tt, so
* the run ends at 52 us. This bench reads VOUT and VDDC alone, so it takes a
* 5 ns step limit and trtol 40.
.options trtol=40
.tran 5n 52u
.include record.spice
.end
