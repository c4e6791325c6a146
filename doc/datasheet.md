# Watnel afferent channel

Watnel turns the voltage of one mechanoreceptor into spikes for a prosthetic-hand controller. It is a leaky integrate-and-fire channel in SKY130: a shaper compares the sensor voltage VIN with an intercept VINT and passes a current to a membrane capacitor only above the intercept, a Schmitt trigger fires when the membrane reaches its threshold, and a one-shot emits a spike of about a fifth of a millisecond on SPIKE and empties the membrane. The rate rises with VIN − VINT from the intercept to full scale, 300 mV above it. RANGE selects a high range of about 354 Hz or a low range of about 39 Hz at full scale, and a 5-bit trim sets every bias current of the channel once per die. A reference block drives two NMOS bias lines, and a tap in the channel turns them into the channel's own bias currents, so that four channels of a tile can share one reference.

The channel is one cell, watnel, of 210 x 248 um, with no clock and no logic. It draws about 193 nW at high-range full scale.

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

VIN and VINT drive the n-wells of the shaper's input pair and the gate of a follower. In the operating range they draw picoamps. With VIN far below VINT the VIN wells are forward-biased and VIN sources up to 14 nA at VIN = 0 V, which drops 1.4 mV across a 100 kohm sensor. The channel is silent there.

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

The table gives every row of the channel's sign-off, with the worst figure at each corner (the range where the row has a lower and an upper limit), from the last `signoff run` of each configuration. Typical is tt, 27 C and 1.8 V, slow_cold is ss, 0 C and 1.62 V with resistors and MIM high, and fast_hot is ff, 70 C and 1.98 V with resistors and MIM low. The rate rows run at both supply ends and both intercept ends at each corner. Every rate figure is taken after the trim search described under Trimming. The Source column says which netlist was simulated: the channel's configuration simulates the six leaf blocks from their extracted layouts under the hand-written slice and top level, the assembled channel's configuration simulates the extracted channel, and each block's own configuration its extracted block. A limit is the specification's, and the last four rows of the channel's configuration are the project's own. A dash marks a corner that the row does not run. The Margin column gives the smallest distance of the row's figures to its nearer limit, as a share of that limit.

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
| Intercept above VINT, typical, VINT = 0.55 V | 22.9 mV (high range), 20.4 mV (low range) | model bench |
| Intercept sigma, 30 mismatch samples, typical, untrimmed | 5.03 mV at VINT = 0.3 V, 5.28 mV at 0.8 V | intercept bench, transistors with every block extracted |
| Intercept sigma of the shaper alone, 30 samples | 4.38 mV at VINT = 0.3 V, 4.60 mV at 0.8 V | shaper intercept bench, extracted shaper |
| Intercept sigma, estimate from the kit's mismatch coefficients, typical | 6.25 mV (high range), 6.44 mV (low range) | model |

The model's estimate lies about 20% above the Monte Carlo figure, which is the one that the specification judges.

## Power

At typical (1.8 V, 27 C), in the high range at full scale and with the reference included, the channel draws 192.5 nW, or 0.549 nJ per spike. The figures come from the power bench of the last `signoff run signoff/watnel.toml`, ten periods after the trim search, with every block extracted. The specification allows 450 nW, and 1.2 nJ per spike is its stretch goal. The bias currents, and with them most of the power, scale with the trim code. Power was not simulated at the other corners or in the low range.

## Trimming

One 5-bit code on TRIM4..TRIM0 scales every bias current of the channel, and with it both ranges' full-scale rates, by 0.61 + 0.03 × code times the nominal current (code 13 is nominal, code 0 gives 0.61 and code 31 gives 1.54). The bits weigh 0.48, 0.24, 0.12, 0.06 and 0.03 from TRIM4 down. Trim each die once at test, at 27 C and 1.8 V with VINT = 0.55 V, RANGE high and VIN at full scale: search for the code whose rate is nearest 354 Hz, the middle of the specification's 300 to 408 Hz for the extracted channel, for example by bisection followed by a comparison of the two neighbouring codes, as the sign-off benches do. Keep that code for every intercept, supply and temperature. The codes that this search gave on the simulated corners are below.

| Corner | Code | Rate at the code, 27 C, 1.8 V (Hz) |
|---|---|---|
| typical | 13 | 350.6 |
| slow_cold | 26 | 353.3 |
| fast_hot | 3 | 355.4 |

A die that would need more than code 31 stays below 354 Hz at code 31. The simulated corners leave five codes in hand at slow_cold and three at fast_hot.

## Layout

The channel is one cell, watnel, drawn by `layout/watnel.py` from the six drawn blocks: the reference at the bottom, then the tap, the shaper, the membrane beside the one-shot, and the Schmitt trigger. Every port is labelled on metal in the top cell. TRIM4..TRIM0 are on the lower edge, VDD, VSS, VIN, VINT and RANGE on the left edge and SPIKE on the right edge. nbias and ncasc run from the reference to the tap between VSS shield tracks.

| Cell | Size | Area |
|---|---|---|
| watnel_bias | 210.0 x 52.4 um | 10,998 um2 |
| watnel_tap | 197.2 x 46.1 um | 9,096 um2 |
| watnel_shaper | 148.4 x 46.7 um | 6,933 um2 |
| watnel_membrane | 146.3 x 37.4 um | 5,472 um2 |
| watnel_schmitt | 126.4 x 27.5 um | 3,479 um2 |
| watnel_oneshot | 58.8 x 46.0 um | 2,705 um2 |
| watnel (channel) | 210.3 x 247.6 um | 52,047 um2 |

![Channel layout](watnel.png)

## Using the channel

Set VINT to the sensor voltage below which the channel must stay silent. The channel starts to fire a few tens of millivolts above VINT and reaches full scale 300 mV above it, so keep the sensor's useful span within those 300 mV. VINT needs no current, so a shared resistor ladder or DAC can drive the intercepts of many channels.

Choose RANGE for the rate that the decoder expects. The high range gives about 354 Hz at full scale and the low range about a ninth of it. The spike width is the same in both ranges, so the low range is not exactly a tenth of the high one (the range ratio is about 9.0 to 9.2).

Drive SPIKE into one logic gate. Each spike is a pulse of 134 to 221 us over the corners, and the channel is refractory for that time. The channel needs no clock and no reset. After a 10 us supply ramp it comes up silent at every corner: the silent bench counts no spike from the ramp on, including the time in which the reference starts (under 1.2 ms).

## Block figures

The model bench of the last `signoff run signoff/watnel.toml` measures each block alone at each corner's supply and temperature and at its searched code, with every block extracted. These are the figures that set the rate.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Trim code | 13 | 26 | 3 |
| Full-scale input current, high range (nA) | 1.87 | 2.11 | 1.70 |
| Full-scale input current, low range (nA) | 0.190 | 0.213 | 0.175 |
| Leak at half the threshold, high range (pA) | 204 | 224 | 196 |
| Membrane capacitance at half the threshold (pF) | 4.57 | 5.10 | 4.07 |
| Schmitt upper threshold V_H (V) | 0.96 | 1.09 | 0.81 |
| Schmitt trip delay (us) | 39.1 | 34.8 | 44.6 |
| Spike width, reset length (us) | 186 | 221 | 140 |
| Jitter at 40 Hz, estimate from .noise (%) | 0.17 | 0.16 | 0.085 |

A Python model in `model/` predicts the rate from these figures (doc/model.md). It agrees with the transistors within the model_agreement figures of the results table, and it gives the records above that are too long to simulate whole.
