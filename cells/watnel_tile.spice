* Watnel afferent tile
.subckt watnel_tile VDD VSS RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VIN0 VIN1 VIN2 VIN3 VINT0 VINT1 VINT2 VINT3
+ SPIKE0 SPIKE1 SPIKE2 SPIKE3

* one reference and trim for four slices
xbias VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 nbias ncasc watnel_bias

* slices on the shared lines
xslice0 VDD VSS VIN0 VINT0 RANGE nbias ncasc SPIKE0 watnel_slice
xslice1 VDD VSS VIN1 VINT1 RANGE nbias ncasc SPIKE1 watnel_slice
xslice2 VDD VSS VIN2 VINT2 RANGE nbias ncasc SPIKE2 watnel_slice
xslice3 VDD VSS VIN3 VINT3 RANGE nbias ncasc SPIKE3 watnel_slice

.ends watnel_tile
