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

* bias, shaper and membrane with the reset held off, loaded by the rest
Xbias vdd 0 range trim4 trim3 trim2 trim1 trim0 ib_tail ib_leak ib_schmitt ib_oneshot watnel_bias
Xshaper vdd 0 vin vint ib_tail imem watnel_shaper
Xmembrane vdd 0 imem ib_leak reset vmem watnel_membrane
Xschmitt vdd 0 vmem ib_schmitt fire watnel_schmitt
Xoneshot vdd 0 fire ib_oneshot reset_unused spike watnel_oneshot
Vreset reset 0 0

.control
set wr_singlescale
set wr_vecnames
dc Vsweep -0.1 0.1 0.25m
wrdata intercept.txt v(vin) v(vint) v(vdd) v(vmem)
.endc
.end
