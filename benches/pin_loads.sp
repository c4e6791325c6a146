Watnel pin loads
* Current that VIN sources and VINT draws with VIN at 0 V, far below the
* intercept, where the pair's source forward-biases the VIN wells.
.param vint = 0.55

* supply, intercept and sensor at 0 V
Vsupply vdd 0 {vdd}
Vintercept vint 0 {vint}
Vsensor sensor 0 0
Rsensor sensor vin 100k

* high range, code 13
Vrange range 0 {vdd}
.include $ROOT/benches/held_core.spice
Vhold vmem 0 {vdd/2}
.options abstol=1e-15

.control
op
let vin_source_na = i(vsensor) * 1e9
let vint_draw_pa = -i(vintercept) * 1e12
print vin_source_na vint_draw_pa
.endc
.end
