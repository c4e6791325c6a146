* Watnel bias tap
.subckt watnel_tap vdd vss range nbias ncasc ib_tail ib_leak ib_schmitt ib_oneshot

* tail sink, five units in both ranges
* Units W=4 L=16, the master's unit: the W/L of the earlier 2/8 ones with four times
* the area, so the tail sink spreads about 0.5% between taps.
XTC0 ib_tail ncasc tailmid vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XT0 tailmid nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output unit, 2 nA
XTC1 ib_tail ncasc tailmid vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XT1 tailmid nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output unit, 2 nA
XTC2 ib_tail ncasc tailmid vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XT2 tailmid nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output unit, 2 nA
XTC3 ib_tail ncasc tailmid vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XT3 tailmid nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output unit, 2 nA
XTC4 ib_tail ncasc tailmid vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XT4 tailmid nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output unit, 2 nA

* NMOS to PMOS turn, one unit
XCC pcascode ncasc turnmid vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XC0 turnmid nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output unit, 2 nA

* PMOS diode, ten units under ten cascode units
XDC0 pcascode pcascode pmirror vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XDC1 pcascode pcascode pmirror vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XDC2 pcascode pcascode pmirror vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XDC3 pcascode pcascode pmirror vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XDC4 pcascode pcascode pmirror vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XDC5 pcascode pcascode pmirror vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XDC6 pcascode pcascode pmirror vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XDC7 pcascode pcascode pmirror vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XDC8 pcascode pcascode pmirror vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XDC9 pcascode pcascode pmirror vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each diode unit
XD0 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XD1 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XD2 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XD3 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XD4 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XD5 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XD6 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XD7 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XD8 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XD9 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit

* leak source, one unit fixed and nine switched by range
XLC0 ib_leak pcascode leakmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit for the fixed output unit
XL0 leakmid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit, 0.2 nA; narrow and long so V_SG stays above 100 mV when fast and hot
XLC1 leakhigh pcascode leaknine vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XLC2 leakhigh pcascode leaknine vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XLC3 leakhigh pcascode leaknine vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XLC4 leakhigh pcascode leaknine vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XLC5 leakhigh pcascode leaknine vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XLC6 leakhigh pcascode leaknine vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XLC7 leakhigh pcascode leaknine vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XLC8 leakhigh pcascode leaknine vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XLC9 leakhigh pcascode leaknine vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XL1 leaknine pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XL2 leaknine pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XL3 leaknine pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XL4 leaknine pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XL5 leaknine pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XL6 leaknine pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XL7 leaknine pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XL8 leaknine pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XL9 leaknine pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XLSW leakhigh range ib_leak vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long: leaks little when off

* Schmitt source, ten units
XSC0 ib_schmitt pcascode schmittmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XSC1 ib_schmitt pcascode schmittmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XSC2 ib_schmitt pcascode schmittmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XSC3 ib_schmitt pcascode schmittmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XSC4 ib_schmitt pcascode schmittmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XSC5 ib_schmitt pcascode schmittmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XSC6 ib_schmitt pcascode schmittmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XSC7 ib_schmitt pcascode schmittmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XSC8 ib_schmitt pcascode schmittmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XSC9 ib_schmitt pcascode schmittmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XS0 schmittmid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XS1 schmittmid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XS2 schmittmid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XS3 schmittmid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XS4 schmittmid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XS5 schmittmid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XS6 schmittmid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XS7 schmittmid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XS8 schmittmid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XS9 schmittmid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit

* one-shot source, five units
XOC0 ib_oneshot pcascode oneshotmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XOC1 ib_oneshot pcascode oneshotmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XOC2 ib_oneshot pcascode oneshotmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XOC3 ib_oneshot pcascode oneshotmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XOC4 ib_oneshot pcascode oneshotmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, one for each output unit
XO0 oneshotmid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XO1 oneshotmid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XO2 oneshotmid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XO3 oneshotmid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit
XO4 oneshotmid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output unit

.ends watnel_tap
