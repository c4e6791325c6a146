# Recorded sweeps

These sweeps run outside CI as make targets. Each was run on the present design, with the kit's models at the corner given and every block extracted from its layout (the spread model alone runs on the schematics, where it can name the devices), and its printed result is copied here as it came out.

## Rate spread between the channels of a tile

`make rate-spread` first runs the spread model (`python3 -m watnel.rate_spread`, the bench spread_model of `signoff/watnel_tile.toml`, on the schematics at typical and code 13). For each device group it takes the threshold mismatch of the kit's cards (sw_mm_vth0 over the square root of the gate area on each side of the group's mirror), divides it by Id/gm of the mirror's input device from an operating point, and multiplies it by the rate's sensitivity to that current, from the charge's share of the period and the leak's share of the input current (`model/spread.py`). The Schmitt trigger's threshold is referred to its load current through a threshold bench at two bias currents, and the intercept through the pair's gm/gmbs and the slope of the net current at full scale. The target then runs the tile's Monte Carlo, the tile_spread bench over 30 fixed-seed samples at typical and code 13, whose figure is the mean over the samples of each tile's sample standard deviation over its mean, divided by c4(4) = 0.9213.

| Group | Share allotted | Model | Monte Carlo of the group alone, schematic |
|---|---|---|---|
| Membrane's copy of the input current | 1.4% | 1.49% | 1.35% |
| Shaper's tail source | 1.4% | 1.54% | 1.54% with 324 um2 a side, before it grew to 400 |
| Bank and its high-range output | 1.0% | 0.51% | 0.54% |
| Pair and rectifying load (intercept) | 1.0% | 0.87% | 0.78% before the resizing, which left them alone |
| Tap | 0.7% | 0.64% | 0.85% with W=3 L=12 units, before they grew to W=4 L=16 |
| One-shot | 0.5% | 0.35% | 0.37% |
| Leak and Schmitt trigger | 0.5% | 0.23% and 0.48% (0.54% together) | 0.29% and 0.42% |
| Root sum of squares | 2.6% | 2.54% | |
| Monte Carlo of the whole tile, extracted blocks | | | 2.26% (high range), 3.05% (low range) |

The group columns of the Monte Carlo come from runs of eight tiles each, with the mismatch of every other device switched off through the kit's `mult` parameter, which scales only the mismatch term. They were made while the groups were sized and are not a make target; where a group changed after its run, the row says so. With Id/gm taken from an operating point the kit's coefficients need no scaling: on the design before the resizing the same model read 5.19% for the membrane copy, 6.08% for the tail and 1.14% for the bank against 5.41, 5.57 and 1.24% from the Monte Carlo. The model's sum, 2.54%, lies 12% above the tile's Monte Carlo in the high range. The model covers the high range only. The low range's spread is larger because its output is one bank unit against ten, and its leak one tap unit. The Schmitt trigger and the leak together take 0.54%, over their 0.5%, which the other groups' margins carry.

## Solver settings

`make solver-settings` runs the tuning bench at typical and the first five samples of the tile's spread bench twice: at the usual settings, where runs that read a rate to a percent or count spikes start at reltol 1e-3, and with `--at strict=1`, where every run takes reltol 1e-4 and half its usual maximum step (5 us in the high range, 25 us in the tuning bench's low range and 50 us in the tile's low range). Every block is extracted.

| Bench | Figure | Usual settings | Strict | Difference |
|---|---|---|---|---|
| tuning, typical, VINT = 0.3, 0.55 and 0.8 V | any rate at 60 to 300 mV, as a share of its range's full scale | | | at most 0.34% (high range), 0.26% (low range) |
| tuning, typical | tuning_step | 13.71% | 14.05% | 0.34 points |
| tile_spread, five samples | tile_spread_high, mean | 2.092% | 2.087% | 0.005 points |
| tile_spread, five samples | tile_spread_low, mean | 2.398% | 2.415% | 0.017 points |
| tile_spread, five samples | one channel's rate from its first interval | | | at most 0.77% (high range), 0.64% (low range) |
| tile_spread, five samples | one sample's spread | | | at most 0.19 points (low range) |

A channel's first interval moves by up to 0.77% with the settings, which enters each sample's spread, but over the samples it averages out: the five-sample mean moves by under 0.02 points in either range. The tuning rates move by at most 0.34% of full scale, against the 5% of model_agreement and the 5% steps of tuning_step. The strict tuning runs cost 1.4 to 1.5 times the CPU of the usual ones (232 against 167 s at VINT = 0.55 V), and the strict spread samples 0.9 to 3.3 times, since a usual run that splits a spike is run again.

## Schmitt trigger thresholds

`make schmitt-thresholds` ramps the membrane node from 0 to 1.4 V and back at 0.35 V/ms on the Schmitt trigger alone, with the real bias block and the one-shot as its load, at tt, code 13 and each pairing of supply and temperature. V_H and V_L are the membrane voltages at which fire crosses VDD/2 going up and going down, so V_H includes about 27 mV of trip delay on this ramp.

| Temperature | VDD | V_H | V_L | Hysteresis |
|---|---|---|---|---|
| 0 C | 1.62 V | 1.022 V | 0.888 V | 134 mV |
| 0 C | 1.98 V | 1.029 V | 0.886 V | 143 mV |
| 70 C | 1.62 V | 0.932 V | 0.758 V | 174 mV |
| 70 C | 1.98 V | 0.939 V | 0.753 V | 186 mV |

V_H moves by 0.6 to 0.8% over the supply range at either temperature and by 9.1% from 0 to 70 C, which stays inside the 10% that the rate budget gives the threshold over supply and temperature. The hysteresis grew from 62 to 118 mV with the capacitor that holds the sense node up at power-up (doc/failures.md). The Schmitt trigger must fall back below V_L during the reset, which holds the membrane at ground, so the wider hysteresis costs nothing.

## Shaper headroom

`make shaper-headroom` runs an operating point of the bias block, the shaper and the membrane at each corner with 1.62 V and code 13, with VIN at full scale (VINT + 300 mV), the membrane held at VDD/2 and its reset off.

| Corner | VINT | Tail source V_DS | Pair V_SD, VINT side | Pair V_SD, VIN side | Source over VINT well | Full-scale imem |
|---|---|---|---|---|---|---|
| typical | 0.3 V | 1.135 V | 0.187 V | 0.213 V | 0.185 V | 3.60 nA |
| typical | 0.8 V | 0.699 V | 0.624 V | 0.650 V | 0.121 V | 3.48 nA |
| slow_cold | 0.3 V | 1.076 V | 0.195 V | 0.229 V | 0.244 V | 3.12 nA |
| slow_cold | 0.8 V | 0.640 V | 0.632 V | 0.666 V | 0.180 V | 3.01 nA |
| fast_hot | 0.3 V | 1.198 V | 0.195 V | 0.206 V | 0.122 V | 4.36 nA |
| fast_hot | 0.8 V | 0.763 V | 0.632 V | 0.642 V | 0.057 V | 4.23 nA |

Every device of the stack keeps at least 187 mV, over the 100 mV (4 U_T) that the headroom rule asks. imem is the shaper's output, which the membrane's 2:1 mirror halves. The pair's common source sits up to 0.24 V above the VINT wells, which forward-biases those junctions by too little to conduct at these currents. The tail source is a series pair of devices, whose lower half works as the pair's linear part with about 23 mV across it (a schematic operating point at slow_cold), and its V_DS is taken across the whole pair.

## Range current ratio under mismatch

`make range-mismatch` runs the range_mirror bench (bias block, tap, shaper and membrane at full scale, code 13, membrane held at VDD/2) on 30 fixed-seed mismatch samples at typical, and prints the net membrane current in each range and their ratio. CI holds the same figure to a sigma of 2% of the mean in the row range_ratio_spread.

| Figure | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| Net current ratio, high over low | 10.02 | 0.162 (1.62%) | 9.66 | 10.26 |

Before the bank and its range outputs grew from W=2 L=4 to W=5 L=10 units the same bench read 9.92 plus or minus 0.40 (4.0%). The rate ratio follows the current ratio, lowered by the spike width (9.11 at typical against the current ratio's 10.0). The tile's spread bench measures channel 0's rate ratio in every sample as well.

## Pin loads with VIN at 0 V

`make pin-loads` runs an operating point of the bias block, the shaper and the membrane at code 13 in the high range, with the sensor at 0 V behind 100 kohm, at each corner and both VINT ends. It prints the current that VIN sources and the current that VINT draws.

| Corner | VINT | VIN sources | VINT draws |
|---|---|---|---|
| typical | 0.3 V | 0.21 nA | 0.34 pA |
| typical | 0.8 V | 10.1 nA | 2.1 pA |
| slow_cold | 0.3 V | 0.08 nA | 0.26 pA |
| slow_cold | 0.8 V | 8.0 nA | 2.0 pA |
| fast_hot | 0.3 V | 1.2 nA | 0.21 pA |
| fast_hot | 0.8 V | 13.7 nA | 2.7 pA |

The VIN current flows through the VIN wells, which the pair's common source forward-biases when VIN is far below VINT. The largest, 13.7 nA, drops 1.4 mV across the sensor's 100 kohm.

## Assembled channel at every corner

`make channel-corners` runs the rate bench of `signoff/watnel_channel.toml` on the assembled, extracted channel at slow_cold and fast_hot, where CI does not judge it (rate_fs_high_extracted is held to 300 to 408 Hz at typical alone). Each run searches its own trim code and measures at the corner's own supply and both VINT ends. The typical figures come from the last `signoff run signoff/watnel_channel.toml`. The shift is against the channel's configuration, `signoff/watnel.toml`, which simulates the same extracted blocks under the hand-written top level, from its last sign-off run at the same supply and VINT.

| Corner | VINT | Code | High range | Shift | Low range | Shift | Ratio |
|---|---|---|---|---|---|---|---|
| typical, 1.8 V | 0.3 V | 13 | 358.6 Hz | −0.44% | 39.46 Hz | −0.42% | 9.09 |
| typical, 1.8 V | 0.8 V | 13 | 346.6 Hz | −0.35% | 38.04 Hz | −0.43% | 9.11 |
| slow_cold, 1.62 V | 0.3 V | 25 | 320.0 Hz | −0.30% | 35.14 Hz | −0.36% | 9.11 |
| slow_cold, 1.62 V | 0.8 V | 25 | 308.4 Hz | −0.50% | 33.76 Hz | −0.34% | 9.13 |
| fast_hot, 1.98 V | 0.3 V | 3 | 418.5 Hz | −0.50% | 46.42 Hz | −0.42% | 9.02 |
| fast_hot, 1.98 V | 0.8 V | 3 | 405.7 Hz | −0.51% | 44.93 Hz | −0.46% | 9.03 |

The top-level wiring moves the rates by about half a percent at most, and every code is the same. Every figure is inside the specification's rows for its corner: the high range at fast_hot (418.5 Hz) lies above the 300 to 408 Hz that rate_fs_high_extracted sets at typical alone, and inside the 240 to 520 Hz of rate_fs_high. The low range at slow_cold, 1.62 V and VINT = 0.8 V reads 33.76 Hz on the assembled channel, 12.5% above its 30 Hz limit, and the range ratio at fast_hot 9.02, above the 8.8 to which the project row range_ratio_centred holds the channel's configuration.
