* Held bias block, shaper and membrane
* Code 13, the membrane's reset held off, and the Schmitt and one-shot bias lines
* loaded by copies of their client diodes. The deck gives the supply, VIN, VINT,
* RANGE and what holds vmem.
Vtrim4 trim4 0 0
Vtrim3 trim3 0 {vdd}
Vtrim2 trim2 0 {vdd}
Vtrim1 trim1 0 0
Vtrim0 trim0 0 {vdd}
Xbias vdd 0 trim4 trim3 trim2 trim1 trim0 nbias ncasc watnel_bias
Xtap vdd 0 range nbias ncasc ib_tail ib_leak ib_schmitt ib_oneshot watnel_tap
Xshaper vdd 0 vin vint ib_tail range imem watnel_shaper
Xmembrane vdd 0 imem ib_leak reset vmem watnel_membrane
Vreset reset 0 0
XMSCHMITT ib_schmitt ib_schmitt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMONESHOT ib_oneshot ib_oneshot 0 0 sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
