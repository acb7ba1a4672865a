KAZBO heavy load: 100 mV TEG, 20 uA load, kick rail removed at 1 us
* ==============================================================================
* heavy.sp                 regulation at heavy load
* ==============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param teg=0.1 iload=20u kick={vdd} kick_off=1u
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
