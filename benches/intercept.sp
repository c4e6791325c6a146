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
.include $ROOT/benches/held_core.spice

* membrane held at VDD/2: its DC level crosses VDD/2 where this current changes sign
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
