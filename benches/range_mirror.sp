Watnel range mirror
* Net membrane current at full scale in each range, untrimmed, and their ratio.
* The rate ratio follows it, lowered by the spike width, so its spread over
* mismatch samples is the spread of range_ratio on one die.
.param vint = 0.55

* supply, intercept and sensor at full scale
Vsupply vdd 0 {vdd}
Vintercept vint 0 {vint}
Vsensor sensor 0 {vint+0.3}
Rsensor sensor vin 100k

* nominal code 13, range switched in the control block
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

* membrane held at VDD/2, mid-way up its charge
Vhold vmem 0 {vdd/2}
.options abstol=1e-14

.control
op
let inet_high = i(vhold)
alter vrange dc = 0
op
let inet_low = i(vhold)
let inet_high = op1.inet_high
let net_high_na = inet_high * 1e9
let net_low_na = inet_low * 1e9
let range_current_ratio = inet_high / inet_low
print net_high_na net_low_na range_current_ratio
.endc
.end
