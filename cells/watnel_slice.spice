* Watnel channel slice
.subckt watnel_slice vdd vss vin vint range nbias ncasc spike

* blocks
xtap vdd vss range nbias ncasc ib_tail ib_leak ib_schmitt ib_oneshot watnel_tap
xshaper vdd vss vin vint ib_tail range imem watnel_shaper
xmembrane vdd vss imem ib_leak reset vmem watnel_membrane
xschmitt vdd vss vmem ib_schmitt fire watnel_schmitt
xoneshot vdd vss fire ib_oneshot reset spike watnel_oneshot

.ends watnel_slice
