* ==============================================================================
* kazbo_rectifier.spice     active rectifier below the hold-off level
* ==============================================================================
.subckt kazbo_rectifier lx vout clk hs_ok vss drain_junction=1

* ------------------------------------------------------------------------------
* Switch, n-well on VOUT
* ------------------------------------------------------------------------------
* The drain is the emitter of a vertical PNP as well, handled as in
* kazbo_hs_switch. Drawn at L = 0.18 because it sits off across the rail in
* regulation.
xsw  lx     gate   vout  vout sky130_fd_pr__pfet_01v8     w=5    l=0.18 m=8 ad={max(1.45*drain_junction,1e-6)} as=1.45 pd={max(10.58*drain_junction,1e-6)} ps=10.58 $ 320 ohm at ss, 0 C and VOUT 1.1 V

* ------------------------------------------------------------------------------
* Window: clock low, held off, phase not done
* ------------------------------------------------------------------------------
xpc  clkb   clk    vout  vout sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnc  clkb   clk    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpo  held   hs_ok  vout  vout sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xno  held   hs_ok  vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xpw1 shut   clkb   vout  vout sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpw2 shut   held   vout  vout sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpw3 shut   doneb  vout  vout sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnw1 shut   clkb   nw1   vss  sky130_fd_pr__nfet_01v8     w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84
xnw2 nw1    held   nw2   vss  sky130_fd_pr__nfet_01v8     w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84
xnw3 nw2    doneb  vss   vss  sky130_fd_pr__nfet_01v8     w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84
xpr  run    shut   vout  vout sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr  run    shut   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Sinks, on inside the window only
* ------------------------------------------------------------------------------
xen  rtop   shut   vout  vout sky130_fd_pr__pfet_01v8     w=1    l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr   rtop   vb     vss        sky130_fd_pr__res_high_po   w=0.35 l=60
xd   vb     vb     vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbo vb     shut   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1  d1     vb     vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2  g      vb     vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Common-gate comparator, LX against VOUT
* ------------------------------------------------------------------------------
* Low-threshold devices keep the sinks in saturation with VOUT at 1.1 V at
* ss and 0 C. The reference has twice the sense width, so the sense side
* balances with LX a few tens of millivolts above VOUT.
xm1  d1     g      lx    vout sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2a g      g      vout  vout sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2b g      g      vout  vout sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgp  g      run    vout  vout sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdp  d1     shut   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Gate drive
* ------------------------------------------------------------------------------
xp1  neg    d1     vout  vout sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1  neg    d1     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xpn1 pn1    shut   vout  vout sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn2 on     neg    pn1   vout sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnn1 on     neg    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnn2 on     shut   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

xpg  gate   on     vout  vout sky130_fd_pr__pfet_01v8     w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xng  gate   on     vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Armed latch, set by the first turn-on, cleared while the clock is high
* ------------------------------------------------------------------------------
xpa1 pa1    clk    vout  vout sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa2 armed  armb   pa1   vout sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna1 armed  clk    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna2 armed  armb   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa3 pa3    on     vout  vout sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa4 armb   armed  pa3   vout sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna3 armb   on     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna4 armb   armed  vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Done latch, set by the turn-off after arming, cleared while the clock is high
* ------------------------------------------------------------------------------
xpd1 pd1    clk    vout  vout sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd2 done   doneb  pd1   vout sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnd1 done   clk    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnd2 done   doneb  vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpe1 pe1    armed  vout  vout sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpe2 pe1    neg    vout  vout sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpe3 doneb  done   pe1   vout sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xne1 doneb  armed  ne1   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xne2 ne1    neg    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xne3 doneb  done   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends kazbo_rectifier
