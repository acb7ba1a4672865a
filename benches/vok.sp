KAZBO VOUT power-on detector: rising and falling levels
* ==============================================================================
* vok.sp                    VOUT power-on detector levels
* ==============================================================================
.include ../ip/kazbo_vok.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8

* ------------------------------------------------------------------------------
* VOUT ramp at 20 mV/us, reference and bias stand-in
* ------------------------------------------------------------------------------
vvout     vout 0 pwl(0 1.1 20u 1.5 40u 1.1)
vref      vref 0 0.6
ibias_n   0 vbn 100n
xbias_n   vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* x_vok line with the selector's 30 nA sink
xdut      vout vref vbn vok x_vok 0 kazbo_vok
iline     x_vok 0 30n

.control
set num_threads=1
tran 10n 40u
meas tran rise_at when v(vok)=0.7 rise=1
meas tran fall_at when v(vok)=0.7 fall=1
meas tran vok_rise_v find v(vout) at=rise_at
meas tran vok_fall_v find v(vout) at=fall_at
echo "vok_rise_v = $&vok_rise_v"
echo "vok_fall_v = $&vok_fall_v"
.endc

.end
