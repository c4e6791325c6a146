* Watnel afferent channel
.subckt watnel VDD VSS VIN VINT RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SPIKE

* blocks
xbias VDD VSS RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ib_tail ib_leak ib_schmitt ib_oneshot watnel_bias
xshaper VDD VSS VIN VINT ib_tail RANGE imem watnel_shaper
xmembrane VDD VSS imem ib_leak reset vmem watnel_membrane
xschmitt VDD VSS vmem ib_schmitt fire watnel_schmitt
xoneshot VDD VSS fire ib_oneshot reset SPIKE watnel_oneshot

* estimated wire loads of the blocks not drawn yet
* The bias lines run across the channel, and vmem, reset and fire span the
* membrane capacitor. These are removed once the channel is drawn and extracted.
* ib_tail runs only between the drawn bias block and the drawn shaper, whose
* extracted layouts carry its metal, so it has no estimate here.
Cw_ib_leak ib_leak VSS 20f
Cw_ib_schmitt ib_schmitt VSS 20f
Cw_ib_oneshot ib_oneshot VSS 20f
Cw_imem imem VSS 10f
Cw_vmem vmem VSS 15f
Cw_reset reset VSS 15f
Cw_fire fire VSS 10f
.ends watnel
