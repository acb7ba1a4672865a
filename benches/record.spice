* ==============================================================================
* record.spice              converter run and waveform file
* ==============================================================================
* Each converter deck gives its own .tran line and includes this file last.
.save v(vout) v(lx) i(lind) v(xdut.hs_gate) v(teg) i(vload) v(xdut.vddc) i(vpin)

.control
set num_threads=1
run
let vout = v(vout)
let lx = v(lx)
let il = i(lind)
let hsg = v(xdut.hs_gate)
let vteg = v(teg)
let iload = i(vload)
let vddc = v(xdut.vddc)
let ipin = i(vpin)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata wave.txt vout lx il hsg vteg iload vddc ipin
.endc
