* Watnel afferent channel
.subckt watnel VDD VSS VIN VINT RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SPIKE

* blocks
xbias VDD VSS RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ib_tail ib_leak ib_schmitt ib_oneshot watnel_bias
xshaper VDD VSS VIN VINT ib_tail RANGE imem watnel_shaper
xmembrane VDD VSS imem ib_leak reset vmem watnel_membrane
xschmitt VDD VSS vmem ib_schmitt fire watnel_schmitt
xoneshot VDD VSS fire ib_oneshot reset SPIKE watnel_oneshot

.ends watnel
