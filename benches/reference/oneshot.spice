* ==============================================================================
* oneshot.spice             open-loop high-side one-shot, reference only
* ==============================================================================
.subckt ref_oneshot start hs_cmd vout vss

* ------------------------------------------------------------------------------
* Timing node
* ------------------------------------------------------------------------------
* The sink's gate is on VOUT and the capacitor is an nfet gate, so the delay
* follows the transistor corner and temperature alone, as an uncompensated
* one-shot does.
*
* The width of xcap sets the delay. At tt it holds the high-side gate on for
* 16.0 ns, the time from the gate's turn-on to the inductor current's zero at
* 75 mV. That target is the mean over the seven phases from 3 to 14 us (15.96
* to 16.07 ns) of the function bench at tt on the extracted core, commit
* 2248947, run by `signoff sim signoff/kazbo.toml function --corner tt
* --samples 0` and read by `python3 -m kazbo.measure oneshot wave.txt --from
* 3e-6`. Turn-on and turn-off are taken where the gate crosses VOUT - 0.5 V.
xpre timing start vout vout sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ twice the switch, quick recharge
xrun timing start sink vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ far below the sink's resistance
xsnk sink   vout  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.12 as=0.12 pd=1.42  ps=1.42  $ long, sets the discharge current
xcap vss    timing vss vss  sky130_fd_pr__nfet_01v8 w=5.57 l=5    ad=1.62 as=1.62 pd=11.72 ps=11.72 $ tuned at tt, see above

* ------------------------------------------------------------------------------
* Threshold
* ------------------------------------------------------------------------------
xpt1 t1     timing vout vout sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ minimum logic
xnt1 t1     timing vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58  $ minimum logic
xpt2 live   t1     vout vout sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ minimum logic
xnt2 live   t1     vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58  $ minimum logic

* ------------------------------------------------------------------------------
* Command while started and still live
* ------------------------------------------------------------------------------
xpg1 cmdb   start  vout vout sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ NAND, nfets 2x for the stack
xpg2 cmdb   live   vout vout sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ NAND, nfets 2x for the stack
xng1 cmdb   start  ng1  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ NAND, nfets 2x for the stack
xng2 ng1    live   vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ NAND, nfets 2x for the stack
xpo  hs_cmd cmdb   vout vout sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ as the set-reset gate's output
xno  hs_cmd cmdb   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58  $ as the set-reset gate's output

.ends ref_oneshot
