* Watnel threshold trigger

.subckt watnel_schmitt vdd vss vmem ib_schmitt fire

* mirror ib_schmitt to both rails
XMN0 ib_schmitt ib_schmitt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ long L: mirror accuracy at 2 nA
XMN1 pbias ib_schmitt vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ a quarter of XMN0's W/L, 32 um2: V_H follows this ratio
XMP0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ lvt: low V_SG at under 1 nA; W=0.5 L=4 spread V_H by 2.7%

* compare vmem with two V_GS above vss
* Hysteresis sinks extra current from sense once gain rises. Do not switch a pull-up on sense
* from fire instead, because that switch's gate kicks sense against each edge and fire chatters.
XMI1 sense vmem input vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ lvt, narrow, 40 um in two: sets V_H, flatter over temperature
XMI2 input vmem shift vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ second half of the input stack
XMD1 shift shift diode vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same as the input: second V_GS
XMD2 diode shift vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ second half of the diode stack
XMPL sense pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ four XMP0: about 3 nA load sets V_H, long L for output resistance
XMH sense ib_schmitt hyst vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ about 1 nA: V_L at two thirds of the load
XMS hyst gain vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ small switch, on early in the gain swing

* turn sense into a rail-to-rail gain node
XMGS gsupply pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ starve as in the inverters: off until the bias is up
XMG gain sense gsupply vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ standard V_th: lvt leaks past the 2 nA sink at ff, 70 C
XMGN gain ib_schmitt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 2 nA sink

* hold gain low while the bias starts
* Wiring couples gain toward vdd on the supply ramp, and with XMGN not yet sinking, leakage
* through XMGS lifts it further. Once gain turns XMS on, XMH pulls sense down as ib_schmitt
* rises, ahead of the slower pbias, and fire latches high: a spike 0.3 ms after power-up on
* the extracted block at typical. This capacitor to vss holds gain near 0.25 V instead.
XCG gain vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                                      $ 32 fF: gain falls in under 30 us on the 2 nA sink

* hold sense high while the bias starts
* The long sense load leaks too little to keep sense up on the ramp, and with sense low XMG
* lifts gain as soon as XMGS conducts: a spike 40 us after a 10 us ramp at ff, 70 C on the
* extracted tile. This capacitor to vdd carries sense up with the supply instead.
XCS sense vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                                     $ 32 fF against about 10 fF of wiring

* buffer gain through two half-starved inverters
* Each inverter is starved on one side only, which still limits its crowbar current. With
* no bias yet, firebar floats high and fire is pulled low, so the channel cannot fire
* while the reference starts.
XMA2 firebar gain vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ standard V_th: no leakage when off
XMA3 firebar gain inv1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum gate load
XMA4 inv1n ib_schmitt vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 4x XMN0: quick firebar

XMB1 inv2p pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 20x the reference: fast fire edge
XMB2 fire firebar inv2p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ standard V_th: lvt leaks 2 nA at 70 C
XMB3 fire firebar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size

.ends watnel_schmitt
