KAZBO TEG interruption: 75 mV TEG pauses with the kick rail present
* ==============================================================================
* interrupt.sp              recovery after VOUT collapses with a kick rail
* ==============================================================================
* The TEG stops at 5 us and a 100 uA load pulls VOUT down to about 0.8 V in
* 10 us, in place of the 250 us that 4 uA would take. At 16 us the TEG returns
* with a 10 uA load and the converter must restart from the kick rail.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param teg=0.075 iload=10u kick={vdd} kick_off=1
.include env.spice
.param teg_off=5u teg_on=16u
.include start.spice
.include latch_vout.spice

iextra vout 0 pwl(0 0 5u 0 5.1u 90u 15u 90u 15.1u 0)

* VDDC runs from the kick rail from the hand-back until VOUT passes the
* power-on level near 90 us, and its minimum at ss_cold was the same over
* 10 to 60 us as over the 110 us run (commit df2c665), so the run ends at
* 40 us. This bench reads VOUT and VDDC alone, so it takes a 5 ns step limit
* and trtol 40.
.options trtol=40
.tran 5n 40u
.include record.spice
.end
