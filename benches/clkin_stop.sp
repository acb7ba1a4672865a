KAZBO clock input: stop line released and asserted across the clock period
* ==============================================================================
* clkin_stop.sp             runt low-side phases and the low side's delay
* ==============================================================================
.include ../ip/kazbo_clkin.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8

* ------------------------------------------------------------------------------
* Supplies and bias stand-in
* ------------------------------------------------------------------------------

* VDDC is VOUT in regulation, so the rail stays at 1.8 V at every corner.
vvddc     vddc      0 {1.8 + 0}
vrail     rail      0 {1.8 + 0}
vvout     out       0 {1.8 + 0}

ibias_n   0 vbn     100n
xbias_n   vbn vbn 0 0       sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_p   vbp vbp rail rail sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias_p   vbp 0     100n

* ------------------------------------------------------------------------------
* Clock, 1 MHz through 1 kohm
* ------------------------------------------------------------------------------

vclock    clock_src 0 pulse(0 1.8 0.5u 2n 2n 498n 1u)
rclock    clock_src clk 1k
cclock    clk       0 10f

* ------------------------------------------------------------------------------
* Shared quiet lines
* ------------------------------------------------------------------------------

vquiet    quiet_gate 0 {1.8 + 0}
xquiet    x_hs_quiet quiet_gate out out sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
chs       x_hs_quiet 0 10f
* stop line of the high-side copy, held released by its sink
cfree     x_stop_free 0 10f

* x_burst pull-up in the VOUT domain, about 45 nA
rburst    out x_burst 40meg
cburst    x_burst   0 10f

* ------------------------------------------------------------------------------
* Stop line released and asserted at 16 points of the period
* ------------------------------------------------------------------------------

* The sender is the regulation comparator's, w=1 l=0.5 from VOUT. Each line
* carries the 10 fF of the wire and the block's own 20 nA sink, so it falls
* over several hundred ns and crosses the receiver's threshold anywhere in
* the period. Releases are 62.5 ns apart, and each line is asserted again
* 1.8 us after its release.
vstop0    stop_gate0   0 pwl(0 0 0.2000u 0 0.2020u 1.8 2.0000u 1.8 2.0020u 0)
vstop1    stop_gate1   0 pwl(0 0 0.2625u 0 0.2645u 1.8 2.0625u 1.8 2.0645u 0)
vstop2    stop_gate2   0 pwl(0 0 0.3250u 0 0.3270u 1.8 2.1250u 1.8 2.1270u 0)
vstop3    stop_gate3   0 pwl(0 0 0.3875u 0 0.3895u 1.8 2.1875u 1.8 2.1895u 0)
vstop4    stop_gate4   0 pwl(0 0 0.4500u 0 0.4520u 1.8 2.2500u 1.8 2.2520u 0)
vstop5    stop_gate5   0 pwl(0 0 0.5125u 0 0.5145u 1.8 2.3125u 1.8 2.3145u 0)
vstop6    stop_gate6   0 pwl(0 0 0.5750u 0 0.5770u 1.8 2.3750u 1.8 2.3770u 0)
vstop7    stop_gate7   0 pwl(0 0 0.6375u 0 0.6395u 1.8 2.4375u 1.8 2.4395u 0)
vstop8    stop_gate8   0 pwl(0 0 0.7000u 0 0.7020u 1.8 2.5000u 1.8 2.5020u 0)
vstop9    stop_gate9   0 pwl(0 0 0.7625u 0 0.7645u 1.8 2.5625u 1.8 2.5645u 0)
vstop10   stop_gate10  0 pwl(0 0 0.8250u 0 0.8270u 1.8 2.6250u 1.8 2.6270u 0)
vstop11   stop_gate11  0 pwl(0 0 0.8875u 0 0.8895u 1.8 2.6875u 1.8 2.6895u 0)
vstop12   stop_gate12  0 pwl(0 0 0.9500u 0 0.9520u 1.8 2.7500u 1.8 2.7520u 0)
vstop13   stop_gate13  0 pwl(0 0 1.0125u 0 1.0145u 1.8 2.8125u 1.8 2.8145u 0)
vstop14   stop_gate14  0 pwl(0 0 1.0750u 0 1.0770u 1.8 2.8750u 1.8 2.8770u 0)
vstop15   stop_gate15  0 pwl(0 0 1.1375u 0 1.1395u 1.8 2.9375u 1.8 2.9395u 0)
xstop0    x_stop0      stop_gate0   out out sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstop1    x_stop1      stop_gate1   out out sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstop2    x_stop2      stop_gate2   out out sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstop3    x_stop3      stop_gate3   out out sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstop4    x_stop4      stop_gate4   out out sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstop5    x_stop5      stop_gate5   out out sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstop6    x_stop6      stop_gate6   out out sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstop7    x_stop7      stop_gate7   out out sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstop8    x_stop8      stop_gate8   out out sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstop9    x_stop9      stop_gate9   out out sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstop10   x_stop10     stop_gate10  out out sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstop11   x_stop11     stop_gate11  out out sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstop12   x_stop12     stop_gate12  out out sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstop13   x_stop13     stop_gate13  out out sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstop14   x_stop14     stop_gate14  out out sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstop15   x_stop15     stop_gate15  out out sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cstop0    x_stop0      0 10f
cstop1    x_stop1      0 10f
cstop2    x_stop2      0 10f
cstop3    x_stop3      0 10f
cstop4    x_stop4      0 10f
cstop5    x_stop5      0 10f
cstop6    x_stop6      0 10f
cstop7    x_stop7      0 10f
cstop8    x_stop8      0 10f
cstop9    x_stop9      0 10f
cstop10   x_stop10     0 10f
cstop11   x_stop11     0 10f
cstop12   x_stop12     0 10f
cstop13   x_stop13     0 10f
cstop14   x_stop14     0 10f
cstop15   x_stop15     0 10f

xdut0     clk x_stop0      x_hs_quiet x_burst ls0   vddc vbn vbp 0 kazbo_clkin
xdut1     clk x_stop1      x_hs_quiet x_burst ls1   vddc vbn vbp 0 kazbo_clkin
xdut2     clk x_stop2      x_hs_quiet x_burst ls2   vddc vbn vbp 0 kazbo_clkin
xdut3     clk x_stop3      x_hs_quiet x_burst ls3   vddc vbn vbp 0 kazbo_clkin
xdut4     clk x_stop4      x_hs_quiet x_burst ls4   vddc vbn vbp 0 kazbo_clkin
xdut5     clk x_stop5      x_hs_quiet x_burst ls5   vddc vbn vbp 0 kazbo_clkin
xdut6     clk x_stop6      x_hs_quiet x_burst ls6   vddc vbn vbp 0 kazbo_clkin
xdut7     clk x_stop7      x_hs_quiet x_burst ls7   vddc vbn vbp 0 kazbo_clkin
xdut8     clk x_stop8      x_hs_quiet x_burst ls8   vddc vbn vbp 0 kazbo_clkin
xdut9     clk x_stop9      x_hs_quiet x_burst ls9   vddc vbn vbp 0 kazbo_clkin
xdut10    clk x_stop10     x_hs_quiet x_burst ls10  vddc vbn vbp 0 kazbo_clkin
xdut11    clk x_stop11     x_hs_quiet x_burst ls11  vddc vbn vbp 0 kazbo_clkin
xdut12    clk x_stop12     x_hs_quiet x_burst ls12  vddc vbn vbp 0 kazbo_clkin
xdut13    clk x_stop13     x_hs_quiet x_burst ls13  vddc vbn vbp 0 kazbo_clkin
xdut14    clk x_stop14     x_hs_quiet x_burst ls14  vddc vbn vbp 0 kazbo_clkin
xdut15    clk x_stop15     x_hs_quiet x_burst ls15  vddc vbn vbp 0 kazbo_clkin

* ------------------------------------------------------------------------------
* High-side line held past a rising edge
* ------------------------------------------------------------------------------

* released 50 ns after the edge at 1.5 us and 300 ns after the edge at 2.5 us
vhs16    hs_gate16    0 pwl(0 1.8 1.0300u 1.8 1.0320u 0 1.5500u 0 1.5520u 1.8 2.0300u 1.8 2.0320u 0 2.8000u 0 2.8020u 1.8)
xhs16    x_hs_on16    hs_gate16    out out sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
chs16    x_hs_on16    0 10f

xdut16    clk x_stop_free x_hs_on16    x_burst ls16  vddc vbn vbp 0 kazbo_clkin

* ------------------------------------------------------------------------------
* Every copy in operation from the start, ready set
* ------------------------------------------------------------------------------

.ic v(xdut0.ready)=1.8 v(xdut1.ready)=1.8 v(xdut2.ready)=1.8 v(xdut3.ready)=1.8 v(xdut4.ready)=1.8 v(xdut5.ready)=1.8
.ic v(xdut6.ready)=1.8 v(xdut7.ready)=1.8 v(xdut8.ready)=1.8 v(xdut9.ready)=1.8 v(xdut10.ready)=1.8 v(xdut11.ready)=1.8
.ic v(xdut12.ready)=1.8 v(xdut13.ready)=1.8 v(xdut14.ready)=1.8 v(xdut15.ready)=1.8 v(xdut16.ready)=1.8

* ------------------------------------------------------------------------------
* Low-side stage stand-in
* ------------------------------------------------------------------------------

* the first inverter of the low-side stage, about 20 fF
cls0      ls0       0 20f
cls1      ls1       0 20f
cls2      ls2       0 20f
cls3      ls3       0 20f
cls4      ls4       0 20f
cls5      ls5       0 20f
cls6      ls6       0 20f
cls7      ls7       0 20f
cls8      ls8       0 20f
cls9      ls9       0 20f
cls10     ls10      0 20f
cls11     ls11      0 20f
cls12     ls12      0 20f
cls13     ls13      0 20f
cls14     ls14      0 20f
cls15     ls15      0 20f
cls16     ls16      0 20f

.save v(clk) v(ls0) v(ls1) v(ls2) v(ls3) v(ls4) v(ls5) v(ls6) v(ls7) v(ls8) v(ls9) v(ls10) v(ls11) v(ls12) v(ls13) v(ls14) v(ls15) v(ls16)

.control
set num_threads=1

* The step is the converter benches' 1 ns, at which the heavy bench showed
* the runt low-side phase of Design review, R30.
tran 1n 4.01u

* ------------------------------------------------------------------------------
* Phases of every copy, rising edges at 0.5 to 3.5 us
* ------------------------------------------------------------------------------

* A high phase is counted as a runt when ls_in rises in it but is low at some
* point from 5 ns after the rising edge to 10 ns before the falling edge, and
* a low phase when ls_in rises in it at all.
let half = 0.9
let runts = 0
let phases = 0
let delay_max = 0
let copies = 17
let copy = 0
while copy lt copies
  let cycle = 0
  while cycle lt 4
    let edge = cycle * 1u + 0.5u
    let count = cycle + 1
    meas tran clock_rise when v(clk)=0.9 rise=$&count
    meas tran clock_fall when v(clk)=0.9 fall=$&count
    let early = clock_rise + 5n
    let late = clock_fall - 10n
    meas tran ls_top max v(ls$&copy) from=$&early to=$&clock_fall
    meas tran ls_bottom min v(ls$&copy) from=$&early to=$&late
    if ls_top gt half
      if ls_bottom lt half
        let runts = runts + 1
        echo "copy $&copy cycle $&cycle runt in the high phase"
      else
        let phases = phases + 1
        meas tran ls_rise when v(ls$&copy)=0.9 rise=1 from=$&edge
        let delay = ls_rise - clock_rise
        if delay gt delay_max
          let delay_max = delay
        end
      end
    end
    if cycle lt 3
      let quiet = clock_fall + 5n
      let next = edge + 1u
      meas tran ls_low_top max v(ls$&copy) from=$&quiet to=$&next
      if ls_low_top gt half
        let runts = runts + 1
        echo "copy $&copy cycle $&cycle pulse in the low phase"
      end
    end
    let cycle = cycle + 1
  end
  let copy = copy + 1
end

let delay_ns = delay_max * 1e9
echo "low_side_phases = $&phases"
echo "runt_pulses = $&runts"
echo "ls_delay_ns = $&delay_ns"
.endc

.end
