# Crossings

The three sign-off corners pair the slow process with low supply and cold, and the fast process with high supply and hot. The crossings pair each process with the other extreme of supply, temperature or passives, where the threshold, the reference and the MIM move against each other. They run outside CI as `make crossings`, from `crossings/watnel.toml`, which is the channel's configuration with these five corners added.

| Corner | Process | Supply | Temperature | Resistors and MIM |
|---|---|---|---|---|
| ss_cold_high_supply | ss | 1.98 V | 0 C | high |
| ff_hot_low_supply | ff | 1.62 V | 70 C | low |
| ss_passives_low | ss | 1.62 V | 0 C | low |
| ff_passives_high | ff | 1.98 V | 70 C | high |
| ff_cold_low_supply | ff | 1.62 V | 0 C | low |

At each corner `make crossings` runs each block's shortest bench once: startup (bias block), schmitt (Schmitt trigger), headroom (shaper, both VINT ends), intercept (shaper and membrane, no mismatch, both VINT ends) and rate, which runs the trim search and then the membrane, Schmitt trigger and one-shot in the whole channel at both VINT ends and both supply ends. Every block is simulated from its extracted layout. Every log is kept in `build/crossings/`. The figures below were copied from one run of `make crossings` with every block drawn, after the Schmitt trigger's start-up capacitor, the shorter one-shot ramp and the tighter integration tolerance went in.

## Results at each corner

| Corner | settle_ms | V_H, V_L | Least pair V_SD | Intercept offset | Trim code | High range | Low range | Ratio | Shortest spike |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_high_supply | 0.81 ms | 1.085, 1.002 V | 0.204 V | 20.7, 22.3 mV | 31 | 323.4 to 366.9 Hz | 36.03 to 41.06 Hz | 8.94 to 8.98 | 248 us |
| ff_hot_low_supply | 0.19 ms | 0.849, 0.676 V | 0.216 V | 22.3, 24.0 mV | 6 | 418.5 to 459.0 Hz | 47.04 to 52.03 Hz | 8.82 to 8.90 | 174 us |
| ss_passives_low | 0.76 ms | 1.097, 1.025 V | 0.199 V | 21.2, 22.9 mV | 9 | 324.1 to 367.5 Hz | 36.33 to 41.40 Hz | 8.88 to 8.92 | 250 us |
| ff_passives_high | 0.10 ms | 0.833, 0.644 V | 0.223 V | 21.3, 23.0 mV | 26 | 416.6 to 458.6 Hz | 46.54 to 51.42 Hz | 8.92 to 8.95 | 174 us |
| ff_cold_low_supply | 0.51 ms | 0.950, 0.853 V | 0.137 V | 23.1, 25.0 mV | 6 | 322.1 to 362.5 Hz | 36.24 to 41.01 Hz | 8.84 to 8.89 | 249 us |

settle_ms is the fast ramp's. The pair's V_SD, the intercept offsets and V_H, V_L are at the corner's own supply, the offsets at VINT = 0.3 and 0.8 V. The rates span 1.62 and 1.98 V and both VINT ends. The full-scale current changed by 2.12 to 2.61% from VINT = 0.55 V to either end. Every block worked at every crossing, and every binding row that the benches judge was met, with one exception that does not apply there: rate_fs_high_extracted, which the specification holds to 300 to 408 Hz at the typical corner only, read 418.5 to 459.0 Hz at the two fast, hot crossings, against the 240 to 520 Hz of rate_fs_high, which was met. ss_cold_high_supply needs the top trim code, 31.

At ff_cold_low_supply, the case of the review's finding V3, the pair's VINT half keeps 0.137 V at VINT = 0.3 V and full scale with the searched code 6, above the 100 mV headroom rule. The review's 90 mV was at code 0, which the search does not choose at this corner.

## What the crossings changed

The first run of the crossings read 502 Hz in the high range at ff_hot_low_supply and ff_passives_high with 1.62 V and VINT = 0.3 V, with range ratios of 10.3 and 10.4, and every row still passed. One spike in each run had been counted twice, because gear integration with a 20 us maximum step flipped the set latch 0.6 us into the spike (doc/failures.md). The high-range runs now use a 10 us step, and the project row spike_pulse holds the shortest pulse on SPIKE to at least 50 us at every sign-off corner, so a split spike fails a row. The finer step then showed the range ratio at 8.76 at fast_hot, which the output cascodes' current density fixed (doc/failures.md). Those repairs were made with only the core drawn. The figures above come from a later run with every block drawn.
