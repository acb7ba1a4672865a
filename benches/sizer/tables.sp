KAZBO sizer tables: gm/ID sweeps and inverter delays at one corner
* ==============================================================================
* tables.sp                 gm/ID and delay tables for the sizer
* ==============================================================================
* corner.spice is written beside this deck for each run and holds the kit's
* .lib line and the temperature.
.include corner.spice

* ------------------------------------------------------------------------------
* gm/ID devices, 5 um fingers at VDS = 0.9 V
* ------------------------------------------------------------------------------
* The pfets sit upside down from ground (gate at -VGS, drain at -0.9 V) so one
* sweep serves both types.
vgs        g          0          0
vds        d          0          0.9
egp        gp         0          g          0          -1
vdp        dp         0          -0.9

xn015      d    g    0    0    sky130_fd_pr__nfet_01v8     w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn050      d    g    0    0    sky130_fd_pr__nfet_01v8     w=5 l=0.5  ad=1.45 as=1.45 pd=10.58 ps=10.58
xn100      d    g    0    0    sky130_fd_pr__nfet_01v8     w=5 l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xn200      d    g    0    0    sky130_fd_pr__nfet_01v8     w=5 l=2    ad=1.45 as=1.45 pd=10.58 ps=10.58
xn400      d    g    0    0    sky130_fd_pr__nfet_01v8     w=5 l=4    ad=1.45 as=1.45 pd=10.58 ps=10.58

* The kit's DRC rule poly.1b puts the shortest lvt gate at 0.35 um
xl035      d    g    0    0    sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xl050      d    g    0    0    sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5  ad=1.45 as=1.45 pd=10.58 ps=10.58
xl100      d    g    0    0    sky130_fd_pr__nfet_01v8_lvt w=5 l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xl200      d    g    0    0    sky130_fd_pr__nfet_01v8_lvt w=5 l=2    ad=1.45 as=1.45 pd=10.58 ps=10.58
xl400      d    g    0    0    sky130_fd_pr__nfet_01v8_lvt w=5 l=4    ad=1.45 as=1.45 pd=10.58 ps=10.58

xp015      dp   gp   0    0    sky130_fd_pr__pfet_01v8     w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp050      dp   gp   0    0    sky130_fd_pr__pfet_01v8     w=5 l=0.5  ad=1.45 as=1.45 pd=10.58 ps=10.58
xp100      dp   gp   0    0    sky130_fd_pr__pfet_01v8     w=5 l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xp200      dp   gp   0    0    sky130_fd_pr__pfet_01v8     w=5 l=2    ad=1.45 as=1.45 pd=10.58 ps=10.58
xp400      dp   gp   0    0    sky130_fd_pr__pfet_01v8     w=5 l=4    ad=1.45 as=1.45 pd=10.58 ps=10.58

* ------------------------------------------------------------------------------
* Inverter stage, pfet twice the nfet, driven by a previous inverter
* ------------------------------------------------------------------------------
* The previous stage is a quarter of the stage's width, never under 0.42 um,
* so the input edge is that of a tapered chain. vsense carries the input
* charge.
.subckt stage src in out vdd vss wn=1 load=5f
xpd  drive src   vdd vdd sky130_fd_pr__pfet_01v8 w={2*max(wn/4, 0.42)} l=0.15 ad={0.58*max(wn/4, 0.42)} as={0.58*max(wn/4, 0.42)} pd={4*max(wn/4, 0.42) + 0.58} ps={4*max(wn/4, 0.42) + 0.58}
xnd  drive src   vss vss sky130_fd_pr__nfet_01v8 w={max(wn/4, 0.42)}   l=0.15 ad={0.29*max(wn/4, 0.42)} as={0.29*max(wn/4, 0.42)} pd={2*max(wn/4, 0.42) + 0.58} ps={2*max(wn/4, 0.42) + 0.58}
vsense drive in  0
xp   out   in    vdd vdd sky130_fd_pr__pfet_01v8 w={2*wn}              l=0.15 ad={0.58*wn}              as={0.58*wn}              pd={4*wn + 0.58}              ps={4*wn + 0.58}
xn   out   in    vss vss sky130_fd_pr__nfet_01v8 w={wn}                l=0.15 ad={0.29*wn}              as={0.29*wn}              pd={2*wn + 0.58}              ps={2*wn + 0.58}
cload out  vss   {load}
.ends stage

* The VOUT domain runs at 1.8 V at every corner
vdd        vdd        0          1.8
vsrc       src        0          pulse(0 1.8 0.5n 100p 100p 10n 20n)

xd01  src  in01  out01  vdd  0  stage  wn=0.42  load=5f
xd02  src  in02  out02  vdd  0  stage  wn=0.42  load=20f
xd03  src  in03  out03  vdd  0  stage  wn=0.42  load=50f
xd04  src  in04  out04  vdd  0  stage  wn=0.42  load=150f
xd05  src  in05  out05  vdd  0  stage  wn=0.42  load=300f
xd06  src  in06  out06  vdd  0  stage  wn=1     load=5f
xd07  src  in07  out07  vdd  0  stage  wn=1     load=20f
xd08  src  in08  out08  vdd  0  stage  wn=1     load=50f
xd09  src  in09  out09  vdd  0  stage  wn=1     load=150f
xd10  src  in10  out10  vdd  0  stage  wn=1     load=300f
xd11  src  in11  out11  vdd  0  stage  wn=2     load=5f
xd12  src  in12  out12  vdd  0  stage  wn=2     load=20f
xd13  src  in13  out13  vdd  0  stage  wn=2     load=50f
xd14  src  in14  out14  vdd  0  stage  wn=2     load=150f
xd15  src  in15  out15  vdd  0  stage  wn=2     load=300f
xd16  src  in16  out16  vdd  0  stage  wn=4     load=5f
xd17  src  in17  out17  vdd  0  stage  wn=4     load=20f
xd18  src  in18  out18  vdd  0  stage  wn=4     load=50f
xd19  src  in19  out19  vdd  0  stage  wn=4     load=150f
xd20  src  in20  out20  vdd  0  stage  wn=4     load=300f
xd21  src  in21  out21  vdd  0  stage  wn=8     load=5f
xd22  src  in22  out22  vdd  0  stage  wn=8     load=20f
xd23  src  in23  out23  vdd  0  stage  wn=8     load=50f
xd24  src  in24  out24  vdd  0  stage  wn=8     load=150f
xd25  src  in25  out25  vdd  0  stage  wn=8     load=300f
xd26  src  in26  out26  vdd  0  stage  wn=16    load=5f
xd27  src  in27  out27  vdd  0  stage  wn=16    load=20f
xd28  src  in28  out28  vdd  0  stage  wn=16    load=50f
xd29  src  in29  out29  vdd  0  stage  wn=16    load=150f
xd30  src  in30  out30  vdd  0  stage  wn=16    load=300f

* ------------------------------------------------------------------------------
* Sweeps
* ------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* gm/ID sweep
foreach device xn015 xn050 xn100 xn200 xn400
  foreach figure id gm gds cgg cgso cgdo cgbo cdd capbd
    save @m.{$device}.msky130_fd_pr__nfet_01v8[{$figure}]
  end
end
foreach device xl035 xl050 xl100 xl200 xl400
  foreach figure id gm gds cgg cgso cgdo cgbo cdd capbd
    save @m.{$device}.msky130_fd_pr__nfet_01v8_lvt[{$figure}]
  end
end
foreach device xp015 xp050 xp100 xp200 xp400
  foreach figure id gm gds cgg cgso cgdo cgbo cdd capbd
    save @m.{$device}.msky130_fd_pr__pfet_01v8[{$figure}]
  end
end
dc vgs 0 1.8 0.01
wrdata gmid.txt all

* Inverter edges
delete all
foreach stage 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  save in{$stage} out{$stage} i(v.xd{$stage}.vsense)
end
* A 2 ps step limit moved no delay by more than 1 ps against this 25 ps one
tran 5p 20.5n 0 25p
wrdata delay.txt all
.endc
.end
