# Watnel

Watnel is a leaky integrate-and-fire afferent channel for the tactile front end of a prosthetic-hand controller chip, built in SKY130 from sky130_fd_pr devices. It turns the voltage of one mechanoreceptor (VIN) into digital spikes (SPIKE). The channel stays silent while VIN is below the intercept set on VINT (0.3 to 0.8 V) and fires at a rate that rises with VIN − VINT up to full scale, 300 mV above the intercept. RANGE selects the high range (354 Hz at full scale) or the low range (a tenth of the membrane current), and TRIM4..TRIM0 trim every bias current once per die. The intercept-shaping stage is a well-input PMOS pair that steers its tail through the body effect over the whole 300 mV, with a rectifying load that passes current to the membrane only above the intercept. The reference (watnel_bias) drives two NMOS lines, and a tap in each channel's slice turns them into that channel's own bias currents, so the afferent tile that the array is built from can share one reference between four slices. The whole channel runs the high range at full scale on about 193 nW, and a Python model built from block benches predicts its rate within 1.5% of full scale at every corner.

```
                              TRIM4..TRIM0
                                   |
                           +-------v-------+
                           |  watnel_bias  |   beta multiplier, start-up, trim, NMOS master
                           +---+-------+---+
                         nbias |       | ncasc
 . . . . . . . . . . . . . . . | . . . | . . . . . . . . . . . . . . . . . . . . . . watnel_slice
 .                         +---v-------v---+                                                 .
 .  RANGE ---------------->|   watnel_tap  |   turn to its own PMOS diode, output mirrors    .
 .                         +-+----+----+-+-+                                                 .
 .                   ib_tail |    |    | | ib_schmitt, ib_oneshot                            .
 .                           |    |    | +--------------------+------------------+           .
 .                           |    |    ib_leak                |                  |           .
 .                           v    +------v                    v                  v           .
 .  VIN --100 kohm--> +--------+  imem  +----------+ vmem +---------+ fire +---------+       .
 .                    | shaper |------->| membrane |----->| schmitt |----->| oneshot |-----------> SPIKE
 .  VINT -----------> +--------+        +----------+      +---------+      +----+----+       .
 .  RANGE ---------------^                   ^                                  |            .
 .                                           +-------------- reset -------------+            .
 . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . .
```

## Results

The table below gives every row of the sign-off with its worst figure at each corner, from the last `signoff run` of each configuration in `signoff/`. It is written by `make datasheet`, which writes the same table into the datasheet. Typical is tt, 27 C and 1.8 V, slow_cold is ss, 0 C and 1.62 V with resistors and MIM high, and fast_hot is ff, 70 C and 1.98 V with resistors and MIM low. Every rate is measured after the trim search. In the channel's configuration (`signoff/watnel.toml`) every block is simulated from its extracted layout (capacitance only) under the hand-written top level, and the assembled channel's configuration (`signoff/watnel_channel.toml`) simulates the extracted channel. The limits are the specification's, and tuning_step, range_ratio_centred, spike_pulse and fs_current_vint are the project's own rows.

<!-- begin results: written by python3 -m watnel.datasheet from the last signoff runs -->
| Row | Limit | Unit | typical | slow_cold | fast_hot | Margin | Source | Run |
|---|---|---|---|---|---|---|---|---|
| rate_fs_high_extracted | ≥ 300 and ≤ 408 | Hz | 343.2 to 359.2 | – | – | 12.0% | extracted blocks, hand-written top level | signoff run signoff/watnel.toml |
| rate_fs_high | ≥ 240 and ≤ 520 | Hz | 332.3 to 370.9 | 305.2 to 346.1 | 392.3 to 431.3 | 17.1% | extracted blocks, hand-written top level | signoff run signoff/watnel.toml |
| rate_fs_low | ≥ 30 and ≤ 60 | Hz | 36.22 to 40.76 | 33.2 to 37.88 | 43.27 to 47.91 | 10.7% | extracted blocks, hand-written top level | signoff run signoff/watnel.toml |
| range_ratio | ≥ 8 and ≤ 12 |  | 9.1 to 9.175 | 9.138 to 9.193 | 9.003 to 9.067 | 12.5% | extracted blocks, hand-written top level | signoff run signoff/watnel.toml |
| silent_below_intercept | ≤ 0 |  | 0 | 0 | 0 | – | extracted blocks, hand-written top level | signoff run signoff/watnel.toml |
| intercept_sigma, sigma of 30 mismatch samples | ≤ 15 | mV | 5.276 | – | – | 64.8% | extracted blocks, hand-written top level | signoff run signoff/watnel.toml |
| reference_settling | ≤ 2 | ms | 0.5858 | 1.17 | 0.1294 | 41.5% | extracted blocks, hand-written top level | signoff run signoff/watnel.toml |
| power_high_fs | ≤ 450 | nW | 192.5 | – | – | 57.2% | extracted blocks, hand-written top level | signoff run signoff/watnel.toml |
| model_agreement | ≤ 5 | % | 0.9283 | 0.5335 | 1.482 | 70.4% | model against the extracted blocks | signoff run signoff/watnel.toml |
| function_typical | ≥ 1 |  | 1 | – | – | – | extracted blocks, hand-written top level | signoff run signoff/watnel.toml |
| function_corners | ≥ 1 |  | 1 | 1 | 1 | – | extracted blocks, hand-written top level | signoff run signoff/watnel.toml |
| energy_per_spike (stretch) | ≤ 1.2 | nJ | 0.5486 | – | – | 54.3% | extracted blocks, hand-written top level | signoff run signoff/watnel.toml |
| isi_jitter (stretch) | ≤ 1 | % | 0.1716 | 0.1572 | 0.0846 | 82.8% | extracted blocks, hand-written top level | signoff run signoff/watnel.toml |
| tuning_step | ≥ 5 | % of full scale | 14.04 | 13.11 | 14.79 | 162.1% | extracted blocks, hand-written top level | signoff run signoff/watnel.toml |
| range_ratio_centred | ≥ 8.8 |  | 9.1 | 9.138 | 9.003 | 2.3% | extracted blocks, hand-written top level | signoff run signoff/watnel.toml |
| spike_pulse | ≥ 50 | us | 172.7 | 190.3 | 134.2 | 168.4% | extracted blocks, hand-written top level | signoff run signoff/watnel.toml |
| fs_current_vint | ≤ 3 | % | 2.394 | 2.596 | 2.156 | 13.5% | extracted blocks, hand-written top level | signoff run signoff/watnel.toml |
| rate_fs_high_extracted | ≥ 300 and ≤ 408 | Hz | 342.5 to 357.5 | – | – | 12.4% | extracted channel | signoff run signoff/watnel_channel.toml |
| reference_settling | ≤ 2 | ms | 0.5858 | 1.17 | 0.1294 | 41.5% | extracted block | signoff run signoff/watnel_bias.toml |
| function_corners | ≥ 1 |  | 1 | 1 | 1 | – | extracted block | signoff run signoff/watnel_tap.toml |
| intercept_sigma, sigma of 30 mismatch samples | ≤ 15 | mV | 4.598 | – | – | 69.3% | extracted block | signoff run signoff/watnel_shaper.toml |
| function_corners | ≥ 1 |  | 1 | 1 | 1 | – | extracted block | signoff run signoff/watnel_membrane.toml |
| function_corners | ≥ 1 |  | 1 | 1 | 1 | – | extracted block | signoff run signoff/watnel_schmitt.toml |
| function_corners | ≥ 1 |  | 1 | 1 | 1 | – | extracted block | signoff run signoff/watnel_oneshot.toml |
<!-- end results -->

The Margin column gives the smallest distance of the row's figures to its nearer limit, as a share of that limit, over every corner, supply end and VINT end. Every binding row of the specification keeps at least 10%: the low range at slow_cold, 1.62 V and VINT = 0.8 V is the nearest (33.2 Hz, 10.7%), then rate_fs_high_extracted at VINT = 0.3 V (359.2 Hz, 12.0%) and the range ratio at fast_hot (9.00, 12.5%). The 15% aimed at was not reached for these three. With one trim code at 27 C, the high range at typical and VINT = 0.3 V lies 1.18 times above the high range at slow_cold, 1.62 V and VINT = 0.8 V, whose low range is that rate divided by the range ratio (9.19). A 15% margin on both rows would allow only 1.09 times and a 10% margin allows 1.21 times, so the rate's spread over temperature, supply and VINT, not the trim target, sets these margins. A code step also moves a corner's rate by 2.4 to 4.7%.

The assembled channel, extracted as one cell, reads 357.5 and 342.5 Hz at full scale in the high range at typical (VINT = 0.3 and 0.8 V), inside the specification's 300 to 408 Hz. The model, built from block benches at each corner's searched code, agrees with the transistors within 0.93, 0.53 and 1.48% of full scale at typical, slow_cold and fast_hot (doc/model.md). The trim search chose codes 13, 26 and 3. The planted faults are caught as doc/failures.md records: the leak-wiring fault at every corner, the resistor fault at typical, where its row runs, and the start-up fault at typical and slow_cold but not at fast_hot.

![Tuning curves at three corners](doc/tuning_corners.png)

The markers are the tuning bench at each corner and the lines the model bench, both from the last `signoff run signoff/watnel.toml`. doc/datasheet.md is the user's guide to the channel.

## Quick start

You need ngspice, Magic, Netgen, KLayout, the SKY130 kit under `$PDK_ROOT` (sky130A), Python 3 with pip, GNU make, ps (procps) and `signoff`, the project's sign-off command. The make targets install the Python packages of `requirements.txt` on first use.

To run the main job, the tuning curve at the typical corner in both ranges, printed and saved as `doc/tuning.png`:

    make tuning

To run the tests (the project's own unit tests, then the layouts drawn and `signoff run` whole on every configuration in `signoff/`):

    make test

`signoff` is a tool that the project needs and does not contain. The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`, which CI prints.

## Pins

| Pin | Direction | Range | Notes |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | one supply |
| VSS | ground | 0 V | substrate tie |
| VIN | analog input | 0 V to VDD | sensor behind 100 kohm; drives the n-wells of the input pair's VIN half (see below) |
| VINT | analog input | 0.3 to 0.8 V | intercept; drives the n-wells of the pair's VINT half and a follower gate, under 3 pA |
| RANGE | digital input | VSS or VDD | 1 selects the high range |
| TRIM4..TRIM0 | digital inputs | VSS or VDD | rate trim, code 13 is nominal |
| SPIKE | digital output | VSS or VDD | one pulse of 134 to 221 us per spike over the corners, drives a logic gate |

VIN and VINT are not gate loads only. Each drives n-wells, whose junctions to the substrate and to the pair's sources leak picoamps in the operating range. With VIN far below VINT the pair's common source sits above the VIN wells and forward-biases them, so VIN sources up to 14.1 nA at VIN = 0 V, which drops 1.4 mV across the 100 kohm sensor resistance, and VINT draws under 3 pA. These come from `make pin-loads`, operating points of the extracted bias block and shaper at code 13 at the three corners with VINT = 0.3 and 0.8 V (worst at fast_hot and 0.8 V). The channel is silent there.

## Blocks

Each block is one hand-written SPICE subcircuit in `cells/`. `cells/watnel_slice.spice` holds one channel's tap and its four signal blocks, and `cells/watnel.spice` holds the reference and one slice. The reference sends its master current to the taps as two NMOS gate lines (nbias and ncasc), which load it with gate capacitance only. Each tap turns them into its own PMOS diode, and biases travel from the tap to the blocks as currents, each mirrored by its client from its own diode-connected device.

| Cell | Level | Contents |
|---|---|---|
| watnel_bias | leaf | Weak-inversion beta multiplier (1:4 nfet_01v8 pair in a common-centroid array, 2.8 Mohm of res_high_po) with a capacitive start-up kick, a 5-bit trim of 0.61 to 1.54 times nominal built from unit legs, and the NMOS master (ten diode units under ten cascode units, 20 nA at code 13) that drives nbias and ncasc. |
| watnel_tap | leaf | ib_tail as ten cascoded NMOS units from the lines (20 nA), a one-unit turn (2 nA) into a cascoded ten-unit PMOS diode, and PMOS outputs for ib_leak (one unit, nine more switched by RANGE), ib_schmitt (ten units) and ib_oneshot (five units). |
| watnel_shaper | leaf | pfet_01v8_lvt well-input pair (four W=8 L=16 halves, each in its own n-well on VIN or VINT) on a 10 nA tail, gates on a follower from VINT, a rectifying nfet_01v8_lvt load, a bank of forty units that takes the excess current, and cascoded outputs of ten units (high range, 1.9 nA at full scale) and one unit (low range) selected by RANGE. |
| watnel_membrane | leaf | Four 1.07 pF cap_mim_m3_1 units, a PMOS mirror of the shaper's output, a 1:10 long-channel leak mirrored from ib_leak and a long reset switch. |
| watnel_schmitt | leaf | Current-starved threshold two V_GS above VSS (about 0.96 V at typical), with a switched sink for hysteresis, a starved gain stage held low by a 32 fF capacitor while the bias starts, and two half-starved inverters. |
| watnel_oneshot | leaf | Cross-coupled NOR latch set by fire, a 1 nA ramp on a 410 fF MIM capacitor against a VSS-referenced comparator that clears it, high-threshold buffers that start the reset only once the latch has flipped and empty the ramp only once set_b is well up, the reset driver and an unstarved output buffer. |
| watnel_slice | level | watnel_tap, watnel_shaper, watnel_membrane, watnel_schmitt and watnel_oneshot, with pins vdd vss vin vint range nbias ncasc spike. |
| watnel | level | watnel_bias and one watnel_slice, with the pins of the table above. |

RANGE scales the shaper's output mirror and ib_leak by ten, and leaves ib_tail and the pair's 10 nA tail the same in both ranges, so the steering has the same shape in both. At full scale the VINT side carries 85 to 86% of the tail at typical over VINT = 0.3 to 0.8 V (an operating point of the schematic). The pair's gates follow VINT one V_GS below it, so the steering and the full-scale current change little over the intercept range.

## Afferent tile

The array is built from tiles of four channels on one reference: watnel_bias and four watnel_slice, with one trim code for all four. The split of the reference from the taps prepares it. Only the NMOS lines are shared, and each tap turns them into its own PMOS diode, so four taps load the reference with gate capacitance alone. The tile's configurations, `signoff/watnel_tile.toml` (kind models, its function and start-up rows) and `signoff/watnel_tile_layout.toml` (the drawn tile's extracted rate), include their locked rows, and every row and part of the tile that is not built yet stands in `signoff/pending`: the tile's netlist and benches, the spread between channels, crosstalk, power per channel, the range ratio's spread, the tile's planted fault and its drawing. Until then both end SIGNOFF OPEN.

## Layout

Every block is drawn by a short klayout.db script in `layout/`, and `layout/watnel.py` places the six drawn blocks in rows (reference, tap, shaper, membrane beside the one-shot, Schmitt trigger) and wires them into the channel's top cell, watnel, with every port labelled on metal. `make layout` writes them to `build/gds/`. Each block passes signoff's DRC and LVS in its own configuration, and the channel passes them as one cell in `signoff/watnel_channel.toml`, which measures rate_fs_high_extracted on the extracted top level.

| Cell | Size | Area | Configuration |
|---|---|---|---|
| watnel_bias | 210.0 x 52.4 um | 10,998 um2 | `signoff/watnel_bias.toml` |
| watnel_tap | 197.2 x 46.1 um | 9,096 um2 | `signoff/watnel_tap.toml` |
| watnel_shaper | 148.4 x 46.7 um | 6,933 um2 | `signoff/watnel_shaper.toml` |
| watnel_membrane | 146.3 x 37.4 um | 5,472 um2 | `signoff/watnel_membrane.toml` |
| watnel_schmitt | 126.4 x 27.5 um | 3,479 um2 | `signoff/watnel_schmitt.toml` |
| watnel_oneshot | 58.8 x 46.0 um | 2,705 um2 | `signoff/watnel_oneshot.toml` |
| watnel (channel) | 210.3 x 247.6 um | 52,047 um2 | `signoff/watnel_channel.toml` |

Sizes are printed by `make layout`, and the areas are signoff's area_um2 figures from the runs of the configurations. The channel is larger than the sum of its blocks by the wiring channels between the rows, and larger than the first drawing (45,610 um2) by the tap's row, the shaper's wider well gaps, the one-shot's guard ring and the tap rows. The compaction of the channel belongs to the tile's drawing.

In the bias block the 1:4 NMOS pair is a common-centroid array, the trim row is mirrored about its centre, the reference resistor's legs sit side by side with a dummy leg at each side and its trunks run in a lane beside it, so its joins end at the leg heads, and no wire above met2 crosses a device. In the tap the PMOS diode units are spread among the output units in five rows that rotate their places, and the NMOS tail units and the turn share one row with dummies at its ends. In the shaper the four halves of the input pair sit in the order A B B A in separate wells of the same shape, 3 um apart with a VSS tap strip in each gap and dummies at both ends, and every trunk that passes the pair runs in a gap, so each half lies under its own connections alone.

![Shaper input pair](doc/shaper_pair.png)

The membrane's leak output unit sits among its ten diode units, and its imem and reset trunks have the vss trunk between them. The Schmitt trigger's input and diode stacks share one centroid, its gain and sense nodes never run side by side, and sense takes the top track of each wiring channel over a VSS shield. A VSS tap ring surrounds the one-shot, the only block whose nodes swing rail to rail. In the channel nbias and ncasc run from the reference to the tap between VSS shield tracks, VSS tap rows lie along every edge where rows of analog blocks meet, and no top-level wire passes over a block's devices or a MIM capacitor. The nets that benches reach inside a block (ngate and pgate in the bias block, tail, din and dref in the shaper, set and set_b in the one-shot) are labelled in its top cell.

![Channel layout](doc/watnel.png)

## Benches and tests

Every whole-channel bench that measures a rate first searches the trim code as production test would: at 27 C, 1.8 V and VINT = 0.55 V with the corner's process, resistor and capacitor models, a binary search on the high-range full-scale rate (target 354 Hz, the centre of the extracted channel's window of 300 to 408 Hz), finished by simulating both neighbouring codes and keeping the nearer, at most eight simulations. It prints the code, then measures at the corner's own supply and temperature and the row's VINT. Runs at low inputs are sized from the predicted charge time (the first charge plus one interval, with a margin of a quarter), and a run that still holds fewer than two spikes is repeated once, longer. Over every tuning and model run of one sign-off run the first whole interval agreed with the later ones within 0.4%. The channel fixture (`benches/channel_fixture.spice`) ramps the supply at the start of every run, drives VIN from a source behind 100 kohm, RANGE and TRIM through 1 kohm with 10 ns edges, and loads SPIKE with an inverter sized as sky130_fd_sc_hd__inv_1 plus 5 fF. A rate is 0 when no spike occurs. The transients use gear integration with reltol 1e-4 and maximum steps of 10 us (high range) and 50 us (low range, 20 us in the full-scale runs of the rate rows), and a run that shows a pulse under 50 us, a spike split by the solver, is repeated at half the step, at most twice.

| Bench | Kind | What it runs |
|---|---|---|
| rate | command | trim search, then full scale in each range; the full-scale current at VINT = 0.3, 0.55 and 0.8 V; every spike's width |
| silent | command | trim search, then VIN = VINT − 50 mV for 0.5 s in each range, counting power-up spikes too |
| tuning | command | trim search, then 50 mV below the intercept and 60 to 300 mV above it in both ranges |
| power | command | trim search, then ten periods at full scale, high range, with the mid-ramp supply current of every period |
| jitter | command | trim search, then the input for 40 Hz (low range, or high range where the low range's full scale is under 40 Hz) and .noise of the membrane current |
| model | command | trim search, the block benches at that code that give the model's parameters, then the model against the channel at 60 to 300 mV in both ranges (doc/model.md) |
| intercept | deck | DC sweep of VIN −100 to +150 mV on the bias block, tap, shaper and membrane with the reset held off, untrimmed |
| startup | deck | bias block and one tap with the tap's client diodes, supply ramps of 10 us and 1 ms in both ranges, all four tap outputs judged |
| tap | deck | the tap alone on a copy of the master, each output into a copy of its client's diode, at the master currents of codes 0, 13 and 31 in both ranges (`signoff/watnel_tap.toml`) |
| schmitt, headroom, range_mirror, pin_loads | deck | the sweeps of doc/sweeps.md |
| model_records | command | the model's records outside CI (doc/model.md) |
| membrane, schmitt, oneshot | deck | each block's function alone at every corner, in its own configuration |
| rate --top-level | command | the rate bench on the extracted channel, in `signoff/watnel_channel.toml` |

The measurement code in `watnel/` and the model in `model/` have their own tests in `tests/`, run by pytest. Three planted faults are patches in `tests/faults/` that signoff applies to a copy: the start-up sense gate tied to the wrong node (schematic and drawing script, caught by reference_settling), the reference resistor drawn with half its legs (caught by rate_fs_high_extracted) and the membrane's leak bias taken from the one-shot's line in the slice netlist (caught by model_agreement). The results of each are in doc/failures.md.

## CI time

A clean clone with an empty HOME passed `.ci/run` in 15 min 53 s on 8 cores, with 102.2 CPU-minutes of user and 2.4 of system time (`time bash .ci/run`, every configuration run side by side by `make test`). CI must stay within 30 minutes on 8 cores and 200 CPU-minutes, so that a machine with two cores still finishes within CI's limit. `make cpu-times` writes the CPU time of each bench at each corner from the last sign-off runs into doc/cpu_times.md, and the table there comes from that CI run. The tuning, rate and model benches take most of it (23, 20 and 20 minutes with the leak-wiring fault's model runs). Under the full load of CI the decks' own ngspice times read high: the 60 intercept samples read 3 to 38 s each, where one sample run alone takes 2.1 s.

The run lengths were cut without dropping a row or coarsening a step: a trim search run lasts 10 ms after the input step instead of 12 ms, the full-scale runs 12 ms (high range) and 100 ms (low range) instead of 20 and 150 ms, a run at a low input holds the first charge and one interval with a margin of a quarter instead of two intervals with a half, the tuning bench's run below the intercept lasts two intervals of the slowest input instead of the slowest input's whole run, and the jitter bench finds its 40 Hz input from the net current in two transients instead of a bisection of eight.

## Sweeps outside CI

| Target | What it runs | Results |
|---|---|---|
| `make schmitt-thresholds` | Schmitt thresholds at 1.62 and 1.98 V, 0 and 70 C | doc/sweeps.md |
| `make shaper-headroom` | shaper headroom at the three corners, 1.62 V, both VINT ends | doc/sweeps.md |
| `make range-mismatch` | range current ratio over 30 mismatch samples | doc/sweeps.md |
| `make pin-loads` | current that VIN sources and VINT draws with VIN at 0 V | doc/sweeps.md |
| `make power-steps` | power at 10, 5 and 2 us maximum steps | doc/failures.md |
| `make crossings` | each block's shortest bench at five crossing corners | doc/crossings.md |
| `make channel-corners` | the assembled, extracted channel's rate bench at slow_cold and fast_hot | doc/sweeps.md |
| `make model-records` | the model's tuning curve in 5 mV steps and its full-scale rate over temperature and supply at each corner | doc/model_records.md, doc/model_tuning.png, doc/model_temperature.png |
| `make datasheet` | the results tables of the datasheet and this README, and the tuning curves at three corners, from the last signoff runs | doc/datasheet.md, doc/tuning_corners.png |
| `make layout-png` | pictures of every drawn block, and the documents' pictures of the channel, the reference, the tap and the shaper's input pair | build/*.png, doc/watnel.png, doc/watnel_bias.png, doc/watnel_tap.png, doc/shaper_pair.png |
| `make cpu-times` | the CPU time of every bench run of the last signoff runs, by bench and corner | doc/cpu_times.md |

## Documents

- `doc/datasheet.md`: the channel's datasheet.
- `doc/model.md`: the rate model, its parameters and its records.
- `doc/design_review.rst`: the review findings and the test or run that covers each.
- `doc/failures.md`: the design failures met so far, with cause and fix.
- `doc/sweeps.md`: the sweeps that run outside CI.
- `doc/crossings.md`: the crossing corners and what each block did there.
- `doc/cpu_times.md`: the CPU time of every bench at every corner in the last sign-off runs.
