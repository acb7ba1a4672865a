* ==============================================================================
* top_loads.spice           top level with wire loads on LX
* ==============================================================================
.subckt top lx vout clk gnd
xa   lx vout gnd block
cw1  lx      gnd 0.15p
cw2  vout    gnd 1p
cw3  gnd     lx  50f
cw4  lx      vout 30f
.ends top
