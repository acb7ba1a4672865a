KAZBO detector noise: .noise at the trip point, VOUT at 1.8 V
* ==============================================================================
* zcd_noise.sp              detector input-referred noise, an estimate
* ==============================================================================
* ngspice has no periodic noise analysis, so this is the noise of the enabled
* detector held at its trip point, integrated from 1 MHz to 1 GHz. LX is
* driven as a voltage, so the figure is referred to LX - VOUT.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../ip/kazbo_zcd.spice

vout  vout    0 {1.8 + 0}
vlx   lx      0 {1.8 + 0} ac 1
vhsg  hs_gate 0 0
xzcd  lx vout hs_gate pos lxhi 0 kazbo_zcd

.control
set num_threads=1
dc vlx 1.76 1.96 0.0005
meas dc vtrip when v(xzcd.d1)=0.9 rise=1
alter vlx dc = vtrip
noise v(xzcd.d1) vlx dec 20 1meg 1g
setplot noise2
let input_noise_uv = inoise_total * 1e6
print input_noise_uv
.endc
.end
