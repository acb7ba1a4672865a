KAZBO recovery: 75 mV TEG, 10 uA load, no kick rail, a load pulse pulls VOUT to 1.1 V
* ==============================================================================
* recover.sp                droop and recovery without a kick rail
* ==============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param teg=0.075 iload=10u kick=0 kick_off=1
.include env.spice
.include start.spice
.include latch_vout.spice

* extra load pulse, released at 5 us
iextra vout 0 pwl(0 0 2u 0 2.1u 250u 4.9u 250u 5u 0)

* The run ends 100 us after the release, the recovery row's bound. This bench
* reads VOUT and VDDC alone, so it takes a 5 ns step limit and trtol 40.
.options trtol=40
.tran 5n 105u
.include record.spice
.end
