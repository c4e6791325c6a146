Watnel Schmitt thresholds
.param vint = 0.55

* supply and bias at the nominal code 13, high range
Vsupply vdd 0 {vdd}
Vrange range 0 {vdd}
Vtrim4 trim4 0 0
Vtrim3 trim3 0 {vdd}
Vtrim2 trim2 0 {vdd}
Vtrim1 trim1 0 0
Vtrim0 trim0 0 {vdd}
Xbias vdd 0 trim4 trim3 trim2 trim1 trim0 nbias ncasc watnel_bias
Xtap vdd 0 range nbias ncasc ib_tail ib_leak ib_schmitt ib_oneshot watnel_tap
Vtail ib_tail_load 0 {vdd - 0.5}
Rtail ib_tail_load ib_tail 1
XMLEAK ib_leak ib_leak 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* membrane ramp, 0 to 1.4 V and back at 0.35 V/ms, after the bias settles
Vmem vmem 0 PWL(0 0 2m 0 6m 1.4 10m 0)

* Schmitt loaded by the one-shot
Xschmitt vdd 0 vmem ib_schmitt fire watnel_schmitt
Xoneshot vdd 0 fire ib_oneshot reset spike watnel_oneshot
Creset reset 0 50f

.control
set wr_singlescale
set wr_vecnames
save v(vmem) v(fire) v(vdd)
tran 1u 10m 0 2u
wrdata schmitt.txt v(vmem) v(fire) v(vdd)
.endc
.end
