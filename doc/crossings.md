# Crossings

The three sign-off corners pair the slow process with low supply and cold, and the fast process with high supply and hot. The crossings pair each process with the other extreme of supply, temperature or passives, where the threshold, the reference and the MIM move against each other. They run outside CI as `make crossings`, from `crossings/watnel.toml`, which is the channel's configuration with these five corners added.

| Corner | Process | Supply | Temperature | Resistors and MIM |
|---|---|---|---|---|
| ss_cold_high_supply | ss | 1.98 V | 0 C | high |
| ff_hot_low_supply | ff | 1.62 V | 70 C | low |
| ss_passives_low | ss | 1.62 V | 0 C | low |
| ff_passives_high | ff | 1.98 V | 70 C | high |
| ff_cold_low_supply | ff | 1.62 V | 0 C | low |

At each corner `make crossings` runs each block's shortest bench once: startup (bias block and one tap), schmitt (Schmitt trigger), headroom (shaper, both VINT ends), intercept (shaper and membrane, no mismatch, both VINT ends) and rate, which runs the trim search and then the membrane, Schmitt trigger and one-shot in the whole channel at both VINT ends and both supply ends. It also runs the tile's start-up deck (the reference and four taps) from `crossings/watnel_tile.toml`, the tile's configuration with the same five corners. Every block is simulated from its extracted layout. Every log is kept in `build/crossings/`. The figures below were copied from one run of `make crossings` on the channel resized for the tile, with every block drawn, the 22.3 x 22.3 um membrane units and the trim target at 354 Hz.

## Results at each corner

| Corner | settle_ms, one tap | settle_ms, four taps | V_H, V_L | Least pair V_SD | Intercept offset | Trim code | High range | Low range | Ratio | Shortest spike |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_high_supply | 1.37 ms | 1.46 ms | 1.093, 0.951 V | 0.195 V | 22.0, 23.5 mV | 25 | 309.9 to 344.0 Hz | 33.88 to 37.80 Hz | 9.10 to 9.15 | 199 us |
| ff_hot_low_supply | 0.32 ms | 0.39 ms | 0.875, 0.685 V | 0.195 V | 24.9, 26.5 mV | 3 | 388.8 to 420.6 Hz | 42.98 to 46.61 Hz | 9.02 to 9.05 | 135 us |
| ss_passives_low | 1.27 ms | 1.34 ms | 1.105, 0.995 V | 0.190 V | 22.2, 23.7 mV | 5 | 306.7 to 339.6 Hz | 33.65 to 37.44 Hz | 9.07 to 9.12 | 206 us |
| ff_passives_high | 0.23 ms | 0.35 ms | 0.859, 0.629 V | 0.202 V | 24.5, 26.1 mV | 21 | 387.4 to 420.1 Hz | 42.60 to 46.32 Hz | 9.07 to 9.09 | 134 us |
| ff_cold_low_supply | 0.89 ms | 0.96 ms | 0.963, 0.821 V | 0.122 V | 24.7, 26.3 mV | 3 | 308.7 to 338.6 Hz | 33.97 to 37.50 Hz | 9.03 to 9.09 | 194 us |

settle_ms is the slowest output of the start-up bench's four runs (both ramps in both ranges), with one tap (startup) and with four (tile_startup). The pair's V_SD, the intercept offsets and V_H, V_L are at the corner's own supply, the offsets at VINT = 0.3 and 0.8 V. The rates span 1.62 and 1.98 V and both VINT ends. The full-scale current changed by 1.68 to 2.08% from VINT = 0.55 V to either end. Every block worked at every crossing, and every binding row that the benches judge was met, with one exception that does not apply there: rate_fs_high_extracted, which the specification holds to 300 to 408 Hz at the typical corner only, read 407.3 and 420.1 Hz at ff_passives_high (`make crossings` exits 1 on that bench there), against the 240 to 520 Hz of rate_fs_high, which was met. The low range's slowest crossing reads 33.65 Hz, 12.2% above its 30 Hz limit, at ss_passives_low, 1.62 V and VINT = 0.8 V. The four taps settle within 2 ms at every crossing (1.46 ms at most).

At ff_cold_low_supply, the case of the review's finding V3, the pair's VINT half keeps 0.122 V at VINT = 0.3 V and full scale at code 13, the nominal code at which the headroom bench runs, above the 100 mV headroom rule (0.137 V before the resizing for the tile). The review's 90 mV was at code 0, and the search chooses code 3 at this corner.

## What the crossings changed

The first run of the crossings read 502 Hz in the high range at ff_hot_low_supply and ff_passives_high with 1.62 V and VINT = 0.3 V, with range ratios of 10.3 and 10.4, and every row still passed. One spike in each run had been counted twice, because gear integration with a 20 us maximum step flipped the set latch 0.6 us into the spike (doc/failures.md). The high-range runs now use a 10 us step, and the project row spike_pulse holds the shortest pulse on SPIKE to at least 50 us at every sign-off corner, so a split spike fails a row. The finer step then showed the range ratio at 8.76 at fast_hot, which the output cascodes' current density fixed (doc/failures.md). Those repairs were made with only the core drawn. The figures above come from a later run with every block drawn.
