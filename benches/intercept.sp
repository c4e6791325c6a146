Watnel intercept
.param vint = 0.55

* supply, intercept and sensor with a sweep offset
Vsupply vdd 0 {vdd}
Vintercept vint 0 {vint}
Vsensor sensor 0 {vint}
Vsweep sensor_swept sensor 0
Rsensor sensor_swept vin 100k

* high range at the nominal code 13
Vrange range 0 {vdd}
Vtrim4 trim4 0 0
Vtrim3 trim3 0 {vdd}
Vtrim2 trim2 0 {vdd}
Vtrim1 trim1 0 0
Vtrim0 trim0 0 {vdd}

* bias, shaper and membrane with the reset held off
Xbias vdd 0 range trim4 trim3 trim2 trim1 trim0 ib_tail ib_leak ib_schmitt ib_oneshot watnel_bias
Xshaper vdd 0 vin vint ib_tail range imem watnel_shaper
Xmembrane vdd 0 imem ib_leak reset vmem watnel_membrane
Vreset reset 0 0
XMSCHMITT ib_schmitt ib_schmitt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMONESHOT ib_oneshot ib_oneshot 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* membrane held at VDD/2: its DC level crosses VDD/2 where this current changes sign
Vhold vmem 0 {vdd/2}

.control
set wr_singlescale
set wr_vecnames
dc Vsweep -0.1 0.15 2m
let inet = i(vhold)
wrdata intercept.txt v(vin) v(vint) v(vdd) inet
.endc
.end
