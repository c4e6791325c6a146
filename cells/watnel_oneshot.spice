* Watnel spike one-shot

.subckt watnel_oneshot vdd vss fire ib_oneshot reset spike

* mirror the bias current
XMND ib_oneshot ib_oneshot vss vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ long L, 36 um2: mirror accuracy at 1 nA
XMNM pbias ib_oneshot vss vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ 1:1 copy of XMND
XMPD pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ lvt: low V_SG at 1 nA

* charge the timing capacitor while the latch is set
* The ramp charges from set_n, which follows set, and is emptied only through a high-threshold
* buffer on set_b, the node that moves last on a clear. The ramp holds between the two, so
* timeout keeps pulling set low until set_b is well up, and a latch left between its states
* never reaches the discharge switch.
XMPC charge pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ 1:1, long L: flat over supply
XMPW ramp set_n charge vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ small switch, little charge kick
XMNW ramp clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ L=1: off leakage well under 1% of the ramp current
XCR ramp vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14   $ about 410 fF: a spike of about 7% of the full-scale period, which balances the range ratio at fast_hot against the low range at slow_cold

* compare the ramp with an NMOS threshold
XMNC compare ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ narrow, long: trips near 0.45 V
XMPL compare pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ 1 nA load

* invert to timeout
XMPS tsupply pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 8 nA starve: short fight in the latch
XMPT timeout compare tsupply vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ not lvt: lvt leaks 80 pA here at idle
XMNT timeout compare vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ small gate load on compare

* hold the spike state in two cross-coupled NOR gates
* NOR gates take the slow fire and timeout edges without a ratioed fight.
XMPQ1 qnode timeout vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ series pull-up: little crowbar on slow edges
XMPQ2 set set_b qnode vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ series pull-up
XMNQ1 set timeout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clears the latch
XMNQ2 set set_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds it clear
XMPB1 bnode fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ twice the other pull-up: powers up clear
XMPB2 set_b set bnode vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ series pull-up
XMNB1 set_b fire vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ sets the latch
XMNB2 set_b set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds it set

* buffer set_b for the discharge switch
XMPK clear_n set_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ strong pull-up, trips 0.17 V or more above the latch midpoint; L=0.15 leaks 50 nA hot
XMNK clear_n set_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak pull-down
XMPJ clear clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ L=0.5: low idle leakage
XMNJ clear clear_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ L=0.5: low idle leakage

* buffer set for the ramp switch and the drivers
* This is the same high-threshold stage as on set_b. Reset starts only once the latch has
* flipped, so fire keeps setting it until then.
XMPN set_n set vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ strong pull-up: set_n falls only once set is well past the latch midpoint
XMNN set_n set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak pull-down, a few ns into 5 fF

* drive the membrane reset
XMPR reset set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ L=0.5: L=0.15 leaks 0.24 nA at idle
XMNR reset set_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ pulls 60 fF down in a few ns

* buffer the spike output
XMPO spike set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ L=0.5: low idle leakage
XMNO spike set_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ L=0.5: low leakage while high

* power-up preset
* The latch must power up clear. A gate capacitor to each rail lifts set_b and holds set
* down while the supply ramps, which the pull-up ratio alone does not do once the buffers
* load both nodes.
XCAPB vdd set_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ about 30 fF to vdd
XCAPS vss set vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ about 30 fF to vss

.ends watnel_oneshot
