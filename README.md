# Watnel

Watnel is a leaky integrate-and-fire afferent channel for the tactile front end of a prosthetic-hand controller chip, built in SKY130 from sky130_fd_pr devices. It turns the voltage of one mechanoreceptor (VIN) into digital spikes (SPIKE). The channel stays silent while VIN is below the intercept set on VINT (0.3 to 0.8 V) and fires at a rate that rises with VIN − VINT up to full scale, 300 mV above the intercept. RANGE selects the high range (354 Hz at full scale) or the low range (a tenth of the membrane current), and TRIM4..TRIM0 trim every bias current once per die. The intercept-shaping stage is a well-input PMOS pair that steers its tail through the body effect over the whole 300 mV, with a rectifying load that passes current to the membrane only above the intercept. The reference (watnel_bias) drives two NMOS lines, and a tap in each channel's slice turns them into that channel's own bias currents, and the afferent tile that the array is built from, `cells/watnel_tile.spice`, shares one reference and one trim code between four slices. The whole channel runs the high range at full scale on about 181 nW (103 nW per channel in the tile), a Python model built from block benches predicts its rate within 1.7% of full scale at every corner, and the four channels of a tile on one trim code spread by 2.3% (high range) and 3.1% (low range) in rate.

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

The table below gives every row of the sign-off with its worst figure at each corner, from the last `signoff run` of each configuration in `signoff/`. It is written by `make datasheet`, which writes the same table into the datasheet. Typical is tt, 27 C and 1.8 V, slow_cold is ss, 0 C and 1.62 V with resistors and MIM high, and fast_hot is ff, 70 C and 1.98 V with resistors and MIM low. Every rate is measured after the trim search. In the channel's configuration (`signoff/watnel.toml`) every block is simulated from its extracted layout (capacitance only) under the hand-written top level, and the assembled channel's configuration (`signoff/watnel_channel.toml`) simulates the extracted channel. The tile's configuration (`signoff/watnel_tile.toml`) simulates the same extracted blocks under the hand-written slice and tile netlists. The limits are the specification's. tuning_step, range_ratio_centred, spike_pulse and fs_current_vint are the project's own rows, and range_ratio_spread and the tile's rows from tile_spread_high to tile_power_up_silent are project rows that hold the tile's budgets of the Watnel channel architecture (section Afferent tile).

<!-- begin results: written by python3 -m watnel.datasheet from the last signoff runs -->
| Row | Limit | Unit | typical | slow_cold | fast_hot | Margin | Source | Run |
|---|---|---|---|---|---|---|---|---|
| rate_fs_high_extracted | ≥ 300 and ≤ 408 | Hz | 347.8 to 360.2 | – | – | 11.7% | extracted blocks, hand-written top level | signoff run signoff/watnel.toml |
| rate_fs_high | ≥ 240 and ≤ 520 | Hz | 338.3 to 371 | 309.9 to 344 | 388.8 to 420.6 | 19.1% | extracted blocks, hand-written top level | signoff run signoff/watnel.toml |
| rate_fs_low | ≥ 30 and ≤ 60 | Hz | 37.03 to 40.81 | 33.88 to 37.79 | 42.98 to 46.61 | 12.9% | extracted blocks, hand-written top level | signoff run signoff/watnel.toml |
| range_ratio | ≥ 8 and ≤ 12 |  | 9.09 to 9.135 | 9.101 to 9.148 | 9.024 to 9.046 | 12.8% | extracted blocks, hand-written top level | signoff run signoff/watnel.toml |
| silent_below_intercept | ≤ 0 |  | 0 | 0 | 0 | – | extracted blocks, hand-written top level | signoff run signoff/watnel.toml |
| intercept_sigma, sigma of 30 mismatch samples | ≤ 15 | mV | 3.959 | – | – | 73.6% | extracted blocks, hand-written top level | signoff run signoff/watnel.toml |
| reference_settling | ≤ 2 | ms | 0.8251 | 1.599 | 0.249 | 20.0% | extracted blocks, hand-written top level | signoff run signoff/watnel.toml |
| power_high_fs | ≤ 450 | nW | 180.6 | – | – | 59.9% | extracted blocks, hand-written top level | signoff run signoff/watnel.toml |
| model_agreement | ≤ 5 | % | 0.9117 | 0.5349 | 1.611 | 67.8% | model against the extracted blocks | signoff run signoff/watnel.toml |
| function_typical | ≥ 1 |  | 1 | – | – | – | extracted blocks, hand-written top level | signoff run signoff/watnel.toml |
| function_corners | ≥ 1 |  | 1 | 1 | 1 | – | extracted blocks, hand-written top level | signoff run signoff/watnel.toml |
| energy_per_spike (stretch) | ≤ 1.2 | nJ | 0.5101 | – | – | 57.5% | extracted blocks, hand-written top level | signoff run signoff/watnel.toml |
| isi_jitter (stretch) | ≤ 1 | % | 0.1241 | 0.1066 | 0.04571 | 87.6% | extracted blocks, hand-written top level | signoff run signoff/watnel.toml |
| tuning_step | ≥ 5 | % of full scale | 13.71 | 12.86 | 14.29 | 157.2% | extracted blocks, hand-written top level | signoff run signoff/watnel.toml |
| range_ratio_centred | ≥ 8.8 |  | 9.09 | 9.101 | 9.024 | 2.5% | extracted blocks, hand-written top level | signoff run signoff/watnel.toml |
| spike_pulse | ≥ 50 | us | 172 | 198.8 | 134.6 | 169.3% | extracted blocks, hand-written top level | signoff run signoff/watnel.toml |
| fs_current_vint | ≤ 3 | % | 1.901 | 2.081 | 1.708 | 30.6% | extracted blocks, hand-written top level | signoff run signoff/watnel.toml |
| range_ratio_spread, sigma over mean of 30 mismatch samples | ≤ 0.02 |  | 0.01619 | – | – | 19.0% | extracted blocks, hand-written top level | signoff run signoff/watnel.toml |
| rate_fs_high_extracted | ≥ 300 and ≤ 408 | Hz | 346.6 to 358.6 | – | – | 12.1% | extracted channel | signoff run signoff/watnel_channel.toml |
| function_typical | ≥ 1 |  | 1 | – | – | – | extracted blocks, hand-written tile | signoff run signoff/watnel_tile.toml |
| function_corners | ≥ 1 |  | 1 | 1 | 1 | – | extracted blocks, hand-written tile | signoff run signoff/watnel_tile.toml |
| reference_settling | ≤ 2 | ms | 0.8958 | 1.694 | 0.3187 | 15.3% | extracted blocks, hand-written tile | signoff run signoff/watnel_tile.toml |
| tile_spread_high, mean of 30 mismatch samples | ≤ 3 | % | 2.259 | – | – | 24.7% | extracted blocks, hand-written tile | signoff run signoff/watnel_tile.toml |
| tile_spread_low, mean of 30 mismatch samples | ≤ 3.5 | % | 3.054 | – | – | 12.8% | extracted blocks, hand-written tile | signoff run signoff/watnel_tile.toml |
| tile_crosstalk | ≤ 1 | % | 0.6982 | 0.2663 | 0.8167 | 18.3% | extracted blocks, hand-written tile | signoff run signoff/watnel_tile.toml |
| tile_silent_beside | ≤ 0 |  | 0 | 0 | 0 | – | extracted blocks, hand-written tile | signoff run signoff/watnel_tile.toml |
| tile_power | ≤ 130 | nW | 102.7 | – | – | 21.0% | extracted blocks, hand-written tile | signoff run signoff/watnel_tile.toml |
| tile_power_up_silent | ≤ 0 |  | 0 | 0 | 0 | – | extracted blocks, hand-written tile | signoff run signoff/watnel_tile.toml |
| reference_settling | ≤ 2 | ms | 0.8251 | 1.599 | 0.249 | 20.0% | extracted block | signoff run signoff/watnel_bias.toml |
| function_corners | ≥ 1 |  | 1 | 1 | 1 | – | extracted block | signoff run signoff/watnel_tap.toml |
| intercept_sigma, sigma of 30 mismatch samples | ≤ 15 | mV | 5.182 | – | – | 65.5% | extracted block | signoff run signoff/watnel_shaper.toml |
| function_corners | ≥ 1 |  | 1 | 1 | 1 | – | extracted block | signoff run signoff/watnel_membrane.toml |
| function_corners | ≥ 1 |  | 1 | 1 | 1 | – | extracted block | signoff run signoff/watnel_schmitt.toml |
| function_corners | ≥ 1 |  | 1 | 1 | 1 | – | extracted block | signoff run signoff/watnel_oneshot.toml |
<!-- end results -->

The Margin column gives the smallest distance of the row's figures to its nearer limit, as a share of that limit, over every corner, supply end and VINT end. Every binding row of the specification keeps at least 10%: rate_fs_high_extracted at VINT = 0.3 V is the nearest (360.2 Hz, 11.7%), then the range ratio at fast_hot (9.02, 12.8%) and the low range at slow_cold, 1.62 V and VINT = 0.8 V (33.88 Hz, 12.9%). The 15% aimed at was not reached for these three. With one trim code at 27 C, the high range at typical and VINT = 0.3 V lies 1.16 times above the high range at slow_cold, 1.62 V and VINT = 0.8 V, whose low range is that rate divided by the range ratio (9.15). A 15% margin on both rows would allow only 1.10 times and a 10% margin allows 1.22 times, so the rate's spread over temperature, supply and VINT, not the trim target, sets these margins. A code step also moves a corner's rate by 2.0 to 4.0% (the trim searches of the rate bench).

The assembled channel, extracted as one cell, reads 358.6 and 346.6 Hz at full scale in the high range at typical (VINT = 0.3 and 0.8 V), inside the specification's 300 to 408 Hz. The model, built from block benches at each corner's searched code, agrees with the transistors within 0.91, 0.53 and 1.61% of full scale at typical, slow_cold and fast_hot (doc/model.md). The trim search chose codes 13, 25 and 3. The planted faults are caught as doc/failures.md records: the leak-wiring fault at every corner, the resistor fault at typical, where its row runs, the start-up fault at typical and slow_cold but not at fast_hot, and the tile's swapped bias lines at typical.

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
| SPIKE | digital output | VSS or VDD | one pulse of 135 to 220 us per spike over the corners, drives a logic gate |

VIN and VINT are not gate loads only. Each drives n-wells, whose junctions to the substrate and to the pair's sources leak picoamps in the operating range. With VIN far below VINT the pair's common source sits above the VIN wells and forward-biases them, so VIN sources up to 13.7 nA at VIN = 0 V, which drops 1.4 mV across the 100 kohm sensor resistance, and VINT draws under 3 pA. These come from `make pin-loads`, operating points of the extracted bias block and shaper at code 13 at the three corners with VINT = 0.3 and 0.8 V (worst at fast_hot and 0.8 V). The channel is silent there.

## Blocks

Each block is one hand-written SPICE subcircuit in `cells/`. `cells/watnel_slice.spice` holds one channel's tap and its four signal blocks, and `cells/watnel.spice` holds the reference and one slice. The reference sends its master current to the taps as two NMOS gate lines (nbias and ncasc), which load it with gate capacitance only. Each tap turns them into its own PMOS diode, and biases travel from the tap to the blocks as currents, each mirrored by its client from its own diode-connected device.

| Cell | Level | Contents |
|---|---|---|
| watnel_bias | leaf | Weak-inversion beta multiplier (1:4 nfet_01v8 pair in a common-centroid array, 2.8 Mohm of res_high_po) with a capacitive start-up kick, a 5-bit trim of 0.61 to 1.54 times nominal built from unit legs, and the NMOS master (ten W=4 L=16 diode units under ten cascode units, 20 nA at code 13) that drives nbias and ncasc. |
| watnel_tap | leaf | ib_tail as five cascoded NMOS units of the master's size from the lines (10 nA), a one-unit turn (2 nA) into a cascoded ten-unit PMOS diode, and PMOS outputs for ib_leak (one unit, nine more switched by RANGE), ib_schmitt (ten units) and ib_oneshot (five units). |
| watnel_shaper | leaf | pfet_01v8_lvt well-input pair (four W=8 L=16 halves, each in its own n-well on VIN or VINT) on a 10 nA tail from a 1:1 mirror of series W=10 L=20 halves, gates on a follower from VINT, a rectifying nfet_01v8_lvt load, a bank of twenty W=5 L=10 units that takes the excess current, and cascoded outputs of ten units (high range, 3.7 nA at full scale) and one unit (low range) selected by RANGE. |
| watnel_membrane | leaf | Four 1.0 pF cap_mim_m3_1 units, a 2:1 PMOS mirror of the shaper's output (units of two W=3 L=13 halves in series), a 1:10 long-channel leak mirrored from ib_leak and a long reset switch. |
| watnel_schmitt | leaf | Current-starved threshold two V_GS above VSS (about 0.96 V at typical), with a switched sink for hysteresis, a starved gain stage held low by a 32 fF capacitor while the bias starts, a 32 fF capacitor that carries the sense node up with the supply, and two half-starved inverters. |
| watnel_oneshot | leaf | Cross-coupled NOR latch set by fire, a 1 nA ramp on a 410 fF MIM capacitor against a VSS-referenced comparator that clears it, high-threshold buffers that start the reset only once the latch has flipped and empty the ramp only once set_b is well up, the reset driver and an unstarved output buffer. |
| watnel_slice | level | watnel_tap, watnel_shaper, watnel_membrane, watnel_schmitt and watnel_oneshot, with pins vdd vss vin vint range nbias ncasc spike. |
| watnel | level | watnel_bias and one watnel_slice, with the pins of the table above. |
| watnel_tile | level | watnel_bias and four watnel_slice on one trim code, with pins VDD, VSS, RANGE, TRIM4..TRIM0 and VIN, VINT and SPIKE for each channel (see Afferent tile). |

RANGE scales the shaper's output mirror and ib_leak by ten, and leaves ib_tail and the pair's 10 nA tail the same in both ranges, so the steering has the same shape in both. At full scale the VINT side carries 85 to 86% of the tail at typical over VINT = 0.3 to 0.8 V (an operating point of the schematic). The pair's gates follow VINT one V_GS below it, so the steering and the full-scale current change little over the intercept range.

## Afferent tile

The array is built from tiles of four channels on one reference, `cells/watnel_tile.spice`: watnel_bias and four watnel_slice on one trim code. Only the NMOS lines nbias and ncasc are shared, and each tap turns them into its own PMOS diode, so the four taps load the reference with gate capacitance alone.

```
                  TRIM4..TRIM0
                       |
               +-------v-------+   nbias, ncasc (NMOS lines)
               |  watnel_bias  |=========+===============+===============+===============+
               +---------------+         |               |               |               |
                                  +------v------+ +------v------+ +------v------+ +------v------+
  RANGE ------------------------->| watnel_slice| | watnel_slice| | watnel_slice| | watnel_slice|
                   VIN0, VINT0 -->| tap, shaper,| | VIN1, VINT1 | | VIN2, VINT2 | | VIN3, VINT3 |
                                  | membrane,   | |             | |             | |             |
                                  | schmitt,    | |             | |             | |             |
                                  | oneshot     | |             | |             | |             |
                                  +------+------+ +------+------+ +------+------+ +------+------+
                                         v SPIKE0        v SPIKE1        v SPIKE2        v SPIKE3
```

The tile's pins are VDD, VSS, RANGE and TRIM4..TRIM0, shared, and VIN, VINT and SPIKE for each channel, numbered 0 to 3, each with the range and load of the channel's pin. One trim code serves the four channels, so their own mismatch is no longer trimmed out, and the channel's mirrors are sized for it: each device group of the rate has its share of a 2.6% spread between channels (doc/sweeps.md, rate spread). The 30-sample Monte Carlo of the tile at typical and code 13 reads 2.26% in the high range and 3.05% in the low range. Each sample's figure is the sample standard deviation of its four full-scale rates over their mean, divided by c4(4) = 0.9213, and the row takes the mean over the samples, which for normally spread rates estimates one channel's sigma over mean without the low reading of a plain standard deviation of four. A mismatch of the shared reference moves the four channels together and is trimmed out, so it does not enter the figure. The range current ratio spreads 1.62% over 30 samples of the channel (range_ratio_spread).

The tile's rows run in `signoff/watnel_tile.toml`, a configuration of kind models that simulates the extracted leaf blocks under the hand-written tile and slice netlists:

- **tile** (`python3 -m watnel.tile`): the trim search on the mean of the two middle channels' full-scale rates at 27 C, 1.8 V and VINT = 0.55 V, printing every channel's rate at each code, so that one dead or runaway channel does not pull the others off; then all four channels at full scale in both ranges at the corner (function_typical and function_corners: every channel within 15% of the middle mean in both ranges, and no spike at power-up or on a channel held below its intercept), the power per channel at high-range full scale (tile_power), and the neighbour runs in both ranges: channel 0 at 180 mV above VINT = 0.3 V while its neighbours at VINT = 0.8 V go from 50 mV below their intercept to full scale (tile_crosstalk, the magnitude of the rate change), and channel 0 at 50 mV below its intercept for 50 ms beside firing neighbours, after a 1 ms supply ramp (tile_silent_beside). Every run starts from a supply ramp with each input 50 mV below its intercept, and any spike before the input step counts in tile_power_up_silent.
- **tile_startup** (`benches/tile_startup.sp`, written by `benches/make_tile_startup.py`): the reference and four taps, each output into copies of its client's diodes, from 10 us and 1 ms supply ramps in both ranges; reference_settling is the time from the end of the ramp after which the slowest of the sixteen outputs stays within 5% of its current at the operating point.
- **tile_spread** (`python3 -m watnel.tile_spread`): 30 fixed-seed mismatch samples at typical and code 13, all four channels at full scale at VINT = 0.55 V in each range, each channel's rate from its first whole interval (tile_spread_high, tile_spread_low).
- **spread_model** (`python3 -m watnel.rate_spread`): the spread model of doc/sweeps.md on the schematics, a record that gates nothing.

The planted fault tile_lines (`tests/faults/tile_lines.patch`) swaps nbias and ncasc at the third slice of the tile netlist, and function_typical catches it. The drawn tile (`signoff/watnel_tile_layout.toml`, rate_fs_high_extracted on the extracted tile, and its area goal) is not built yet and stands in `signoff/pending`, so that configuration ends SIGNOFF OPEN.

## Layout

Every block is drawn by a short klayout.db script in `layout/`, and `layout/watnel.py` places the six drawn blocks in rows (reference, tap, shaper, the one-shot beside the membrane, Schmitt trigger) and wires them into the channel's top cell, watnel, with every port labelled on metal. `make layout` writes them to `build/gds/`. Each block passes signoff's DRC and LVS in its own configuration, and the channel passes them as one cell in `signoff/watnel_channel.toml`, which measures rate_fs_high_extracted on the extracted top level.

| Cell | Size | Area | Configuration |
|---|---|---|---|
| watnel_bias | 271.6 x 53.4 um | 14,495 um2 | `signoff/watnel_bias.toml` |
| watnel_tap | 197.2 x 47.6 um | 9,392 um2 | `signoff/watnel_tap.toml` |
| watnel_shaper | 208.3 x 59.1 um | 12,308 um2 | `signoff/watnel_shaper.toml` |
| watnel_membrane | 211.1 x 39.2 um | 8,275 um2 | `signoff/watnel_membrane.toml` |
| watnel_schmitt | 126.4 x 34.0 um | 4,300 um2 | `signoff/watnel_schmitt.toml` |
| watnel_oneshot | 78.8 x 47.5 um | 3,744 um2 | `signoff/watnel_oneshot.toml` |
| watnel (channel) | 297.0 x 270.4 um | 80,316 um2 | `signoff/watnel_channel.toml` |

Sizes are printed by `make layout`, and the areas are signoff's area_um2 figures from the runs of the configurations. The channel is larger than the sum of its blocks by the wiring channels between the rows. It grew from 52,047 to 80,316 um2 with the larger devices that hold the four channels of a tile on one trim code (the tap's units have four times their former gate area, the bank's six times, and the shaper's tail source and the membrane's copy are now series pairs of long devices, as the comments beside the devices say), and the blocks of one slice now add up to 38,019 um2. The tile's area goal of 20,000 um2 per channel therefore cannot be met by compacting the wiring alone. The compaction and the drawing of the tile stand in signoff/pending (layout-tile).

In the bias block the 1:4 NMOS pair is a common-centroid array, the trim row is mirrored about its centre, the reference resistor's legs sit side by side with a dummy leg at each side and its trunks run in a lane beside it, so its joins end at the leg heads, and no wire above met2 crosses a device. In the tap the PMOS diode units are spread among the output units in five rows that rotate their places, and the NMOS tail units and the turn share one row with dummies at its ends. In the shaper the four halves of the input pair sit in the order A B B A in separate wells of the same shape, 3 um apart with a VSS tap strip in each gap and dummies at both ends, and every trunk that passes the pair runs in a gap, so each half lies under its own connections alone.

![Shaper input pair](doc/shaper_pair.png)

The membrane's leak output unit sits among its ten diode units, and its imem and reset trunks have the vss trunk between them. The Schmitt trigger's input and diode stacks share one centroid, its gain and sense nodes never run side by side, and sense takes the top track of each wiring channel over a VSS shield. A VSS tap ring surrounds the one-shot, the only block whose nodes swing rail to rail. In the channel nbias and ncasc run from the reference to the tap between VSS shield tracks, VSS tap rows lie along every edge where rows of analog blocks meet, and no top-level wire passes over a block's devices or a MIM capacitor. The nets that benches reach inside a block (ngate and pgate in the bias block, tail, din and dref in the shaper, set and set_b in the one-shot) are labelled in its top cell.

![Channel layout](doc/watnel.png)

## Benches and tests

Every whole-channel bench that measures a rate first searches the trim code as production test would: at 27 C, 1.8 V and VINT = 0.55 V with the corner's process, resistor and capacitor models, a binary search on the high-range full-scale rate (target 354 Hz, the centre of the extracted channel's window of 300 to 408 Hz), finished by simulating both neighbouring codes and keeping the nearer, at most eight simulations. It prints the code, then measures at the corner's own supply and temperature and the row's VINT. Runs at low inputs are sized from the predicted charge time (the first charge plus one interval, with a margin of a quarter), and a run that still holds fewer than two spikes is repeated once, longer. Over every tuning and model run of one sign-off run the first whole interval agreed with the later ones within 0.4%. The channel fixture (`benches/channel_fixture.spice`) ramps the supply at the start of every run, drives VIN from a source behind 100 kohm, RANGE and TRIM through 1 kohm with 10 ns edges, and loads SPIKE with an inverter sized as sky130_fd_sc_hd__inv_1 plus 5 fF. A rate is 0 when no spike occurs. The transients use gear integration with reltol 1e-4 and maximum steps of 10 us (high range) and 50 us (low range, 20 us in the full-scale runs of the rate rows), and a run that shows a pulse under 50 us, a spike split by the solver, or a spike before its input step is repeated at half the step, at most twice. Runs that read a rate to a percent or count spikes (the runs at low inputs of the tuning and model benches, the silent bench, and the tile's full-scale, spread and silence runs) start at reltol 1e-3, and such a run with a fault is repeated at reltol 1e-4 and then at half the step. The tile's runs are repeated too when a channel held below its intercept spikes or the crosstalk victim's intervals differ by more than 5%, and what the last run shows stands. The tile's silence runs take maximum steps of 50 us (high range) and 100 us (low range), and its spread runs 10 and 100 us. `make solver-settings` measures what these settings cost against runs at reltol 1e-4 and half the usual step (doc/sweeps.md).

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
| tile | command | the tile's trim search on its two middle channels, every channel at full scale in both ranges, power per channel, crosstalk and silence beside firing neighbours in both ranges (`signoff/watnel_tile.toml`) |
| tile_startup | deck | the reference and four taps, each output into copies of its client's diodes, 10 us and 1 ms supply ramps in both ranges |
| tile_spread | command | 30 mismatch samples of the tile at code 13, every channel at full scale in both ranges |
| spread_model | command | the rate spread model on the schematics, by device group (doc/sweeps.md) |

The measurement code in `watnel/` and the model in `model/` have their own tests in `tests/`, run by pytest. Four planted faults are patches in `tests/faults/` that signoff applies to a copy: the start-up sense gate tied to the wrong node (schematic and drawing script, caught by reference_settling), the reference resistor drawn with half its legs (caught by rate_fs_high_extracted), the membrane's leak bias taken from the one-shot's line in the slice netlist (caught by model_agreement) and nbias and ncasc swapped at one slice of the tile netlist (caught by the tile's function_typical). The results of each are in doc/failures.md.

## CI time

A clean clone with an empty HOME passed `.ci/run` in 15 min 53 s on 8 cores, with 102.2 CPU-minutes of user and 2.4 of system time (`time bash .ci/run`, every configuration run side by side by `make test`). CI must stay within 30 minutes on 8 cores and 200 CPU-minutes, so that a machine with two cores still finishes within CI's limit. `make cpu-times` writes the CPU time of each bench at each corner from the last sign-off runs into doc/cpu_times.md, and the table there comes from that CI run. The tuning, rate and model benches take most of it (23, 20 and 20 minutes with the leak-wiring fault's model runs). Under the full load of CI the decks' own ngspice times read high: the 60 intercept samples read 3 to 38 s each, where one sample run alone takes 2.1 s.

The run lengths were cut without dropping a row or coarsening a step: a trim search run lasts 10 ms after the input step instead of 12 ms, the full-scale runs 12 ms (high range) and 100 ms (low range) instead of 20 and 150 ms, a run at a low input holds the first charge and one interval with a margin of a quarter instead of two intervals with a half, the tuning bench's run below the intercept lasts two intervals of the slowest input instead of the slowest input's whole run, and the jitter bench finds its 40 Hz input from the net current in two transients instead of a bisection of eight.

## Sweeps outside CI

| Target | What it runs | Results |
|---|---|---|
| `make schmitt-thresholds` | Schmitt thresholds at 1.62 and 1.98 V, 0 and 70 C | doc/sweeps.md |
| `make shaper-headroom` | shaper headroom at the three corners, 1.62 V, both VINT ends | doc/sweeps.md |
| `make range-mismatch` | range current ratio over 30 mismatch samples | doc/sweeps.md |
| `make rate-spread` | the rate spread model by device group, then the tile's spread over 30 mismatch samples | doc/sweeps.md |
| `make solver-settings` | the tuning bench at typical and five samples of the tile's spread, at the usual solver settings and at reltol 1e-4 with half the step | doc/sweeps.md |
| `make pin-loads` | current that VIN sources and VINT draws with VIN at 0 V | doc/sweeps.md |
| `make power-steps` | power at 10, 5 and 2 us maximum steps | doc/failures.md |
| `make crossings` | each block's shortest bench and the tile's start-up at five crossing corners | doc/crossings.md |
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
