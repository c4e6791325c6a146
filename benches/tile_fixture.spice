* Watnel tile fixture

* supply, ramped over ramp from zero
Vsupply vdd 0 PWL(0 0 {ramp} {vdd})

* sensors and intercepts, one of each per channel
* Each sensor sits 50 mV below its intercept from power-up, so every run checks
* that the tile comes up silent, and steps to its own input at its own time.
Vsensor0 sensor0 0 PWL(0 {vint0 - 0.05} {step0} {vint0 - 0.05} {step0 + 10n} {vint0 + offset0})
Vsensor1 sensor1 0 PWL(0 {vint1 - 0.05} {step1} {vint1 - 0.05} {step1 + 10n} {vint1 + offset1})
Vsensor2 sensor2 0 PWL(0 {vint2 - 0.05} {step2} {vint2 - 0.05} {step2 + 10n} {vint2 + offset2})
Vsensor3 sensor3 0 PWL(0 {vint3 - 0.05} {step3} {vint3 - 0.05} {step3 + 10n} {vint3 + offset3})
Rsensor0 sensor0 vin0 100k
Rsensor1 sensor1 vin1 100k
Rsensor2 sensor2 vin2 100k
Rsensor3 sensor3 vin3 100k
Vintercept0 vint0 0 {vint0}
Vintercept1 vint1 0 {vint1}
Vintercept2 vint2 0 {vint2}
Vintercept3 vint3 0 {vint3}

* tile
Xdut vdd 0 range trim4 trim3 trim2 trim1 trim0 vin0 vin1 vin2 vin3 vint0 vint1 vint2 vint3
+ spike0 spike1 spike2 spike3 watnel_tile

* spike loads: an inverter sized as sky130_fd_sc_hd__inv_1 plus 5 fF each, on their own supply
Vload vload 0 {vdd}
XMLOADP0 spike_b0 spike0 vload vload sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XMLOADN0 spike_b0 spike0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
Cload0 spike0 0 5f
XMLOADP1 spike_b1 spike1 vload vload sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XMLOADN1 spike_b1 spike1 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
Cload1 spike1 0 5f
XMLOADP2 spike_b2 spike2 vload vload sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XMLOADN2 spike_b2 spike2 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
Cload2 spike2 0 5f
XMLOADP3 spike_b3 spike3 vload vload sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XMLOADN3 spike_b3 spike3 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
Cload3 spike3 0 5f
