Watnel bias tap function

* master current at code 0, 13 and 31 of the trim
.param imaster = 20n
.param imaster_low = 12.2n
.param imaster_high = 30.8n
.csparam imaster_low = {imaster_low}
.csparam imaster_high = {imaster_high}
.csparam supply = {vdd}

Vsupply vdd 0 {vdd}
Vrange range 0 {vdd}

* master copy as in the bias block, fed as the trim legs feed it
Imaster vdd master_in {imaster}
Rmaster vdd master_in 1T
Vsense_master master_in ncasc 0
XMC0 ncasc ncasc nbias 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC1 ncasc ncasc nbias 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 ncasc ncasc nbias 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC3 ncasc ncasc nbias 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC4 ncasc ncasc nbias 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC5 ncasc ncasc nbias 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC6 ncasc ncasc nbias 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC7 ncasc ncasc nbias 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC8 ncasc ncasc nbias 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC9 ncasc ncasc nbias 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_nbias nbias 0 50f
Cw_ncasc ncasc 0 50f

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

* tap outputs as the clients see them
Cw_ib_tail ib_tail 0 20f
Cw_ib_leak ib_leak 0 20f
Cw_ib_schmitt ib_schmitt 0 20f
Cw_ib_oneshot ib_oneshot 0 20f

.options abstol=1e-15

.control
* master current nominal
alter vrange dc = $&supply
op
print i(vsense_master) i(vsense_ib_tail) i(vsense_ib_leak) i(vsense_ib_schmitt) i(vsense_ib_oneshot) > nominal_high.txt
alter vrange dc = 0
op
print i(vsense_master) i(vsense_ib_tail) i(vsense_ib_leak) i(vsense_ib_schmitt) i(vsense_ib_oneshot) > nominal_low.txt

* master current low
alter imaster dc = $&imaster_low
alter vrange dc = $&supply
op
print i(vsense_master) i(vsense_ib_tail) i(vsense_ib_leak) i(vsense_ib_schmitt) i(vsense_ib_oneshot) > low_high.txt
alter vrange dc = 0
op
print i(vsense_master) i(vsense_ib_tail) i(vsense_ib_leak) i(vsense_ib_schmitt) i(vsense_ib_oneshot) > low_low.txt

* master current high
alter imaster dc = $&imaster_high
alter vrange dc = $&supply
op
print i(vsense_master) i(vsense_ib_tail) i(vsense_ib_leak) i(vsense_ib_schmitt) i(vsense_ib_oneshot) > high_high.txt
alter vrange dc = 0
op
print i(vsense_master) i(vsense_ib_tail) i(vsense_ib_leak) i(vsense_ib_schmitt) i(vsense_ib_oneshot) > high_low.txt

* record this run's CPU seconds; ngspice reads commas and > itself, hence -o twice and tee
shell ps -o times -o args -C ngspice | tee ngspice_cpu.txt
.endc
.end
