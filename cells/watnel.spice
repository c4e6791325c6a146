* Watnel afferent channel
.subckt watnel VDD VSS VIN VINT RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SPIKE

* reference and one slice
xbias VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 nbias ncasc watnel_bias
xslice VDD VSS VIN VINT RANGE nbias ncasc SPIKE watnel_slice

.ends watnel
