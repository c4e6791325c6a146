# Recorded sweeps

These sweeps run outside CI as make targets. Each was run with the kit's models at the corner given, with the bias block and the shaper extracted from their layouts and the other blocks from their schematics, and its printed result is copied here as it came out. The Schmitt threshold, headroom, range mismatch and pin-load sweeps were run before the reference was split from the per-channel tap and before the membrane and one-shot capacitors were last resized. The split keeps every device and node of the bias circuit, those benches run at the fixed code 13, and none of them reads the two capacitors, so they were not run again. The assembled channel's table below is from the present design.

## Schmitt trigger thresholds

`make schmitt-thresholds` ramps the membrane node from 0 to 1.4 V and back at 0.35 V/ms on the Schmitt trigger alone, with the real bias block and the one-shot as its load, at tt, code 13 and each pairing of supply and temperature. V_H and V_L are the membrane voltages at which fire crosses VDD/2 going up and going down.

| Temperature | VDD | V_H | V_L | Hysteresis |
|---|---|---|---|---|
| 0 C | 1.62 V | 0.997 V | 0.935 V | 62 mV |
| 0 C | 1.98 V | 1.008 V | 0.942 V | 65 mV |
| 70 C | 1.62 V | 0.900 V | 0.788 V | 112 mV |
| 70 C | 1.98 V | 0.910 V | 0.792 V | 118 mV |

At 27 C and 1.8 V the same bench gives V_H = 0.961 V. Against that value, V_H moves by about 1% over the supply range at either temperature, rises by 3.7 to 4.9% at 0 C and falls by 5.3 to 6.3% at 70 C. This stays inside the 10% that the rate budget gives the threshold.

## Shaper headroom

`make shaper-headroom` runs an operating point of the bias block, the shaper and the membrane at each corner with 1.62 V and code 13, with VIN at full scale (VINT + 300 mV), the membrane held at VDD/2 and its reset off.

| Corner | VINT | Tail source V_DS | Pair V_SD, VINT side | Pair V_SD, VIN side | Source over VINT well | Full-scale imem |
|---|---|---|---|---|---|---|
| typical | 0.3 V | 1.129 V | 0.201 V | 0.219 V | 0.191 V | 1.84 nA |
| typical | 0.8 V | 0.693 V | 0.639 V | 0.655 V | 0.127 V | 1.77 nA |
| slow_cold | 0.3 V | 1.072 V | 0.204 V | 0.233 V | 0.248 V | 1.59 nA |
| slow_cold | 0.8 V | 0.636 V | 0.641 V | 0.670 V | 0.184 V | 1.52 nA |
| fast_hot | 0.3 V | 1.191 V | 0.216 V | 0.213 V | 0.129 V | 2.25 nA |
| fast_hot | 0.8 V | 0.755 V | 0.653 V | 0.649 V | 0.065 V | 2.17 nA |

Every device of the stack keeps at least 200 mV, twice the 100 mV (4 U_T) that the headroom rule asks. The pair's common source sits up to 0.25 V above the VINT wells, which forward-biases those junctions by too little to conduct at these currents.

## Range current ratio under mismatch

`make range-mismatch` runs the range_mirror bench (bias block, shaper and membrane at full scale, code 13, membrane held at VDD/2) on 30 fixed-seed mismatch samples at typical, and prints the net membrane current in each range and their ratio.

| Figure | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| Net current ratio, high over low | 9.92 | 0.40 | 9.14 | 10.73 |

Without mismatch the same bench gives 9.89 at typical, 9.91 at slow_cold and 9.83 at fast_hot. The rate ratio follows the current ratio, lowered by the spike width (8.94 against 9.89 at typical), so the least sample corresponds to a rate ratio near 8.3. That figure is an estimate from the current ratio and was not simulated as a rate.

## Pin loads with VIN at 0 V

`make pin-loads` runs an operating point of the bias block, the shaper and the membrane at code 13 in the high range, with the sensor at 0 V behind 100 kohm, at each corner and both VINT ends. It prints the current that VIN sources and the current that VINT draws.

| Corner | VINT | VIN sources | VINT draws |
|---|---|---|---|
| typical | 0.3 V | 0.24 nA | 0.32 pA |
| typical | 0.8 V | 10.3 nA | 2.1 pA |
| slow_cold | 0.3 V | 0.09 nA | 0.25 pA |
| slow_cold | 0.8 V | 8.1 nA | 2.0 pA |
| fast_hot | 0.3 V | 1.5 nA | 0.06 pA |
| fast_hot | 0.8 V | 14.1 nA | 2.7 pA |

The VIN current flows through the VIN wells, which the pair's common source forward-biases when VIN is far below VINT. The largest, 14.1 nA, drops 1.4 mV across the sensor's 100 kohm.

## Assembled channel at every corner

`make channel-corners` runs the rate bench of `signoff/watnel_channel.toml` on the assembled, extracted channel at slow_cold and fast_hot, where CI does not judge it (rate_fs_high_extracted is held to 300 to 408 Hz at typical alone). Each run searches its own trim code and measures at the corner's own supply and both VINT ends. The typical figures come from the last `signoff run signoff/watnel_channel.toml`. The shift is against the channel's configuration, `signoff/watnel.toml`, which simulates the same extracted blocks under the hand-written top level, from its last sign-off run at the same supply and VINT.

| Corner | VINT | Code | High range | Shift | Low range | Shift | Ratio |
|---|---|---|---|---|---|---|---|
| typical, 1.8 V | 0.3 V | 13 | 357.5 Hz | −0.45% | 39.29 Hz | −0.08% | 9.10 |
| typical, 1.8 V | 0.8 V | 13 | 342.5 Hz | −0.21% | 37.52 Hz | −0.14% | 9.13 |
| slow_cold, 1.62 V | 0.3 V | 26 | 318.9 Hz | −0.49% | 34.85 Hz | −0.08% | 9.15 |
| slow_cold, 1.62 V | 0.8 V | 26 | 304.3 Hz | −0.28% | 33.15 Hz | −0.13% | 9.18 |
| fast_hot, 1.98 V | 0.3 V | 3 | 429.3 Hz | −0.46% | 47.79 Hz | −0.25% | 8.98 |
| fast_hot, 1.98 V | 0.8 V | 3 | 413.0 Hz | −0.52% | 45.92 Hz | −0.19% | 9.00 |

The runs were made with the reference split from the tap, every block drawn as it is now and the trim target at 354 Hz. The top-level wiring moves the rates by about half a percent at most, and every code is the same. Every figure is inside the specification's rows for its corner. The low range at slow_cold, 1.62 V and VINT = 0.8 V reads 33.15 Hz on the assembled channel, 10.5% above its 30 Hz limit, and the range ratio at fast_hot 8.98, above the 8.8 to which the project row range_ratio_centred holds the channel's configuration.
