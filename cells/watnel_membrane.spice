* Watnel membrane
.subckt watnel_membrane vdd vss imem ib_leak reset vmem

* charging source, 2:1
* Two diode units and one copy unit, each two W=3 L=13 halves in series, so the
* membrane gets half of imem. 78 um2 units hold the copy to 1.4% between channels.
XMPM1A m1mid imem vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=13 ad=0.87 as=0.87 pd=6.58 ps=6.58        $ standard Vt: an lvt copy leaks 70 pA at ff, 70 C
XMPM1B imem imem m1mid vdd sky130_fd_pr__pfet_01v8 w=3 l=13 ad=0.87 as=0.87 pd=6.58 ps=6.58        $ diode unit, upper half
XMPM2A m2mid imem vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=13 ad=0.87 as=0.87 pd=6.58 ps=6.58        $ second diode unit
XMPM2B imem imem m2mid vdd sky130_fd_pr__pfet_01v8 w=3 l=13 ad=0.87 as=0.87 pd=6.58 ps=6.58     $ upper half
XMPCA cmid imem vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=13 ad=0.87 as=0.87 pd=6.58 ps=6.58          $ copy unit, long: flat up to the threshold
XMPCB vmem imem cmid vdd sky130_fd_pr__pfet_01v8 w=3 l=13 ad=0.87 as=0.87 pd=6.58 ps=6.58         $ upper half

* leak
XMNLD1 ib_leak ib_leak vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ ten units of the leak device: exact 1:10; 22 um2 each, which still settles in 2 ms at ss, 0 C
XMNLD2 ib_leak ib_leak vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ leak unit
XMNLD3 ib_leak ib_leak vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ leak unit
XMNLD4 ib_leak ib_leak vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ leak unit
XMNLD5 ib_leak ib_leak vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ leak unit
XMNLD6 ib_leak ib_leak vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ leak unit
XMNLD7 ib_leak ib_leak vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ leak unit
XMNLD8 ib_leak ib_leak vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ leak unit
XMNLD9 ib_leak ib_leak vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ leak unit
XMNLD10 ib_leak ib_leak vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ leak unit
XMNLK vmem ib_leak vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58      $ one unit, long L: little DIBL over the ramp

* reset switch
XMNRS vmem reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58     $ long: off leakage under 1 pA at ff, 70 C; W=0.42 falls in a bin with negative pclm at ss

* membrane capacitor, four units
XCM1 vmem vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3                                               $ 1.0 pF each: with the mirror, the wiring and the trigger's input this centres the trim at typical
XCM2 vmem vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3                                               $ same unit
XCM3 vmem vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3                                               $ same unit
XCM4 vmem vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3                                               $ same unit
.ends watnel_membrane
