# Crossings

The three sign-off corners pair the slow process with low supply and cold, and the fast process with high supply and hot. The crossings pair each process with the other extreme of supply, temperature or passives, where the threshold, the reference and the MIM move against each other. They run outside CI as `make crossings`, from `crossings/watnel.toml`, which is the channel's configuration with these five corners added.

| Corner | Process | Supply | Temperature | Resistors and MIM |
|---|---|---|---|---|
| ss_cold_high_supply | ss | 1.98 V | 0 C | high |
| ff_hot_low_supply | ff | 1.62 V | 70 C | low |
| ss_passives_low | ss | 1.62 V | 0 C | low |
| ff_passives_high | ff | 1.98 V | 70 C | high |
| ff_cold_low_supply | ff | 1.62 V | 0 C | low |

At each corner `make crossings` runs each block's shortest bench once: startup (bias block and tap), schmitt (Schmitt trigger), headroom (shaper, both VINT ends), intercept (shaper and membrane, no mismatch, both VINT ends) and rate, which runs the trim search and then the membrane, Schmitt trigger and one-shot in the whole channel at both VINT ends and both supply ends. Every block is simulated from its extracted layout. Every log is kept in `build/crossings/`. The figures below were copied from one run of `make crossings` after the reference was split from the per-channel tap, with every block drawn, the 14 x 14 um one-shot capacitor, the 23 x 23 um membrane units and the trim target at 354 Hz.

## Results at each corner

| Corner | settle_ms | V_H, V_L | Least pair V_SD | Intercept offset | Trim code | High range | Low range | Ratio | Shortest spike |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_high_supply | 1.00 ms | 1.083, 1.003 V | 0.204 V | 20.7, 22.3 mV | 26 | 305.2 to 346.1 Hz | 33.20 to 37.88 Hz | 9.14 to 9.19 | 190 us |
| ff_hot_low_supply | 0.22 ms | 0.848, 0.676 V | 0.216 V | 22.3, 24.0 mV | 3 | 392.3 to 431.3 Hz | 43.27 to 47.91 Hz | 9.00 to 9.07 | 134 us |
| ss_passives_low | 0.94 ms | 1.096, 1.026 V | 0.199 V | 21.2, 22.9 mV | 6 | 306.3 to 346.5 Hz | 33.47 to 38.17 Hz | 9.08 to 9.15 | 193 us |
| ff_passives_high | 0.13 ms | 0.832, 0.645 V | 0.223 V | 21.3, 23.0 mV | 21 | 390.4 to 430.4 Hz | 42.76 to 47.33 Hz | 9.09 to 9.13 | 134 us |
| ff_cold_low_supply | 0.60 ms | 0.950, 0.853 V | 0.137 V | 23.1, 25.0 mV | 3 | 304.0 to 340.4 Hz | 33.28 to 37.67 Hz | 9.04 to 9.13 | 193 us |

settle_ms is the slowest of the start-up bench's four runs (both ramps in both ranges). The pair's V_SD, the intercept offsets and V_H, V_L are at the corner's own supply, the offsets at VINT = 0.3 and 0.8 V. The rates span 1.62 and 1.98 V and both VINT ends. The full-scale current changed by 2.13 to 2.61% from VINT = 0.55 V to either end. Every block worked at every crossing, and every binding row that the benches judge was met, with one exception that does not apply there: rate_fs_high_extracted, which the specification holds to 300 to 408 Hz at the typical corner only, read 413.4 and 430.4 Hz at ff_passives_high (`make crossings` exits 1 on that bench there), against the 240 to 520 Hz of rate_fs_high, which was met. The low range's slowest crossing reads 33.20 Hz, 10.7% above its 30 Hz limit, at the same supply and VINT as slow_cold.

At ff_cold_low_supply, the case of the review's finding V3, the pair's VINT half keeps 0.137 V at VINT = 0.3 V and full scale at code 13, the nominal code at which the headroom bench runs, above the 100 mV headroom rule. The review's 90 mV was at code 0, and the search chooses code 3 at this corner.

## What the crossings changed

The first run of the crossings read 502 Hz in the high range at ff_hot_low_supply and ff_passives_high with 1.62 V and VINT = 0.3 V, with range ratios of 10.3 and 10.4, and every row still passed. One spike in each run had been counted twice, because gear integration with a 20 us maximum step flipped the set latch 0.6 us into the spike (doc/failures.md). The high-range runs now use a 10 us step, and the project row spike_pulse holds the shortest pulse on SPIKE to at least 50 us at every sign-off corner, so a split spike fails a row. The finer step then showed the range ratio at 8.76 at fast_hot, which the output cascodes' current density fixed (doc/failures.md). Those repairs were made with only the core drawn. The figures above come from a later run with every block drawn.
