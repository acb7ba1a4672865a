KAZBO light load on the extracted core: 50 mV TEG, 1 uA load, no kick rail
* ==============================================================================
* light_core.sp            regulation at light load, extracted core
* ==============================================================================
* The same bench as light.sp with another start state. The extracted core
* is flat and names its inner nets xzcd_vbf, xph_arm and so on. signoff
* renames such probes for a cell that the deck instantiates itself, but here
* kazbo_core sits inside kazbo_top, so the names are written out.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param teg=0.05 iload=1u kick=0 kick_off=1
.include env.spice
.include start_core.spice
.include forced_kick.spice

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
