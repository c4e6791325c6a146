* Watnel bias block
.subckt watnel_bias vdd vss range trim4 trim3 trim2 trim1 trim0 ib_tail ib_leak ib_schmitt ib_oneshot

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
XSWF legf vdd ncascode vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always on, same drop as the others
XSW4 leg4 trim4 ncascode vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt and wide: source sits near 1 V
XSW3 leg3 trim3 ncascode vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt and wide: source sits near 1 V
XSW2 leg2 trim2 ncascode vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt and wide: source sits near 1 V
XSW1 leg1 trim1 ncascode vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt and wide: source sits near 1 V
XSW0 leg0 trim0 ncascode vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt and wide: source sits near 1 V

* master diode, ten units under ten cascode units
* Every cascode in the block is the same W=2 L=4 unit carrying one output unit's current, so all sit alike.
XMC0 ncascode ncascode nmirror vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XMC1 ncascode ncascode nmirror vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XMC2 ncascode ncascode nmirror vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XMC3 ncascode ncascode nmirror vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XMC4 ncascode ncascode nmirror vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XMC5 ncascode ncascode nmirror vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XMC6 ncascode ncascode nmirror vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XMC7 ncascode ncascode nmirror vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XMC8 ncascode ncascode nmirror vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XMC9 ncascode ncascode nmirror vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XM0 nmirror nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XM1 nmirror nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XM2 nmirror nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XM3 nmirror nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XM4 nmirror nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XM5 nmirror nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XM6 nmirror nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XM7 nmirror nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XM8 nmirror nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XM9 nmirror nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit

* tail sink, ten units in both ranges
XTC ib_tail ncascode tailmid vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit for the fixed output unit
XT0 tailmid nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XT1 tailnine nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XT2 tailnine nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XT3 tailnine nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XT4 tailnine nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XT5 tailnine nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XT6 tailnine nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XT7 tailnine nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XT8 tailnine nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XT9 tailnine nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XTC1 ib_tail ncascode tailnine vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XTC2 ib_tail ncascode tailnine vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XTC3 ib_tail ncascode tailnine vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XTC4 ib_tail ncascode tailnine vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XTC5 ib_tail ncascode tailnine vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XTC6 ib_tail ncascode tailnine vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XTC7 ib_tail ncascode tailnine vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XTC8 ib_tail ncascode tailnine vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XTC9 ib_tail ncascode tailnine vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit

* NMOS to PMOS turn, one unit
XCC pcascode ncascode turnmid vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XC0 turnmid nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit, 2 nA

* PMOS diode, ten units under ten cascode units
XDC0 pcascode pcascode pmirror vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XDC1 pcascode pcascode pmirror vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XDC2 pcascode pcascode pmirror vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XDC3 pcascode pcascode pmirror vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XDC4 pcascode pcascode pmirror vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XDC5 pcascode pcascode pmirror vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XDC6 pcascode pcascode pmirror vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XDC7 pcascode pcascode pmirror vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XDC8 pcascode pcascode pmirror vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XDC9 pcascode pcascode pmirror vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XD0 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XD1 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XD2 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XD3 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XD4 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XD5 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XD6 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XD7 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XD8 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XD9 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit

* leak source, one unit fixed and nine switched by range
XLC0 ib_leak pcascode leakmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit for the fixed output unit
XL0 leakmid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit, 0.2 nA; narrow and long so V_SG stays above 100 mV when fast and hot
XLC1 leakhigh pcascode leaknine vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XLC2 leakhigh pcascode leaknine vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XLC3 leakhigh pcascode leaknine vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XLC4 leakhigh pcascode leaknine vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XLC5 leakhigh pcascode leaknine vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XLC6 leakhigh pcascode leaknine vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XLC7 leakhigh pcascode leaknine vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XLC8 leakhigh pcascode leaknine vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XLC9 leakhigh pcascode leaknine vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XL1 leaknine pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XL2 leaknine pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XL3 leaknine pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XL4 leaknine pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XL5 leaknine pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XL6 leaknine pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XL7 leaknine pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XL8 leaknine pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XL9 leaknine pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XLSW leakhigh range ib_leak vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long: leaks little when off

* Schmitt source, ten units
XSC0 ib_schmitt pcascode schmittmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XSC1 ib_schmitt pcascode schmittmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XSC2 ib_schmitt pcascode schmittmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XSC3 ib_schmitt pcascode schmittmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XSC4 ib_schmitt pcascode schmittmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XSC5 ib_schmitt pcascode schmittmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XSC6 ib_schmitt pcascode schmittmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XSC7 ib_schmitt pcascode schmittmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XSC8 ib_schmitt pcascode schmittmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XSC9 ib_schmitt pcascode schmittmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XS0 schmittmid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XS1 schmittmid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XS2 schmittmid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XS3 schmittmid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XS4 schmittmid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XS5 schmittmid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XS6 schmittmid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XS7 schmittmid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XS8 schmittmid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XS9 schmittmid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit

* one-shot source, five units
XOC0 ib_oneshot pcascode oneshotmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XOC1 ib_oneshot pcascode oneshotmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XOC2 ib_oneshot pcascode oneshotmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XOC3 ib_oneshot pcascode oneshotmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XOC4 ib_oneshot pcascode oneshotmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XO0 oneshotmid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XO1 oneshotmid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XO2 oneshotmid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XO3 oneshotmid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XO4 oneshotmid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit

.ends watnel_bias
