* ==============================================================================
* kazbo_bias.spice          beta-multiplier bias with start-up
* ==============================================================================

.subckt kazbo_bias vddc vbn vbp vss

* ------------------------------------------------------------------------------
* Beta-multiplier core
* ------------------------------------------------------------------------------
* the unit itself
xn1  vbn         vbn         vss         vss         sky130_fd_pr__nfet_01v8     w=1    l=1  ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit, four for the ratio
xn2a mirror      vbn         degenerated vss         sky130_fd_pr__nfet_01v8     w=1    l=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2b mirror      vbn         degenerated vss         sky130_fd_pr__nfet_01v8     w=1    l=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2c mirror      vbn         degenerated vss         sky130_fd_pr__nfet_01v8     w=1    l=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2d mirror      vbn         degenerated vss         sky130_fd_pr__nfet_01v8     w=1    l=1  ad=0.29 as=0.29 pd=2.58 ps=2.58

* 0.7 Mohm, 100 nA in a drain at 1.8 V
xr1  degenerated vss         vss                     sky130_fd_pr__res_xhigh_po  w=0.35 l=95

* low threshold for a 1.0 V rail
xp1  mirror      mirror      vddc        vddc        sky130_fd_pr__pfet_01v8_lvt w=1    l=4  ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2  vbn         mirror      vddc        vddc        sky130_fd_pr__pfet_01v8_lvt w=1    l=4  ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* PMOS line
* ------------------------------------------------------------------------------
* 115 nA, offsets the diode's short drain
xn3  vbp         vbn         vss         vss         sky130_fd_pr__nfet_01v8     w=1.15 l=1  ad=0.33 as=0.33 pd=2.88 ps=2.88

* the unit itself
xp3  vbp         vbp         vddc        vddc        sky130_fd_pr__pfet_01v8     w=1    l=1  ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* The rail couples the kick node up as it rises, and the running core
* discharges it, so nothing flows once started. Below 0 V the discharge
* device conducts in reverse, which clears the node for the next ramp.

* 200 fF, well above the kick gate
xc1  vddc        kick                                sky130_fd_pr__cap_mim_m3_1  w=10   l=10

* minimum, holds the kick low
xn4  kick        vbn         vss         vss         sky130_fd_pr__nfet_01v8     w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42

* long, limits the kick current
xn5  mirror      kick        vss         vss         sky130_fd_pr__nfet_01v8     w=0.42 l=4  ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends kazbo_bias
