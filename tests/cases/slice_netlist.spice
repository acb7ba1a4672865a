* kazbo_core, extracted by Magic
.subckt kazbo_core lx vout clk x_burst vbn hs_gate vok vss
X0 xph_tripb xph_blank vout vout sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X83 xzcd_src hs_gate lx vout sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X18 xph_clkb clk vout vout sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
.ends
.subckt kazbo_hs_switch lx vout hs_gate x_hs_on vss
X8 lx hs_gate vout vout sky130_fd_pr__pfet_01v8 w=5 l=0.15
.ends kazbo_hs_switch
