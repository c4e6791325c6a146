Watnel reference start-up
.param ramp = 10u

.param range = 1

* supply ramp, with the trim pins tied to it (code 13) and RANGE following it in the high range
Vsupply vdd 0 DC {vdd} PWL(0 0 {ramp} {vdd})
Vrange range_drive 0 DC {vdd*range} PWL(0 0 {ramp} {vdd*range})
Rrange range_drive range 1k
Rtrim3 vdd trim3 1k
Rtrim2 vdd trim2 1k
Rtrim0 vdd trim0 1k
Rtrim4 trim4 0 1k
Rtrim1 trim1 0 1k
Xbias vdd 0 trim4 trim3 trim2 trim1 trim0 nbias ncasc watnel_bias
Xtap vdd 0 range nbias ncasc ib_tail ib_leak ib_schmitt ib_oneshot watnel_tap

* client diodes behind sense sources
Vsense_ib_tail tail_diode ib_tail 0
XMTAILA tail_mid tail_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTAILB tail_diode tail_diode tail_mid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vsense_ib_leak ib_leak leak_diode 0
XMLEAK1 leak_diode leak_diode 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK2 leak_diode leak_diode 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK3 leak_diode leak_diode 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK4 leak_diode leak_diode 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK5 leak_diode leak_diode 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK6 leak_diode leak_diode 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK7 leak_diode leak_diode 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK8 leak_diode leak_diode 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK9 leak_diode leak_diode 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLEAK10 leak_diode leak_diode 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Vsense_ib_schmitt ib_schmitt schmitt_diode 0
XMSCHMITT schmitt_diode schmitt_diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vsense_ib_oneshot ib_oneshot oneshot_diode 0
XMONESHOT oneshot_diode oneshot_diode 0 0 sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58

* bias lines as in the channel
Cw_ib_tail ib_tail 0 20f
Cw_ib_leak ib_leak 0 20f
Cw_ib_schmitt ib_schmitt 0 20f
Cw_ib_oneshot ib_oneshot 0 20f

.nodeset v(xbias.ngate)=0.46 v(xbias.pgate)={vdd-0.34}
.options method=gear

.control
set wr_singlescale
set wr_vecnames
save i(vsense_ib_tail) i(vsense_ib_leak) i(vsense_ib_schmitt) i(vsense_ib_oneshot)

* high range: settled currents from the operating point, then 10 us and 1 ms ramps from zero
op
let ramp_end_fast = 10e-6
let ramp_end_slow = 1e-3
print i(vsense_ib_tail) i(vsense_ib_leak) i(vsense_ib_schmitt) i(vsense_ib_oneshot) ramp_end_fast ramp_end_slow > startup_target_high.txt
tran 1u 10.01m 0 20u uic
wrdata startup_fast_high.txt i(vsense_ib_tail) i(vsense_ib_leak) i(vsense_ib_schmitt) i(vsense_ib_oneshot)
alterparam ramp = 1m
reset
tran 1u 11m 0 20u uic
wrdata startup_slow_high.txt i(vsense_ib_tail) i(vsense_ib_leak) i(vsense_ib_schmitt) i(vsense_ib_oneshot)

* low range, where the leak output settles last
alterparam range = 0
alterparam ramp = 10u
reset
op
let ramp_end_fast = 10e-6
let ramp_end_slow = 1e-3
print i(vsense_ib_tail) i(vsense_ib_leak) i(vsense_ib_schmitt) i(vsense_ib_oneshot) ramp_end_fast ramp_end_slow > startup_target_low.txt
tran 1u 10.01m 0 20u uic
wrdata startup_fast_low.txt i(vsense_ib_tail) i(vsense_ib_leak) i(vsense_ib_schmitt) i(vsense_ib_oneshot)
alterparam ramp = 1m
reset
tran 1u 11m 0 20u uic
wrdata startup_slow_low.txt i(vsense_ib_tail) i(vsense_ib_leak) i(vsense_ib_schmitt) i(vsense_ib_oneshot)

* record this run's CPU seconds; ngspice reads commas and > itself, hence -o twice and tee
shell ps -o times -o args -C ngspice | tee ngspice_cpu.txt
.endc
.end
