* Watnel membrane
.subckt watnel_membrane vdd vss imem ib_leak reset vmem

* charging source
XMPM imem imem vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ standard Vt: an lvt copy leaks 70 pA at ff, 70 C
XMPC vmem imem vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ 1:1, long L: flat up to the threshold

* leak
XMNLD1 ib_leak ib_leak vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ ten units of the leak device: exact 1:10
XMNLD2 ib_leak ib_leak vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ leak unit
XMNLD3 ib_leak ib_leak vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ leak unit
XMNLD4 ib_leak ib_leak vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ leak unit
XMNLD5 ib_leak ib_leak vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ leak unit
XMNLD6 ib_leak ib_leak vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ leak unit
XMNLD7 ib_leak ib_leak vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ leak unit
XMNLD8 ib_leak ib_leak vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ leak unit
XMNLD9 ib_leak ib_leak vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ leak unit
XMNLD10 ib_leak ib_leak vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ leak unit
XMNLK vmem ib_leak vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ one unit, long L: little DIBL over the ramp

* reset switch
XMNRS vmem reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58     $ long: off leakage under 1 pA at ff, 70 C; W=0.42 falls in a bin with negative pclm at ss

* membrane capacitor, four units
XCM1 vmem vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23                                                $ 1.07 pF each: with the wiring and the trigger's input about 4.6 pF, which centres the trim at typical
XCM2 vmem vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23                                                $ same unit
XCM3 vmem vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23                                                $ same unit
XCM4 vmem vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23                                                $ same unit
.ends watnel_membrane
