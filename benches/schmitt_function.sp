Watnel Schmitt trigger function

* supply
Vsupply vdd 0 {vdd}

* bias line: 2 nA from the bias block's cascoded output, with its wire
Ibias vdd ib_schmitt 2n
Cw_ib_schmitt ib_schmitt 0 20f

* membrane ramp, 0 to 1.4 V and back at 0.35 V/ms, after the bias settles
* The source resistance is high, as the membrane's current sources are, so any
* charge that the trigger kicks onto vmem stays there and shows in the trace.
Vramp ramp 0 PWL(0 0 2m 0 6m 1.4 10m 0)
Rramp ramp vmem 10meg
XCM1 vmem 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
XCM2 vmem 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
XCM3 vmem 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
XCM4 vmem 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

* trigger under test
Xschmitt vdd 0 vmem ib_schmitt fire watnel_schmitt

* one-shot input: its fire-gated pull-up and pull-down, driving a copy of set_b
XMPB1 bnode fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB2 set_b 0 bnode vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNB1 set_b fire 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cset_b set_b 0 5f

* wire from the trigger to the one-shot
Cw_fire fire 0 5f

.control
set wr_singlescale
set wr_vecnames
save v(vmem) v(fire) v(vdd)
tran 1u 10m 0 2u
wrdata schmitt_function.txt v(vmem) v(fire) v(vdd)

* record this run's CPU seconds; ngspice reads commas and > itself, hence -o twice and tee
shell ps -o times -o args -C ngspice | tee ngspice_cpu.txt
.endc
.end
