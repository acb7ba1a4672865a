* ==============================================================================
* record.spice              converter run and waveform file
* ==============================================================================
* Each converter deck gives its own .tran line and includes this file last.
.save v(vout) v(lx) i(lind) v(xdut.hs_gate) v(teg) i(vload) v(xdut.vddc) i(vpin)

* kick pin, the selector's kick hold gate, low while the kick side carries
* the control, and the VOUT domain's power-on output
.save v(vkick) v(xdut.xsel.gate_kick) v(xdut.vok)

* Channel current of the high-side switch, the detector's sense slice and
* the rectifier, positive from LX to VOUT. The slice is device X83 of the
* extracted core, which kazbo.measure checks against the netlist of the run.
.save @m.xdut.xhs.xsw.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.x83.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xrect.xsw.msky130_fd_pr__pfet_01v8[id] v(xdut.xrect.gate)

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
let vkick = v(vkick)
let gkick = v(xdut.xsel.gate_kick)
let vok = v(xdut.vok)
let isw = @m.xdut.xhs.xsw.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.x83.msky130_fd_pr__pfet_01v8[id]
let isw = isw + @m.xdut.xrect.xsw.msky130_fd_pr__pfet_01v8[id]
let rg = v(xdut.xrect.gate)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata wave.txt vout lx il hsg rg vteg iload vddc ipin isw vkick gkick vok
.endc
