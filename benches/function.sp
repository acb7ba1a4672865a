KAZBO function: 75 mV TEG, 10 uA load, kick rail at the corner's rail
* ==============================================================================
* function.sp              whole converter in regulation
* ==============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param teg=0.075 iload=10u kick={vdd} kick_off=1
.include env.spice
.include start.spice
.include latch_vout.spice

.control
set num_threads=1
tran 1n 35u
let vout = v(vout)
let lx = v(lx)
let il = i(lind)
let hsg = v(xdut.hs_gate)
let vteg = v(teg)
let iload = i(vload)
let vddc = v(xdut.vddc)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata wave.txt vout lx il hsg vteg iload vddc
.endc
.end
