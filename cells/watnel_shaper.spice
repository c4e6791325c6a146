* Watnel intercept shaper
.subckt watnel_shaper vdd vss vin vint ib_tail range imem

* tail source, 1:1
* Each side is two W=10 L=20 halves in series, W/L as the earlier 2/8 units, so the
* gates that XMPF and XMPK take from ib_tail keep their currents. 400 um2 a side holds
* the tail to 1.4% between channels.
XMPDA dmid ib_tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ diode half
XMPDB ib_tail ib_tail dmid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ diode half
XMPTA tmid ib_tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ output half: 10 nA in both ranges
XMPTB tail ib_tail tmid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ output half

* gate bias that follows VINT
* The pair's gates sit one V_GS below VINT, so its source, and the well-to-source bias of
* each device, move with VINT and the steering is alike at both ends of the intercept range.
XMPF fdiode ib_tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ narrow, long: about 2.5 nA
XMFD fdiode fdiode vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ sink reference
XMFS vgate fdiode vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ a tenth of XMFD: 0.25 nA keeps the follower's drop small
XMF vdd vint vgate vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58      $ wide lvt follower: drop of 0.15 to 0.2 V

* input pair, well inputs
* Each half sits in its own n-well on its input, in the order A B B A with dummies at the
* ends. The gates only bias the devices.
XMPI1 din vgate tail vin sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ half of the VIN side: 256 um2 per side for a 10 mV intercept budget
XMPR1 dref vgate tail vint sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ half of the VINT side
XMPR2 dref vgate tail vint sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ half of the VINT side
XMPI2 din vgate tail vin sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ half of the VIN side

* rectifying load
* The VIN-side current is copied onto the VINT-side drain, and only the excess reaches the
* bank at dref. Below the intercept dref falls until the copy leaves saturation.
XMNI din din vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58          $ lvt: low drain voltage at VINT = 0.3 V; 160 um2 for matching
XMNC dref din vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58          $ 1:1 copy

* excess current bank, twenty units
* W=5 L=10 units, the W/L of the earlier 2/4 ones with six times the area: the range
* outputs below are the same unit, so their ratio spreads about 1.5%.
XMNX1 dref dref vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ bank unit, standard Vt: the outputs' off leakage stays low when hot
XMNX2 dref dref vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ bank unit
XMNX3 dref dref vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ bank unit
XMNX4 dref dref vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ bank unit
XMNX5 dref dref vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ bank unit
XMNX6 dref dref vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ bank unit
XMNX7 dref dref vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ bank unit
XMNX8 dref dref vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ bank unit
XMNX9 dref dref vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ bank unit
XMNX10 dref dref vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ bank unit
XMNX11 dref dref vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ bank unit
XMNX12 dref dref vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ bank unit
XMNX13 dref dref vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ bank unit
XMNX14 dref dref vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ bank unit
XMNX15 dref dref vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ bank unit
XMNX16 dref dref vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ bank unit
XMNX17 dref dref vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ bank unit
XMNX18 dref dref vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ bank unit
XMNX19 dref dref vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ bank unit
XMNX20 dref dref vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ bank unit

* output cascode bias, two V_GS
XMPK cbias ib_tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ about 2.5 nA
XMKA cbias cbias cmid vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ bank unit as a diode
XMKB cmid cmid vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58            $ second diode: the outputs sit near the bank's drain voltage

* high-range output, ten units under a cascode
* Both outputs are whole bank units, so the ranges differ by exactly ten. The cascodes hold
* the outputs' drains near dref, so the division does not move with the supply. They run
* at the same current density, so both output drains sit at the same voltage. Each
* cascode's gate is switched between cbias and ground by range.
XMNH1 outh dref vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ half of the excess in all, 3.8 nA at full scale
XMNH2 outh dref vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ output unit
XMNH3 outh dref vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ output unit
XMNH4 outh dref vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ output unit
XMNH5 outh dref vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ output unit
XMNH6 outh dref vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ output unit
XMNH7 outh dref vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ output unit
XMNH8 outh dref vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ output unit
XMNH9 outh dref vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ output unit
XMNH10 outh dref vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ output unit
XMCH imem gate_high outh vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ long: 1 pA off in the low range

* low-range output, one unit under a cascode
XMNL outl dref vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ a twentieth of the excess
XMCL imem gate_low outl vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ a tenth of XMCH's W/L: outl sits at outh's voltage

* cascode gate drivers
XMRP range_n range vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ L=0.5: low idle leakage
XMRN range_n range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ L=0.5: low idle leakage
XMHP gate_high range_n cbias vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ lvt: on with its source at cbias
XMHN gate_high range_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds the cascode off
XMLP gate_low range cbias vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ lvt: on with its source at cbias
XMLN gate_low range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds the cascode off
.ends watnel_shaper
