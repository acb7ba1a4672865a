* ==============================================================================
* bench_env.spice           testbench parts with known values
* ==============================================================================
.param teg=0.075 iload=5u kick={vdd}
rteg  teg_emf teg  2.5
cteg  teg     0    47n
lind  teg     lxi  22u
rind  lxi     lx   1.5meg
cout  vout    0    2.2n $ output capacitor
vclk  clk_src 0    pulse(0 1.8 100n 4n 2n 246n 500n)
.ic v(vout)=1.81 v(xdut.vddc)=1.79
