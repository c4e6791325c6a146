Watnel membrane function
.param range_scale = 1
.param imem_fs = {3.8n / range_scale}
.param leak_bias = {2n / range_scale}

* timeline: hold from 0.5 V, one spike-width reset, charge, then a reset of the charged membrane
.param spike_width = 190u
.param hold_end = {20m * range_scale}
.param release = {hold_end + spike_width}
.param discharge_on = {release + 6m * range_scale}
.param discharge_off = {discharge_on + spike_width}
.param run_end = {discharge_off + 30u}
.csparam run_end = {run_end}

Vsupply vdd 0 {vdd}

* shaper output: a cascoded sink, off during the hold
Iinput imem_source 0 PWL(0 0 {hold_end} 0 {hold_end + 1u} {imem_fs})
Rinput imem_source 0 1T
Vsense_imem imem imem_source 0
Cw_imem imem 0 20f

* leak bias pushed in by the bias block's cascoded mirror
Ileak vdd ib_leak_source {leak_bias}
Rleak vdd ib_leak_source 1T
Vsense_ib_leak ib_leak_source ib_leak 0
Cw_ib_leak ib_leak 0 20f

* one-shot reset driver, 10 ns edges through its output resistance
Vreset reset_drive 0 PWL(0 0 {hold_end} 0 {hold_end + 10n} {vdd} {release} {vdd} {release + 10n} 0
+ {discharge_on} 0 {discharge_on + 10n} {vdd} {discharge_off} {vdd} {discharge_off + 10n} 0)
Rreset reset_drive reset 5k

Xmembrane vdd 0 imem ib_leak reset vmem watnel_membrane

* threshold trigger input pair with its drain on the supply and its source on ground,
* the largest gate load that the pair can present
XMI1 vdd vmem input 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2 input vmem 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_vmem vmem 0 20f

.options method=gear

* start the hold from 0.5 V
.ic v(vmem)=0.5

.control
set wr_singlescale
set wr_vecnames
save v(vmem) v(reset) v(vdd) i(vsense_imem) i(vsense_ib_leak)

* high range
let stop = run_end
tran 1u $&stop 0 10u
wrdata membrane_high.txt v(vmem) v(reset) v(vdd) i(vsense_imem) i(vsense_ib_leak)

* low range, a tenth of both currents and ten times the hold and charge
alterparam range_scale = 10
reset
let stop = run_end
tran 10u $&stop 0 100u
wrdata membrane_low.txt v(vmem) v(reset) v(vdd) i(vsense_imem) i(vsense_ib_leak)

* record this run's CPU seconds; ngspice reads commas and > itself, hence -o twice and tee
shell ps -o times -o args -C ngspice | tee ngspice_cpu.txt
.endc
.end
