* ==============================================================================
* kazbo_ls_stage.spice      low-side switch with tapered driver
* ==============================================================================
.subckt kazbo_ls_stage lx ls_in vddc vss

* ------------------------------------------------------------------------------
* Tapered driver, ratio about 4
* ------------------------------------------------------------------------------
xp1  n1   ls_in vddc vddc sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58        $ 20 fF input load
xn1  n1   ls_in vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ half of xp1, equal edges
xp2  n2   n1    vddc vddc sky130_fd_pr__pfet_01v8     w=5    l=0.25 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ x5; long, off all idle
xn2  n2   n1    vss  vss  sky130_fd_pr__nfet_01v8     w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ half of xp2
xp3  n3   n2    vddc vddc sky130_fd_pr__pfet_01v8     w=5    l=0.15 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ x5
xn3  n3   n2    vss  vss  sky130_fd_pr__nfet_01v8     w=5    l=0.15 m=5  ad=1.45 as=1.45 pd=10.58 ps=10.58  $ half of xp3
xp4  gate n3    vddc vddc sky130_fd_pr__pfet_01v8     w=5    l=0.25 m=40 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ x4, 1.3 pF switch gate; long, off all idle
xn4  gate n3    vss  vss  sky130_fd_pr__nfet_01v8     w=5    l=0.15 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fast turn-off ahead of the high side

* ------------------------------------------------------------------------------
* Switch
* ------------------------------------------------------------------------------
xsw  lx   gate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.15 m=120 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.2 ohm at 1.8 V, 2.9 ohm at 1.0 V

.ends kazbo_ls_stage
