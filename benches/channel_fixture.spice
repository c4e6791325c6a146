* Watnel channel fixture

* supply and sensor
* The channel powers up from a 10 us supply ramp with the sensor 100 mV below the
* intercept, and the sensor steps to its input at input_step. An operating point
* can leave the one-shot's latch at its metastable point, and only the channel's
* top-level nets are known here, so the run starts from power-up instead.
Vsupply vdd 0 PWL(0 0 10u {vdd})
Vsensor sensor 0 PWL(0 {vint - 0.1} {input_step} {vint - 0.1} {input_step + 10n} {vint + vin_offset})
Rsensor sensor vin 100k
Vintercept vint 0 {vint}

* range and trim pins through 1 kohm, 10 ns edges once the supply is up
.param trim_b4 = {floor(trim/16)}
.param trim_b3 = {floor(trim/8) - 2*floor(trim/16)}
.param trim_b2 = {floor(trim/4) - 2*floor(trim/8)}
.param trim_b1 = {floor(trim/2) - 2*floor(trim/4)}
.param trim_b0 = {trim - 2*floor(trim/2)}
Vrange range_drive 0 PWL(0 0 20u 0 20.01u {vdd*range})
Vtrim4 trim4_drive 0 PWL(0 0 20u 0 20.01u {vdd*trim_b4})
Vtrim3 trim3_drive 0 PWL(0 0 20u 0 20.01u {vdd*trim_b3})
Vtrim2 trim2_drive 0 PWL(0 0 20u 0 20.01u {vdd*trim_b2})
Vtrim1 trim1_drive 0 PWL(0 0 20u 0 20.01u {vdd*trim_b1})
Vtrim0 trim0_drive 0 PWL(0 0 20u 0 20.01u {vdd*trim_b0})
Rrange range_drive range 1k
Rtrim4 trim4_drive trim4 1k
Rtrim3 trim3_drive trim3 1k
Rtrim2 trim2_drive trim2 1k
Rtrim1 trim1_drive trim1 1k
Rtrim0 trim0_drive trim0 1k

* channel
Xdut vdd 0 vin vint range trim4 trim3 trim2 trim1 trim0 spike watnel

* spike load: an inverter sized as sky130_fd_sc_hd__inv_1 plus 5 fF, on its own supply
Vload vload 0 {vdd}
XMLOADP spike_b spike vload vload sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XMLOADN spike_b spike 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
Cload spike 0 5f
