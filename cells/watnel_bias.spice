* Watnel bias block
.subckt watnel_bias vdd vss trim4 trim3 trim2 trim1 trim0 nbias ncasc

* beta multiplier core
XMN1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, weak inversion at 20 nA
XMN2A pgate ngate rtop vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 of 4 unit copies
XMN2B pgate ngate rtop vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 of 4 unit copies
XMN2C pgate ngate rtop vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3 of 4 unit copies
XMN2D pgate ngate rtop vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 of 4 unit copies
XMP1A pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim unit, so legs track the core
XMP1B pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim unit, so legs track the core
XMP1C pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim unit, so legs track the core
XMP1D pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim unit, so legs track the core
XMP1E pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim unit, so legs track the core
XMP1F pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim unit, so legs track the core
XMP1G pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim unit, so legs track the core
XMP1H pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim unit, so legs track the core
XMP2A ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim unit
XMP2B ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim unit
XMP2C ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim unit
XMP2D ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim unit
XMP2E ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim unit
XMP2F ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim unit
XMP2G ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim unit
XMP2H ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim unit

* reference resistor, 2.8 Mohm in four segments
XR1 rtop rmid1 vss sky130_fd_pr__res_high_po_0p35 l=694 $ quarter of the loop resistance
XR2 rmid1 rmid2 vss sky130_fd_pr__res_high_po_0p35 l=694 $ quarter of the loop resistance
XR3 rmid2 rmid3 vss sky130_fd_pr__res_high_po_0p35 l=694 $ quarter of the loop resistance
XR4 rmid3 vss vss sky130_fd_pr__res_high_po_0p35 l=694 $ quarter of the loop resistance

* start-up
* The kick node follows the supply ramp through XCKICK, and XSPULL leaks it high after a slow ramp.
* XSSENSE pulls it down once ngate rises, so only picoamps of leakage flow through it afterwards.
XCKICK kick vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF against about 20 fF on the node
XSPULL kick vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ standard Vt: an lvt device leaks 3 nA through XSSENSE when hot
XSSENSE kick ngate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak: the kick lasts until the loop holds itself, still decades above XSPULL
XSKICK pgate kick ngate vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrow and long: its off leakage would seed the loop

* fixed leg, 0.61 of nominal
XF1 legf pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim unit, 4 steps
XF2 legf pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim unit, 4 steps
XF3 legf pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim unit, 4 steps
XF4 legf pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim unit, 4 steps
XFT1 ft1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series, 4/3 step
XFT2 ft2 pgate ft1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series, 4/3 step
XFT3 legf pgate ft2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series, 4/3 step
XFH1 fh1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, 2 steps
XFH2 legf pgate fh1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, 2 steps
XFQ1 fq1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four in series, 1 step
XFQ2 fq2 pgate fq1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four in series, 1 step
XFQ3 fq3 pgate fq2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four in series, 1 step
XFQ4 legf pgate fq3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four in series, 1 step

* binary legs, 0.48 down to 0.03 of nominal
XB4A leg4 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim unit
XB4B leg4 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim unit
XB4C leg4 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim unit
XB4D leg4 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim unit
XB3A leg3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim unit
XB3B leg3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim unit
XB2 leg2 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim unit
XB1A b1mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, half a unit
XB1B leg1 pgate b1mid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, half a unit
XB0A b0mid1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four in series, quarter unit
XB0B b0mid2 pgate b0mid1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four in series, quarter unit
XB0C b0mid3 pgate b0mid2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four in series, quarter unit
XB0D leg0 pgate b0mid3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four in series, quarter unit

* trim switches
* Use low-threshold switches, because the master input sits near 1 V and body effect
* starves a standard device at 1.62 V and 0 C.
XSWF legf vdd ncasc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always on, same drop as the others
XSW4 leg4 trim4 ncasc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt and wide: source sits near 1 V
XSW3 leg3 trim3 ncasc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt and wide: source sits near 1 V
XSW2 leg2 trim2 ncasc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt and wide: source sits near 1 V
XSW1 leg1 trim1 ncasc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt and wide: source sits near 1 V
XSW0 leg0 trim0 ncasc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt and wide: source sits near 1 V

* NMOS master, ten diode units under ten cascode units
* nbias and ncasc are the lines to the taps, which load them with gates only.
* Every NMOS cascode here and in the taps is the same W=2 L=4 unit carrying one unit's current, so all sit alike.
* The diode units are the taps' W=4 L=16 output unit.
XMC0 ncasc ncasc nbias vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XMC1 ncasc ncasc nbias vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XMC2 ncasc ncasc nbias vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XMC3 ncasc ncasc nbias vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XMC4 ncasc ncasc nbias vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XMC5 ncasc ncasc nbias vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XMC6 ncasc ncasc nbias vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XMC7 ncasc ncasc nbias vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XMC8 ncasc ncasc nbias vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XMC9 ncasc ncasc nbias vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XM0 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, 2 nA
XM1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, 2 nA
XM2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, 2 nA
XM3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, 2 nA
XM4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, 2 nA
XM5 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, 2 nA
XM6 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, 2 nA
XM7 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, 2 nA
XM8 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, 2 nA
XM9 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, 2 nA

.ends watnel_bias
