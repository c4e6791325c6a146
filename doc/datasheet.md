# Watnel afferent channel

Watnel turns the voltage of one mechanoreceptor into spikes for a prosthetic-hand controller. It is a leaky integrate-and-fire channel in SKY130: a shaper compares the sensor voltage VIN with an intercept VINT and passes a current to a membrane capacitor only above the intercept, a Schmitt trigger fires when the membrane reaches its threshold, and a one-shot emits a spike of about a fifth of a millisecond on SPIKE and empties the membrane. The rate rises with VIN − VINT from the intercept to full scale, 300 mV above it. RANGE selects a high range of about 354 Hz or a low range of about 39 Hz at full scale, and a 5-bit trim sets every bias current of the channel once per die. A reference block drives two NMOS bias lines, and a tap in the channel turns them into the channel's own bias currents, so that the four channels of the afferent tile share one reference and one trim code (see Afferent tile).

The channel is one cell, watnel, of 297 x 270 um, with no clock and no logic. It draws about 181 nW at high-range full scale, and about 103 nW per channel in the tile.

## Pins

| Pin | Direction | Range | Description |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | supply |
| VSS | ground | 0 V | ground and substrate |
| VIN | analog input | 0 V to VDD | sensor voltage, from a source of up to 100 kohm |
| VINT | analog input | 0.3 to 0.8 V | intercept |
| RANGE | digital input | VSS or VDD | VDD selects the high range |
| TRIM4..TRIM0 | digital inputs | VSS or VDD | rate trim code, TRIM4 the most significant bit |
| SPIKE | digital output | VSS or VDD | one pulse per spike, for one logic-gate input |

VIN and VINT drive the n-wells of the shaper's input pair and the gate of a follower. In the operating range they draw picoamps. With VIN far below VINT the VIN wells are forward-biased and VIN sources up to 13.7 nA at VIN = 0 V, which drops 1.4 mV across a 100 kohm sensor. The channel is silent there.

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | 0 to 70 C |
| Intercept VINT | 0.3 to 0.8 V |
| Full scale | VIN = VINT + 300 mV |
| Sensor source resistance | 100 kohm |
| SPIKE load | one logic-gate input (an inverter sized as sky130_fd_sc_hd__inv_1) and 5 fF |
| RANGE and TRIM | static, driven from VSS or VDD |

## Characteristics

The table gives every row of the channel's sign-off, with the worst figure at each corner (the range where the row has a lower and an upper limit), from the last `signoff run` of each configuration. Typical is tt, 27 C and 1.8 V, slow_cold is ss, 0 C and 1.62 V with resistors and MIM high, and fast_hot is ff, 70 C and 1.98 V with resistors and MIM low. The rate rows run at both supply ends and both intercept ends at each corner. Every rate figure is taken after the trim search described under Trimming. The Source column says which netlist was simulated: the channel's configuration simulates the six leaf blocks from their extracted layouts under the hand-written slice and top level, the assembled channel's configuration simulates the extracted channel, and each block's own configuration its extracted block. The tile's configuration (`signoff/watnel_tile.toml`) simulates the same extracted blocks under the hand-written slice and tile netlists. The limits are the specification's. tuning_step, range_ratio_centred, spike_pulse and fs_current_vint are the project's own rows, and range_ratio_spread and the tile's rows from tile_spread_high to tile_power_up_silent are project rows that hold the tile's budgets of the Watnel channel architecture (section Afferent tile). A dash marks a corner that the row does not run. The Margin column gives the smallest distance of the row's figures to its nearer limit, as a share of that limit.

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

## Tuning curves

![Tuning curves at three corners](tuning_corners.png)

The markers are the transistor-level tuning bench of the last `signoff run signoff/watnel.toml` (every block extracted) at VINT = 0.55 V, and the lines are the model bench's predictions at the same corner and code. The rate rises by at least 5% of full scale for every 60 mV step (the tuning_step row). Below the intercept the channel is silent (silent_below_intercept, 0.5 s at VIN = VINT − 50 mV in both ranges).

![Model tuning curves](model_tuning.png)

The fine curves above come from the model alone (`make model-records`), with the model built from block benches at each corner's searched code.

## Rate over temperature and supply

![Full-scale rate over temperature](model_temperature.png)

The die is trimmed once at 27 C and 1.8 V, and the full-scale rate then follows the reference's temperature slope and the threshold's drift. The curves come from the model (`make model-records`), built from block benches at each temperature and supply with the code kept. The table in doc/model_records.md lists every point.

## Intercept

The intercept is the VIN at which the membrane's DC level crosses VDD/2, which is where the channel starts to fire. The leak holds it a little above VINT, and mismatch of the shaper's input pair, its rectifying load, the output mirror, the membrane's copy and the leak mirror spreads it from die to die. The channel is not trimmed for it.

| Figure | Value | Source |
|---|---|---|
| Intercept above VINT, typical, VINT = 0.55 V | 24.4 mV (high range), 23.8 mV (low range) | model bench |
| Intercept sigma, 30 mismatch samples, typical, untrimmed | 3.78 mV at VINT = 0.3 V, 3.96 mV at 0.8 V | intercept bench, transistors with every block extracted |
| Intercept sigma of the shaper alone, 30 samples | 4.95 mV at VINT = 0.3 V, 5.18 mV at 0.8 V | shaper intercept bench, extracted shaper |
| Intercept sigma, estimate from the kit's mismatch coefficients, typical | 3.04 mV (high range), 3.08 mV (low range) | model |

The model's estimate now lies about 20% below the Monte Carlo figure, which is the one that the specification judges; before the tile's resizing it lay about 20% above. The cause of the change has not been traced. The shaper's own bench drives its tail from a fixed 10 nA source and holds a copy of the membrane's input mirror against a fixed 0.2 nA leak, while the channel's bench runs the reference, the tap and the membrane, all with mismatch.

## Power

At typical (1.8 V, 27 C), in the high range at full scale and with the reference included, the channel draws 180.6 nW, or 0.510 nJ per spike. The figures come from the power bench of the last `signoff run signoff/watnel.toml`, ten periods after the trim search, with every block extracted. The specification allows 450 nW, and 1.2 nJ per spike is its stretch goal. The bias currents, and with them most of the power, scale with the trim code. Power was not simulated at the other corners or in the low range.

## Trimming

One 5-bit code on TRIM4..TRIM0 scales every bias current of the channel, and with it both ranges' full-scale rates, by 0.61 + 0.03 × code times the nominal current (code 13 is nominal, code 0 gives 0.61 and code 31 gives 1.54). The bits weigh 0.48, 0.24, 0.12, 0.06 and 0.03 from TRIM4 down. Trim each die once at test, at 27 C and 1.8 V with VINT = 0.55 V, RANGE high and VIN at full scale: search for the code whose rate is nearest 354 Hz, the middle of the specification's 300 to 408 Hz for the extracted channel, for example by bisection followed by a comparison of the two neighbouring codes, as the sign-off benches do. Keep that code for every intercept, supply and temperature. The codes that this search gave on the simulated corners are below.

| Corner | Code | Rate at the code, 27 C, 1.8 V (Hz) |
|---|---|---|
| typical | 13 | 353.68 |
| slow_cold | 25 | 354.07 |
| fast_hot | 3 | 354.64 |

A die that would need more than code 31 stays below 354 Hz at code 31. The simulated corners leave six codes in hand at slow_cold and three at fast_hot. One code step moves the rate by 2.0 to 4.0% at these corners (the rate bench's searches).

## Afferent tile

The tile, watnel_tile (`cells/watnel_tile.spice`), holds one reference and four channels on one trim code. Its pins are VDD, VSS, RANGE and TRIM4..TRIM0, shared by the four channels, and VIN0..VIN3, VINT0..VINT3 and SPIKE0..SPIKE3, one of each per channel with the channel's ranges and loads. Each channel has its own intercept. Trim the tile once at test as a channel is trimmed, but search on the mean of the two middle channels' full-scale rates, so that one dead or runaway channel does not pull the others off, and reject a tile whose channels do not all lie within 15% of that mean in both ranges.

| Figure | Value | Source |
|---|---|---|
| Spread of the full-scale rate between the channels of one tile, high range | 2.26% (at most 3%) | tile_spread, 30 mismatch samples, typical, code 13, every block extracted |
| Same, low range | 3.05% (at most 3.5%) | same |
| Spread of the range current ratio | 1.62% (at most 2%) | range_ratio_spread, 30 samples of the channel |
| Rate change of a channel 180 mV above its intercept when its neighbours go from silent to full scale | 0.70%, 0.27% and 0.82% at typical, slow_cold and fast_hot (at most 1%) | tile bench, both ranges, every block extracted |
| Spikes of a channel 50 mV below its intercept in 50 ms beside neighbours at full scale | none at any corner, both ranges | tile bench |
| Power per channel, all four at high-range full scale, reference included | 102.7 nW at typical (at most 130 nW) | tile bench |
| Reference settling with four taps | 0.90, 1.69 and 0.32 ms at typical, slow_cold and fast_hot (at most 2 ms) | tile_startup |
| Spikes after power-up, every input 50 mV below its intercept | none at any corner, 10 us and 1 ms ramps | every run of the tile bench |

The spread of one tile is the sample standard deviation of its four rates over their mean, divided by c4(4) = 0.9213, and the figure is its mean over the samples. A mismatch of the shared reference moves the four channels together and is trimmed out. The figures come from the last `signoff run signoff/watnel_tile.toml`. The tile has not been drawn yet.

## Layout

The channel is one cell, watnel, drawn by `layout/watnel.py` from the six drawn blocks: the reference at the bottom, then the tap, the shaper, the one-shot beside the membrane, and the Schmitt trigger. Every port is labelled on metal in the top cell. TRIM4..TRIM0 are on the lower edge, VDD, VSS, VIN, VINT and RANGE on the left edge and SPIKE on the right edge. nbias and ncasc run from the reference to the tap between VSS shield tracks.

| Cell | Size | Area |
|---|---|---|
| watnel_bias | 271.6 x 53.4 um | 14,495 um2 |
| watnel_tap | 197.2 x 47.6 um | 9,392 um2 |
| watnel_shaper | 208.3 x 59.1 um | 12,308 um2 |
| watnel_membrane | 211.1 x 39.2 um | 8,275 um2 |
| watnel_schmitt | 126.4 x 34.0 um | 4,300 um2 |
| watnel_oneshot | 78.8 x 47.5 um | 3,744 um2 |
| watnel (channel) | 297.0 x 270.4 um | 80,316 um2 |

![Channel layout](watnel.png)

## Using the channel

Set VINT to the sensor voltage below which the channel must stay silent. The channel starts to fire a few tens of millivolts above VINT and reaches full scale 300 mV above it, so keep the sensor's useful span within those 300 mV. VINT needs no current, so a shared resistor ladder or DAC can drive the intercepts of many channels.

Choose RANGE for the rate that the decoder expects. The high range gives about 354 Hz at full scale and the low range about a ninth of it. The spike width is the same in both ranges, so the low range is not exactly a tenth of the high one (the range ratio is about 9.0 to 9.2).

Drive SPIKE into one logic gate. Each spike is a pulse of 135 to 220 us over the corners, and the channel is refractory for that time. The channel needs no clock and no reset. After a 10 us supply ramp it comes up silent at every corner: the silent bench counts no spike from the ramp on, including the time in which the reference starts (under 1.7 ms with four taps).

## Block figures

The model bench of the last `signoff run signoff/watnel.toml` measures each block alone at each corner's supply and temperature and at its searched code, with every block extracted. These are the figures that set the rate.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Trim code | 13 | 25 | 3 |
| Shaper's full-scale output, high range (nA); the membrane charges with half | 3.66 | 4.08 | 3.29 |
| Shaper's full-scale output, low range (nA) | 0.368 | 0.409 | 0.334 |
| Leak at half the threshold, high range (pA) | 204 | 219 | 195 |
| Membrane capacitance at half the threshold (pF) | 4.30 | 4.80 | 3.83 |
| Schmitt upper threshold V_H (V) | 0.96 | 1.08 | 0.82 |
| Schmitt trip delay (us) | 77.9 | 78.0 | 75.4 |
| Spike width, reset length (us) | 187 | 227 | 140 |
| Jitter at 40 Hz, estimate from .noise (%) | 0.13 | 0.11 | 0.046 |

A Python model in `model/` predicts the rate from these figures (doc/model.md). It agrees with the transistors within the model_agreement figures of the results table, and it gives the records above that are too long to simulate whole.
