KAZBO light load: 50 mV TEG, 1 uA load, no kick rail
* ==============================================================================
* light.sp                 regulation at light load
* ==============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param teg=0.05 iload=1u kick=0 kick_off=1
.include env.spice
.include start.spice
.include forced_kick.spice
.include forced_on.spice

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
