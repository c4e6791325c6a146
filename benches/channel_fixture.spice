* Watnel channel fixture

* supply and sensor
* The channel powers up from a 10 us supply ramp with the sensor 100 mV below the
* intercept, and the sensor steps to its input at input_step. An operating point
* can leave the one-shot's latch at its metastable point, and only the channel's
* top-level nets are known here, so the run starts from power-up instead.
Vsupply vdd 0 PWL(0 0 {ramp} {vdd})
Vsensor sensor 0 PWL(0 {vint - 0.1} {input_step} {vint - 0.1} {input_step + 10n} {vint + vin_offset})
Rsensor sensor vin 100k
Vintercept vint 0 {vint}

* channel
Xdut vdd 0 vin vint range trim4 trim3 trim2 trim1 trim0 spike watnel

* spike load: an inverter sized as sky130_fd_sc_hd__inv_1 plus 5 fF, on its own supply
Vload vload 0 {vdd}
XMLOADP spike_b spike vload vload sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XMLOADN spike_b spike 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
Cload spike 0 5f
