Watnel one-shot function
.param ramp = 10u
.param edge = 300n
.param high = 5u

* supply from a 10 us ramp
* The ramp is written in 20 segments, so the solver steps at most 0.5 us while the latch
* resolves. Over one 10 us segment it steps across the regeneration and holds the latch at
* its metastable point (fast_hot), which a 100 ns step does not show.
Vsupply vdd 0 PWL(0 0
+ {1*ramp/20} {1*vdd/20} {2*ramp/20} {2*vdd/20} {3*ramp/20} {3*vdd/20} {4*ramp/20} {4*vdd/20} {5*ramp/20} {5*vdd/20}
+ {6*ramp/20} {6*vdd/20} {7*ramp/20} {7*vdd/20} {8*ramp/20} {8*vdd/20} {9*ramp/20} {9*vdd/20} {10*ramp/20} {10*vdd/20}
+ {11*ramp/20} {11*vdd/20} {12*ramp/20} {12*vdd/20} {13*ramp/20} {13*vdd/20} {14*ramp/20} {14*vdd/20} {15*ramp/20} {15*vdd/20}
+ {16*ramp/20} {16*vdd/20} {17*ramp/20} {17*vdd/20} {18*ramp/20} {18*vdd/20} {19*ramp/20} {19*vdd/20} {20*ramp/20} {20*vdd/20})

* bias as the bias block gives it, 1 nA pushed into the diode, rising with the supply
Ibias vdd ib_oneshot PWL(0 0 {ramp} 1n)
Cw_ib_oneshot ib_oneshot 0 20f

* fire as the Schmitt trigger drives it, held high until the membrane empties,
* at 1, 3 and 5 ms, with 300 ns edges
Vfire fire_drive 0 PWL(0 0
+ 1m 0 {1m + edge} {vdd} {1m + edge + high} {vdd} {1m + 2*edge + high} 0
+ 3m 0 {3m + edge} {vdd} {3m + edge + high} {vdd} {3m + 2*edge + high} 0
+ 5m 0 {5m + edge} {vdd} {5m + edge + high} {vdd} {5m + 2*edge + high} 0)
Rfire fire_drive fire 10k

* one-shot
Xoneshot vdd 0 fire ib_oneshot reset spike watnel_oneshot

* reset load: the membrane's reset switch with its drain and source at ground, where its gate
* capacitance is largest, and the wire across the channel
XMRS 0 reset 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cw_reset reset 0 20f

* spike load: an inverter sized as sky130_fd_sc_hd__inv_1 plus 5 fF, on its own supply
Vload vload 0 {vdd}
XMLOADP spike_b spike vload vload sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XMLOADN spike_b spike 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
Cload spike 0 5f

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(fire) v(reset) v(spike) v(spike_b) v(xoneshot.set) v(xoneshot.set_b)

* Keep the step at 10 us or less: a longer step can carry a latch left between its states
* through a whole pulse unseen.
tran 100n 7m 0 10u
wrdata oneshot.txt v(vdd) v(fire) v(reset) v(spike) v(spike_b) v(xoneshot.set) v(xoneshot.set_b)

* record this run's CPU seconds; ngspice reads commas and > itself, hence -o twice and tee
shell ps -o times -o args -C ngspice | tee ngspice_cpu.txt
.endc
.end
