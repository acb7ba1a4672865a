* kazbo_core, extracted by Magic, another drawing
.subckt kazbo_core lx vout clk x_burst vbn hs_gate vok vss
X0 xph_tripb xph_blank vout vout sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X83 lx xph_clkb vout vout sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X9 xzcd_src hs_gate lx vout sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
.ends
