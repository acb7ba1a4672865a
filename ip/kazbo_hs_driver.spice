* ==============================================================================
* kazbo_hs_driver.spice     tapered high-side gate driver
* ==============================================================================
.subckt kazbo_hs_driver hs_cmd hs_gate vout vss

xp1  n1      hs_cmd vout vout sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58  ps=3.58  $ 64 ps into 11 fF at tt (sizer)
xn1  n1      hs_cmd vss  vss  sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08  $ half of xp1
xp2  n2      n1     vout vout sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ x4, 69 ps into 44 fF at tt (sizer)
xn2  n2      n1     vss  vss  sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58  $ half of xp2
* Strong pull-up, so the switch turns off soon after the trip. The sizer
* gives 186 ps through the chain at tt, 214 ps at ss_cold and 166 ps at
* ff_hot into 150 fF.
xp3  hs_gate n2     vout vout sky130_fd_pr__pfet_01v8 w=5   l=0.15 m=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ x4, 0.15 pF switch gate
xn3  hs_gate n2     vss  vss  sky130_fd_pr__nfet_01v8 w=5   l=0.15 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ pull-down turns the switch on

.ends kazbo_hs_driver
