Watnel tile start-up
* Written by benches/make_tile_startup.py.

* The reference and four taps, each tap's outputs through sense sources into
* copies of its clients' diodes, as the slices load them.
.param range = 1
.param ramp = 10u

* supply ramp, with the trim pins tied to it (code 13) and RANGE following it
Vsupply vdd 0 DC {vdd} PWL(0 0 {ramp} {vdd})
Vrange range_drive 0 DC {vdd*range} PWL(0 0 {ramp} {vdd*range})
Rrange range_drive range 1k
Rtrim3 vdd trim3 1k
Rtrim2 vdd trim2 1k
Rtrim0 vdd trim0 1k
Rtrim4 trim4 0 1k
Rtrim1 trim1 0 1k
Xbias vdd 0 trim4 trim3 trim2 trim1 trim0 nbias ncasc watnel_bias

* tap 0
Xtap0 vdd 0 range nbias ncasc ib_tail0 ib_leak0 ib_schmitt0 ib_oneshot0 watnel_tap
Vsense_ib_tail0 tail_diode0 ib_tail0 0
XMTAILA0 tail_mid0 tail_diode0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTAILB0 tail_diode0 tail_diode0 tail_mid0 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vsense_ib_leak0 ib_leak0 leak_diode0 0
XMLEAK0_1 leak_diode0 leak_diode0 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK0_2 leak_diode0 leak_diode0 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK0_3 leak_diode0 leak_diode0 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK0_4 leak_diode0 leak_diode0 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK0_5 leak_diode0 leak_diode0 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK0_6 leak_diode0 leak_diode0 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK0_7 leak_diode0 leak_diode0 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK0_8 leak_diode0 leak_diode0 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK0_9 leak_diode0 leak_diode0 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK0_10 leak_diode0 leak_diode0 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Vsense_ib_schmitt0 ib_schmitt0 schmitt_diode0 0
XMSCHMITT0 schmitt_diode0 schmitt_diode0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vsense_ib_oneshot0 ib_oneshot0 oneshot_diode0 0
XMONESHOT0 oneshot_diode0 oneshot_diode0 0 0 sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_ib_tail0 ib_tail0 0 20f
Cw_ib_leak0 ib_leak0 0 20f
Cw_ib_schmitt0 ib_schmitt0 0 20f
Cw_ib_oneshot0 ib_oneshot0 0 20f

* tap 1
Xtap1 vdd 0 range nbias ncasc ib_tail1 ib_leak1 ib_schmitt1 ib_oneshot1 watnel_tap
Vsense_ib_tail1 tail_diode1 ib_tail1 0
XMTAILA1 tail_mid1 tail_diode1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTAILB1 tail_diode1 tail_diode1 tail_mid1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vsense_ib_leak1 ib_leak1 leak_diode1 0
XMLEAK1_1 leak_diode1 leak_diode1 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK1_2 leak_diode1 leak_diode1 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK1_3 leak_diode1 leak_diode1 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK1_4 leak_diode1 leak_diode1 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK1_5 leak_diode1 leak_diode1 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK1_6 leak_diode1 leak_diode1 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK1_7 leak_diode1 leak_diode1 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK1_8 leak_diode1 leak_diode1 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK1_9 leak_diode1 leak_diode1 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK1_10 leak_diode1 leak_diode1 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Vsense_ib_schmitt1 ib_schmitt1 schmitt_diode1 0
XMSCHMITT1 schmitt_diode1 schmitt_diode1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vsense_ib_oneshot1 ib_oneshot1 oneshot_diode1 0
XMONESHOT1 oneshot_diode1 oneshot_diode1 0 0 sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_ib_tail1 ib_tail1 0 20f
Cw_ib_leak1 ib_leak1 0 20f
Cw_ib_schmitt1 ib_schmitt1 0 20f
Cw_ib_oneshot1 ib_oneshot1 0 20f

* tap 2
Xtap2 vdd 0 range nbias ncasc ib_tail2 ib_leak2 ib_schmitt2 ib_oneshot2 watnel_tap
Vsense_ib_tail2 tail_diode2 ib_tail2 0
XMTAILA2 tail_mid2 tail_diode2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTAILB2 tail_diode2 tail_diode2 tail_mid2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vsense_ib_leak2 ib_leak2 leak_diode2 0
XMLEAK2_1 leak_diode2 leak_diode2 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK2_2 leak_diode2 leak_diode2 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK2_3 leak_diode2 leak_diode2 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK2_4 leak_diode2 leak_diode2 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK2_5 leak_diode2 leak_diode2 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK2_6 leak_diode2 leak_diode2 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK2_7 leak_diode2 leak_diode2 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK2_8 leak_diode2 leak_diode2 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK2_9 leak_diode2 leak_diode2 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK2_10 leak_diode2 leak_diode2 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Vsense_ib_schmitt2 ib_schmitt2 schmitt_diode2 0
XMSCHMITT2 schmitt_diode2 schmitt_diode2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vsense_ib_oneshot2 ib_oneshot2 oneshot_diode2 0
XMONESHOT2 oneshot_diode2 oneshot_diode2 0 0 sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_ib_tail2 ib_tail2 0 20f
Cw_ib_leak2 ib_leak2 0 20f
Cw_ib_schmitt2 ib_schmitt2 0 20f
Cw_ib_oneshot2 ib_oneshot2 0 20f

* tap 3
Xtap3 vdd 0 range nbias ncasc ib_tail3 ib_leak3 ib_schmitt3 ib_oneshot3 watnel_tap
Vsense_ib_tail3 tail_diode3 ib_tail3 0
XMTAILA3 tail_mid3 tail_diode3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTAILB3 tail_diode3 tail_diode3 tail_mid3 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vsense_ib_leak3 ib_leak3 leak_diode3 0
XMLEAK3_1 leak_diode3 leak_diode3 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK3_2 leak_diode3 leak_diode3 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK3_3 leak_diode3 leak_diode3 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK3_4 leak_diode3 leak_diode3 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK3_5 leak_diode3 leak_diode3 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK3_6 leak_diode3 leak_diode3 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK3_7 leak_diode3 leak_diode3 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK3_8 leak_diode3 leak_diode3 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK3_9 leak_diode3 leak_diode3 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK3_10 leak_diode3 leak_diode3 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Vsense_ib_schmitt3 ib_schmitt3 schmitt_diode3 0
XMSCHMITT3 schmitt_diode3 schmitt_diode3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vsense_ib_oneshot3 ib_oneshot3 oneshot_diode3 0
XMONESHOT3 oneshot_diode3 oneshot_diode3 0 0 sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_ib_tail3 ib_tail3 0 20f
Cw_ib_leak3 ib_leak3 0 20f
Cw_ib_schmitt3 ib_schmitt3 0 20f
Cw_ib_oneshot3 ib_oneshot3 0 20f

.nodeset v(xbias.ngate)=0.46 v(xbias.pgate)={vdd-0.34}
.options method=gear

.control
set wr_singlescale
set wr_vecnames
save i(vsense_ib_tail0) i(vsense_ib_leak0) i(vsense_ib_schmitt0) i(vsense_ib_oneshot0) i(vsense_ib_tail1) i(vsense_ib_leak1) i(vsense_ib_schmitt1) i(vsense_ib_oneshot1) i(vsense_ib_tail2) i(vsense_ib_leak2) i(vsense_ib_schmitt2) i(vsense_ib_oneshot2) i(vsense_ib_tail3) i(vsense_ib_leak3) i(vsense_ib_schmitt3) i(vsense_ib_oneshot3)

* high range: settled currents from the operating point, then 10 us and 1 ms ramps
op
let ramp_end_fast = 10e-6
let ramp_end_slow = 1e-3
print i(vsense_ib_tail0) i(vsense_ib_leak0) i(vsense_ib_schmitt0) i(vsense_ib_oneshot0) i(vsense_ib_tail1) i(vsense_ib_leak1) i(vsense_ib_schmitt1) i(vsense_ib_oneshot1) i(vsense_ib_tail2) i(vsense_ib_leak2) i(vsense_ib_schmitt2) i(vsense_ib_oneshot2) i(vsense_ib_tail3) i(vsense_ib_leak3) i(vsense_ib_schmitt3) i(vsense_ib_oneshot3) ramp_end_fast ramp_end_slow > tile_startup_target_high.txt
tran 1u 10.01m 0 20u uic
wrdata tile_startup_fast_high.txt i(vsense_ib_tail0) i(vsense_ib_leak0) i(vsense_ib_schmitt0) i(vsense_ib_oneshot0) i(vsense_ib_tail1) i(vsense_ib_leak1) i(vsense_ib_schmitt1) i(vsense_ib_oneshot1) i(vsense_ib_tail2) i(vsense_ib_leak2) i(vsense_ib_schmitt2) i(vsense_ib_oneshot2) i(vsense_ib_tail3) i(vsense_ib_leak3) i(vsense_ib_schmitt3) i(vsense_ib_oneshot3)
alterparam ramp = 1m
reset
tran 1u 11m 0 20u uic
wrdata tile_startup_slow_high.txt i(vsense_ib_tail0) i(vsense_ib_leak0) i(vsense_ib_schmitt0) i(vsense_ib_oneshot0) i(vsense_ib_tail1) i(vsense_ib_leak1) i(vsense_ib_schmitt1) i(vsense_ib_oneshot1) i(vsense_ib_tail2) i(vsense_ib_leak2) i(vsense_ib_schmitt2) i(vsense_ib_oneshot2) i(vsense_ib_tail3) i(vsense_ib_leak3) i(vsense_ib_schmitt3) i(vsense_ib_oneshot3)

* low range
alterparam range = 0
alterparam ramp = 10u
reset
op
let ramp_end_fast = 10e-6
let ramp_end_slow = 1e-3
print i(vsense_ib_tail0) i(vsense_ib_leak0) i(vsense_ib_schmitt0) i(vsense_ib_oneshot0) i(vsense_ib_tail1) i(vsense_ib_leak1) i(vsense_ib_schmitt1) i(vsense_ib_oneshot1) i(vsense_ib_tail2) i(vsense_ib_leak2) i(vsense_ib_schmitt2) i(vsense_ib_oneshot2) i(vsense_ib_tail3) i(vsense_ib_leak3) i(vsense_ib_schmitt3) i(vsense_ib_oneshot3) ramp_end_fast ramp_end_slow > tile_startup_target_low.txt
tran 1u 10.01m 0 20u uic
wrdata tile_startup_fast_low.txt i(vsense_ib_tail0) i(vsense_ib_leak0) i(vsense_ib_schmitt0) i(vsense_ib_oneshot0) i(vsense_ib_tail1) i(vsense_ib_leak1) i(vsense_ib_schmitt1) i(vsense_ib_oneshot1) i(vsense_ib_tail2) i(vsense_ib_leak2) i(vsense_ib_schmitt2) i(vsense_ib_oneshot2) i(vsense_ib_tail3) i(vsense_ib_leak3) i(vsense_ib_schmitt3) i(vsense_ib_oneshot3)
alterparam ramp = 1m
reset
tran 1u 11m 0 20u uic
wrdata tile_startup_slow_low.txt i(vsense_ib_tail0) i(vsense_ib_leak0) i(vsense_ib_schmitt0) i(vsense_ib_oneshot0) i(vsense_ib_tail1) i(vsense_ib_leak1) i(vsense_ib_schmitt1) i(vsense_ib_oneshot1) i(vsense_ib_tail2) i(vsense_ib_leak2) i(vsense_ib_schmitt2) i(vsense_ib_oneshot2) i(vsense_ib_tail3) i(vsense_ib_leak3) i(vsense_ib_schmitt3) i(vsense_ib_oneshot3)

* record this run's CPU seconds; ngspice reads commas and > itself, hence -o twice and tee
shell ps -o times -o args -C ngspice | tee ngspice_cpu.txt
.endc
.end
