KAZBO sustain: 35 mV TEG, no load, no kick rail
* ==============================================================================
* sustain.sp               self-sustaining at 35 mV
* ==============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param teg=0.035 iload=0 kick=0 kick_off=1
.include env.spice
.include start.spice
.include latch_vout.spice

* A 2 ns step and a looser truncation tolerance halve the run time or better.
* This bench reads VOUT alone, whose minimum moved by under 1 mV (README,
* section 8). The light and heavy benches keep the defaults, which their turn-
* off shares need.
.options trtol=14
.tran 2n 14u
.include record.spice
.end
