* Watnel range and trim pins

* range and trim pins through 1 kohm, 10 ns edges 10 us after the supply ramp
.param trim_b4 = {floor(trim/16)}
.param trim_b3 = {floor(trim/8) - 2*floor(trim/16)}
.param trim_b2 = {floor(trim/4) - 2*floor(trim/8)}
.param trim_b1 = {floor(trim/2) - 2*floor(trim/4)}
.param trim_b0 = {trim - 2*floor(trim/2)}
Vrange range_drive 0 PWL(0 0 {ramp + 10u} 0 {ramp + 10.01u} {vdd*range})
Vtrim4 trim4_drive 0 PWL(0 0 {ramp + 10u} 0 {ramp + 10.01u} {vdd*trim_b4})
Vtrim3 trim3_drive 0 PWL(0 0 {ramp + 10u} 0 {ramp + 10.01u} {vdd*trim_b3})
Vtrim2 trim2_drive 0 PWL(0 0 {ramp + 10u} 0 {ramp + 10.01u} {vdd*trim_b2})
Vtrim1 trim1_drive 0 PWL(0 0 {ramp + 10u} 0 {ramp + 10.01u} {vdd*trim_b1})
Vtrim0 trim0_drive 0 PWL(0 0 {ramp + 10u} 0 {ramp + 10.01u} {vdd*trim_b0})
Rrange range_drive range 1k
Rtrim4 trim4_drive trim4 1k
Rtrim3 trim3_drive trim3 1k
Rtrim2 trim2_drive trim2 1k
Rtrim1 trim1_drive trim1 1k
Rtrim0 trim0_drive trim0 1k
