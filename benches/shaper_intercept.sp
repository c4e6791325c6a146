Watnel shaper intercept
.param vint = 0.55

* supply, intercept and sensor with a sweep offset
Vsupply vdd 0 {vdd}
Vintercept vint 0 {vint}
Vsensor sensor 0 {vint}
Vsweep sensor_swept sensor 0
Rsensor sensor_swept vin 100k

* shaper alone, high range, tail current as the bias block gives it at the nominal code
Vrange range 0 {vdd}
Itail ib_tail 0 10n
Xshaper vdd 0 vin vint ib_tail range imem watnel_shaper

* membrane input: a copy of its diode and mirror, held at VDD/2 against a fixed leak
XMPM1A m1mid imem vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=13 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPM1B imem imem m1mid vdd sky130_fd_pr__pfet_01v8 w=3 l=13 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPM2A m2mid imem vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=13 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPM2B imem imem m2mid vdd sky130_fd_pr__pfet_01v8 w=3 l=13 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPCA cmid imem vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=13 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPCB vmem imem cmid vdd sky130_fd_pr__pfet_01v8 w=3 l=13 ad=0.87 as=0.87 pd=6.58 ps=6.58
Ileak vmem 0 0.2n
Vhold vmem 0 {vdd/2}

.control
set wr_singlescale
set wr_vecnames
dc Vsweep -0.1 0.15 2m
let inet = i(vhold)
wrdata intercept.txt v(vin) v(vint) v(vdd) inet

* record this run's CPU seconds; ngspice reads commas and > itself, hence -o twice and tee
shell ps -o times -o args -C ngspice | tee ngspice_cpu.txt
.endc
.end
