* Watnel intercept shaper
.subckt watnel_shaper vdd vss vin vint ib_tail imem

* tail source
XMPD ib_tail ib_tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 1:1 with the tail, long L for output resistance
XMPT tail ib_tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ copy of the diode

* input pair, n-well tied to the tail
XMPI din vin tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ wide: V_SG under 0.7 V at ss, 0 C
XMPR dref vint tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matched to the input side

* rectifying load
* The VIN-side current is copied onto the VINT-side drain, and only the excess reaches the
* diode at dref. Below the intercept dref falls until the copy leaves saturation, so no
* current is passed on.
XMNI din din vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ long L: low V_GS spread
XMNC dref din vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ 1:1 copy, drain near the diode's voltage

* excess current and the 1:10 output to the membrane
XMNX1 dref dref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ ten units of the output device: exact 1:10
XMNX2 dref dref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ output unit
XMNX3 dref dref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ output unit
XMNX4 dref dref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ output unit
XMNX5 dref dref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ output unit
XMNX6 dref dref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ output unit
XMNX7 dref dref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ output unit
XMNX8 dref dref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ output unit
XMNX9 dref dref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ output unit
XMNX10 dref dref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ output unit
XMNO imem dref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ one unit: 2 nA at full tail
.ends watnel_shaper
