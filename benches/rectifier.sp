KAZBO rectifier: turn-off share below the hold-off level
* ==============================================================================
* rectifier.sp              rectifier turn-off over VOUT and input
* ==============================================================================
* One phase of the converter's power stage with the high side held off, at a
* fixed VOUT. The low side is driven as in the converter and the inductor
* charges from the TEG for the clock's high phase. The share is read where
* the rectifier's channel current falls below 2 % of the peak for good, as
* kazbo.measure reads it in the converter.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../ip/kazbo_rectifier.spice
.include ../ip/kazbo_ls_stage.spice
.include ../ip/kazbo_hs_switch.spice
.include switch_pnp.spice

.options method=gear

* ------------------------------------------------------------------------------
* Source, inductor and supplies
* ------------------------------------------------------------------------------
vteg  teg     0    0.075
lind  teg     lxi  10u
rind  lxi     lx   3.14
vout  vout_s  0    1.1
vpin  vout    vout_s 0
vddc  vddc    0    {1.8 + 0}
vclk  clk_src 0    pulse(0 1.8 0 2n 2n 498n 1u)
rclk  clk_src clk  1k
vls   ls_src  0    pulse(0 1.8 3n 1n 1n 498n 1u)
rls   ls_src  ls_in 1k
vok   hs_ok   0    0

* ------------------------------------------------------------------------------
* Power stage
* ------------------------------------------------------------------------------
xls   lx ls_in vddc 0 kazbo_ls_stage
xhs   lx vout vout hs_on 0 kazbo_hs_switch drain_junction=0
chs   hs_on 0 10f
xrect lx vout clk hs_ok 0 kazbo_rectifier drain_junction=0
xpnp  lx vout 0 kazbo_switch_pnp
cw1   lx 0 0.2p

.save v(lx) i(lind) @m.xrect.xsw.msky130_fd_pr__pfet_01v8[id] @m.xhs.xsw.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1
foreach teg 0.05 0.075 0.1
  alter vteg dc=$teg
  foreach vo 1.1 1.3 1.5 1.646
    alter vout dc=$vo
    tran 20p 0.58u 0.45u
    let ich = @m.xrect.xsw.msky130_fd_pr__pfet_01v8[id] + @m.xhs.xsw.msky130_fd_pr__pfet_01v8[id]
    meas tran ipeak max i(lind) from=0.49u to=0.52u
    let band = abs(ich) - 0.02 * ipeak
    meas tran cut when band=0 fall=last
    meas tran icut find i(lind) at=cut
    meas tran lxpeak max v(lx) from=0.49u to=0.58u
    let off_pct = 100 * icut / ipeak
    let lx_max_v = lxpeak
    echo teg $teg vout $vo
    print off_pct lx_max_v
  end
end
.endc
.end
