* Watnel spike one-shot

.subckt watnel_oneshot vdd vss fire ib_oneshot reset spike

* mirror the bias current
XMND ib_oneshot ib_oneshot vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ long L: mirror accuracy at 1 nA
XMNM pbias ib_oneshot vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 1:1 copy of XMND
XMPD pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ lvt: low V_SG at 1 nA

* charge the timing capacitor while the latch is set
XMPC charge pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 1:1, long L: flat over supply
XMPW ramp set_n charge vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ small switch, little charge kick
XMNW ramp set_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ L=1: off leakage well under 1% of the ramp current
XCR ramp vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18.3   $ 660 fF: 270 us at 1 nA to a 0.45 V trip

* compare the ramp with an NMOS threshold
XMNC compare ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ narrow, long: trips near 0.45 V
XMPL compare pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 1 nA load

* invert to timeout
XMPS tsupply pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 8 nA starve: short fight in the latch
XMPT timeout compare tsupply vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ not lvt: lvt leaks 80 pA here at idle
XMNT timeout compare vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ small gate load on compare

* hold the spike state in two cross-coupled NOR gates
* NOR gates take the slow fire and timeout edges without a ratioed fight. Everything
* downstream follows set, the node that moves last on a set, through one inverter. Reset
* therefore comes only after the latch has flipped, and timeout keeps pulling set low
* until the ramp has been emptied, so neither input is released half-way.
XMPQ1 qnode timeout vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ series pull-up: little crowbar on slow edges
XMPQ2 set set_b qnode vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ series pull-up
XMNQ1 set timeout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clears the latch
XMNQ2 set set_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds it clear
XMPB1 bnode fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ twice the other pull-up: powers up clear
XMPB2 set_b set bnode vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ series pull-up
XMNB1 set_b fire vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ sets the latch
XMNB2 set_b set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds it set

* invert set for the ramp switch and the drivers
XMPN set_n set vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ set is a latch node with fast edges
XMNN set_n set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ L=0.5: low idle leakage

* drive the membrane reset
XMPR reset set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ L=0.5: L=0.15 leaks 0.24 nA at idle
XMNR reset set_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ pulls 60 fF down in a few ns

* buffer the spike output
XMPO spike set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ L=0.5: low idle leakage
XMNO spike set_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ L=0.5: low leakage while high

.ends watnel_oneshot
