# Watnel tile start-up deck writer

import sys
from pathlib import Path

CHANNELS = range(4)
OUTPUTS = ("ib_tail", "ib_leak", "ib_schmitt", "ib_oneshot")

HEADER = """Watnel tile start-up
* Written by benches/make_tile_startup.py.

* The reference and four taps, each tap's outputs through sense sources into
* copies of its clients' diodes, as the slices load them.
.param range = 1
.param ramp = 10u

* supply ramp, with the trim pins tied to it (code 13) and RANGE following it
Vsupply vdd 0 DC {vdd} PWL(0 0 {ramp} {vdd})
Vrange range_drive 0 DC {vdd*range} PWL(0 0 {ramp} {vdd*range})
Rrange range_drive range 1k
Rtrim3 vdd trim3 1k
Rtrim2 vdd trim2 1k
Rtrim0 vdd trim0 1k
Rtrim4 trim4 0 1k
Rtrim1 trim1 0 1k
Xbias vdd 0 trim4 trim3 trim2 trim1 trim0 nbias ncasc watnel_bias
"""

TAP = """
* tap {k}
Xtap{k} vdd 0 range nbias ncasc ib_tail{k} ib_leak{k} ib_schmitt{k} ib_oneshot{k} watnel_tap
Vsense_ib_tail{k} tail_diode{k} ib_tail{k} 0
XMTAILA{k} tail_mid{k} tail_diode{k} vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTAILB{k} tail_diode{k} tail_diode{k} tail_mid{k} vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vsense_ib_leak{k} ib_leak{k} leak_diode{k} 0
{leak}
Vsense_ib_schmitt{k} ib_schmitt{k} schmitt_diode{k} 0
XMSCHMITT{k} schmitt_diode{k} schmitt_diode{k} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vsense_ib_oneshot{k} ib_oneshot{k} oneshot_diode{k} 0
XMONESHOT{k} oneshot_diode{k} oneshot_diode{k} 0 0 sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_ib_tail{k} ib_tail{k} 0 20f
Cw_ib_leak{k} ib_leak{k} 0 20f
Cw_ib_schmitt{k} ib_schmitt{k} 0 20f
Cw_ib_oneshot{k} ib_oneshot{k} 0 20f
"""

LEAK = ("XMLEAK{k}_{n} leak_diode{k} leak_diode{k} 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=15 ad=0.435 as=0.435 "
        "pd=3.58 ps=3.58")

BAND = """
* {band} range{first}
{setup}op
let ramp_end_fast = 10e-6
let ramp_end_slow = 1e-3
print {currents} ramp_end_fast ramp_end_slow > tile_startup_target_{band}.txt
tran 1u 10.01m 0 20u uic
wrdata tile_startup_fast_{band}.txt {currents}
alterparam ramp = 1m
reset
tran 1u 11m 0 20u uic
wrdata tile_startup_slow_{band}.txt {currents}
"""


def deck():
    currents = " ".join(f"i(vsense_{output}{k})" for k in CHANNELS for output in OUTPUTS)
    text = HEADER
    for k in CHANNELS:
        leak = "\n".join(LEAK.format(k=k, n=n) for n in range(1, 11))
        text += TAP.format(k=k, leak=leak)
    text += "\n.nodeset v(xbias.ngate)=0.46 v(xbias.pgate)={vdd-0.34}\n.options method=gear\n"
    text += f"\n.control\nset wr_singlescale\nset wr_vecnames\nsave {currents}\n"
    text += BAND.format(band="high", first=": settled currents from the operating point, then 10 us and 1 ms ramps",
                        setup="", currents=currents)
    text += BAND.format(band="low", first="", setup="alterparam range = 0\nalterparam ramp = 10u\nreset\n",
                        currents=currents)
    text += ("\n* record this run's CPU seconds; ngspice reads commas and > itself, hence -o twice and tee\n"
             "shell ps -o times -o args -C ngspice | tee ngspice_cpu.txt\n.endc\n.end\n")
    return text


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "benches/tile_startup.sp")
    target.write_text(deck())
    print(f"wrote {target}")
