KAZBO clock input bench
* ==============================================================================
* clkin.sp                  burst gate timing and VDDC current
* ==============================================================================

.include ../ip/kazbo_clkin.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8
.param vout=1.8

* ------------------------------------------------------------------------------
* Supplies and bias stand-in
* ------------------------------------------------------------------------------

* The bias stand-in and the load inverter have rails of their own, so that
* i(vvddc) is the block's own current.
vvddc     vddc      0 {vdd}
vrail     rail      0 {vdd}
vvout     out       0 {vout}

ibias_n   0 vbn     100n
xbias_n   vbn vbn 0 0       sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_p   vbp vbp rail rail sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias_p   vbp 0     100n

* ------------------------------------------------------------------------------
* Clock, 1 MHz through 1 kohm
* ------------------------------------------------------------------------------

vclock    clock_src 0 pulse(0 1.8 0.5u 5n 5n 495n 1u)
rclock    clock_src clk 1k
cclock    clk       0 10f

* ------------------------------------------------------------------------------
* Line senders and receivers
* ------------------------------------------------------------------------------

* stop for the edges at 3.5, 4.5 and 8.5 us, changing 0.1 us after an edge
vstop     stop_gate 0 pwl(0 1.8 2.6u 1.8 2.602u 0 4.6u 0 4.602u 1.8 7.6u 1.8 7.602u 0 8.6u 0 8.602u 1.8)
xstop     x_stop stop_gate out out sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cstop     x_stop    0 10f

* hs_on for 30 ns after the falling edge at 2 us, and inside the high phase at 10.5 us
vhs       hs_gate   0 pwl(0 1.8 2.005u 1.8 2.007u 0 2.035u 0 2.037u 1.8 10.6u 1.8 10.602u 0 10.7u 0 10.702u 1.8)
xhs       x_hs_on hs_gate out out sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
chs       x_hs_on   0 10f

* x_burst pull-up in the VOUT domain, about 45 nA
rburst    out x_burst 40meg
cburst    x_burst   0 10f

* ------------------------------------------------------------------------------
* Device under test and its load
* ------------------------------------------------------------------------------

xdut      clk x_stop x_hs_on x_burst ls_in vddc vbn vbp 0 kazbo_clkin

* in operation from the start, ready set
.ic v(xdut.ready)={vdd}

* first inverter of the low-side stage, about 20 fF
xload_p   load_out ls_in rail rail sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_n   load_out ls_in 0    0    sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
cload     load_out  0 10f

* ------------------------------------------------------------------------------
* Copies whose bias starts in a low phase and in a high phase
* ------------------------------------------------------------------------------

* The copies' rail ramps from 0 V, as VDDC does at start-up, and each copy
* has its own bias stand-in and its stop and high-side lines released.
vstart    start_rail 0 pwl(0 0 20n {vdd})
istart_n1 0 start_vbn1 pwl(0 0 0.05u 0 0.06u 100n)
xstart_n1 start_vbn1 start_vbn1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_p1 start_vbp1 start_vbp1 start_rail start_rail sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
istart_p1 start_vbp1 0 pwl(0 0 0.05u 0 0.06u 100n)
istart_n2 0 start_vbn2 pwl(0 0 0.60u 0 0.61u 100n)
xstart_n2 start_vbn2 start_vbn2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_p2 start_vbp2 start_vbp2 start_rail start_rail sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
istart_p2 start_vbp2 0 pwl(0 0 0.60u 0 0.61u 100n)

xstart1   clk 0 0 start_burst1 ls_start1 start_rail start_vbn1 start_vbp1 0 kazbo_clkin
xstart2   clk 0 0 start_burst2 ls_start2 start_rail start_vbn2 start_vbp2 0 kazbo_clkin
rstart1   out start_burst1 40meg
rstart2   out start_burst2 40meg
cstart1   ls_start1 0 20f
cstart2   ls_start2 0 20f

.save v(ls_start1) v(ls_start2)
.save v(xdut.go) v(xdut.hs_off)
.save v(vddc) v(clk) v(ls_in) v(x_burst) v(x_stop) v(x_hs_on) i(vvddc)

.control
set num_threads=1
tran 0.2n 12.5u

* ------------------------------------------------------------------------------
* Pattern check
* ------------------------------------------------------------------------------

* expected ls_in and x_burst per clock cycle, rising edges at 0.5 to 11.5 us
let want = vector(12) * 0 + 1
let want[3] = 0
let want[4] = 0
let want[8] = 0

* Bias started at 0.05 us skips the edge at 0.5 us, and bias started at
* 0.6 us skips the edges at 0.5 and 1.5 us.
let want_start1 = vector(12) * 0 + 1
let want_start1[0] = 0
let want_start2 = vector(12) * 0 + 1
let want_start2[0] = 0
let want_start2[1] = 0
let errors = 0
meas tran rail_level find v(vddc) at=0.1u
let half = rail_level / 2
let cycle = 0
while cycle lt 12
  let edge = cycle * 1u + 0.5u
  let early = edge + 50n
  let late = edge + 450n
  meas tran ls_peak max v(ls_in) from=$&early to=$&late
  meas tran burst_level find v(x_burst) at=$&late
  let ls_seen = ls_peak gt half
  let burst_seen = burst_level lt 0.9
  if ls_seen ne want[cycle]
    let errors = errors + 1
    echo "cycle $&cycle ls_in wrong"
  end
  if burst_seen ne want[cycle]
    let errors = errors + 1
    echo "cycle $&cycle x_burst wrong"
  end
  meas tran start1_peak max v(ls_start1) from=$&early to=$&late
  meas tran start2_peak max v(ls_start2) from=$&early to=$&late
  let start1_seen = start1_peak gt half
  let start2_seen = start2_peak gt half
  if start1_seen ne want_start1[cycle]
    let errors = errors + 1
    echo "cycle $&cycle ls_start1 wrong"
  end
  if start2_seen ne want_start2[cycle]
    let errors = errors + 1
    echo "cycle $&cycle ls_start2 wrong"
  end
  let cycle = cycle + 1
end
echo "pattern_errors = $&errors"

* ------------------------------------------------------------------------------
* Delay and current
* ------------------------------------------------------------------------------

meas tran clock_rise when v(clk)=0.9 rise=7
meas tran ls_rise when v(ls_in)=$&half rise=1 from=6.4u
meas tran clock_fall when v(clk)=0.9 fall=7
meas tran ls_fall when v(ls_in)=$&half fall=1 from=6.9u
let rise_ns = (ls_rise - clock_rise) * 1e9
let fall_ns = (ls_fall - clock_fall) * 1e9
echo "ls_rise_delay_ns = $&rise_ns"
echo "ls_fall_delay_ns = $&fall_ns"

* The release at 4.6 us falls in a high phase, so go cannot rise before the
* falling edge at 5 us.
meas tran stop_free when v(xdut.go)=$&half rise=1 from=4.602u
meas tran hs_free when v(xdut.hs_off)=$&half rise=1 from=2.037u
let stop_ns = (stop_free - 4.602u) * 1e9
let hs_ns = (hs_free - 2.037u) * 1e9
echo "stop_release_ns = $&stop_ns"
echo "hs_on_release_ns = $&hs_ns"

meas tran supply avg i(vvddc) from=0.5u to=12.5u
let current_ua = -supply * 1e6
echo "vddc_current_ua = $&current_ua"

if errors gt 0
  quit 1
end
.endc

.end
