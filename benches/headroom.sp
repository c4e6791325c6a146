Watnel shaper headroom
.param vint = 0.8

* supply, input and bias at the nominal code 13, high range
Vsupply vdd 0 {vdd}
Vintercept vint 0 {vint}
Vsensor vin 0 {vint + 0.3}
Vrange range 0 {vdd}
Vtrim4 trim4 0 0
Vtrim3 trim3 0 {vdd}
Vtrim2 trim2 0 {vdd}
Vtrim1 trim1 0 0
Vtrim0 trim0 0 {vdd}
Xbias vdd 0 trim4 trim3 trim2 trim1 trim0 nbias ncasc watnel_bias
Xtap vdd 0 range nbias ncasc ib_tail ib_leak ib_schmitt ib_oneshot watnel_tap

* shaper into the membrane, which is held below its threshold
Xshaper vdd 0 vin vint ib_tail range imem watnel_shaper
Vimem imem imem_membrane 0
Xmembrane vdd 0 imem_membrane ib_leak reset vmem watnel_membrane
Vreset reset 0 0
Vmem vmem_hold 0 0.9
Rmem vmem vmem_hold 1
XMDIODE1 ib_schmitt ib_schmitt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDIODE2 ib_oneshot ib_oneshot 0 0 sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58

.control
* full scale: tail source and the conducting VINT-side device
op
let tail_vds_v = v(vdd) - v(xshaper.tail)
let pair_vsd_fs_v = v(xshaper.tail) - v(xshaper.dref)
let source_over_well_v = v(xshaper.tail) - v(vint)
let imem_fs_na = -i(Vimem) * 1e9
print tail_vds_v pair_vsd_fs_v source_over_well_v imem_fs_na

* intercept: the VIN-side device carries half the tail
alter vsensor dc = {vint}
op
let input_vsd_v = v(xshaper.tail) - v(xshaper.din)
print input_vsd_v
.endc
.end
