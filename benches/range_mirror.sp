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

* high range at first, code 13
Vrange range 0 {vdd}
.include $ROOT/benches/held_core.spice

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

* record this run's CPU seconds; ngspice reads commas and > itself, hence -o twice and tee
shell ps -o times -o args -C ngspice | tee ngspice_cpu.txt
.endc
.end
