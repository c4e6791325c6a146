# Crossings

The three sign-off corners pair the slow process with low supply and cold, and the fast process with high supply and hot. The crossings pair each process with the other extreme of supply, temperature or passives, where the threshold, the reference and the MIM move against each other. They run outside CI as `make crossings`, from `crossings/watnel.toml`, which is the channel's configuration with these five corners added.

| Corner | Process | Supply | Temperature | Resistors and MIM |
|---|---|---|---|---|
| ss_cold_high_supply | ss | 1.98 V | 0 C | high |
| ff_hot_low_supply | ff | 1.62 V | 70 C | low |
| ss_passives_low | ss | 1.62 V | 0 C | low |
| ff_passives_high | ff | 1.98 V | 70 C | high |
| ff_cold_low_supply | ff | 1.62 V | 0 C | low |

At each corner `make crossings` runs each block's shortest bench once: startup (bias block), schmitt (Schmitt trigger), headroom (shaper, both VINT ends), intercept (shaper and membrane, no mismatch, both VINT ends) and rate, which runs the trim search and then the membrane, Schmitt trigger and one-shot in the whole channel at both VINT ends and both supply ends. Every block is simulated from its extracted layout. Every log is kept in `build/crossings/`. The figures below were copied from one run of `make crossings` with every block drawn, after the Schmitt trigger's start-up capacitor, the smaller membrane and one-shot capacitors and the tighter integration tolerance went in.

## Results at each corner

| Corner | settle_ms | V_H, V_L | Least pair V_SD | Intercept offset | Trim code | High range | Low range | Ratio | Shortest spike |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_high_supply | 0.81 ms | 1.085, 1.002 V | 0.204 V | 20.7, 22.3 mV | 26 | 323.6 to 366.1 Hz | 36.00 to 41.07 Hz | 8.91 to 8.99 | 244 us |
| ff_hot_low_supply | 0.19 ms | 0.849, 0.676 V | 0.216 V | 22.3, 24.0 mV | 3 | 416.9 to 457.6 Hz | 46.92 to 51.87 Hz | 8.82 to 8.88 | 171 us |
| ss_passives_low | 0.76 ms | 1.097, 1.026 V | 0.199 V | 21.2, 22.9 mV | 6 | 324.4 to 367.2 Hz | 36.28 to 41.36 Hz | 8.88 to 8.94 | 246 us |
| ff_passives_high | 0.10 ms | 0.833, 0.644 V | 0.223 V | 21.3, 23.0 mV | 21 | 415.0 to 455.3 Hz | 46.39 to 51.30 Hz | 8.88 to 8.95 | 171 us |
| ff_cold_low_supply | 0.51 ms | 0.950, 0.853 V | 0.137 V | 23.1, 25.0 mV | 3 | 321.3 to 360.7 Hz | 36.07 to 40.81 Hz | 8.84 to 8.91 | 247 us |

settle_ms is the fast ramp's. The pair's V_SD, the intercept offsets and V_H, V_L are at the corner's own supply, the offsets at VINT = 0.3 and 0.8 V. The rates span 1.62 and 1.98 V and both VINT ends. The full-scale current changed by 2.13 to 2.61% from VINT = 0.55 V to either end. Every block worked at every crossing, and every binding row that the benches judge was met, with one exception that does not apply there: rate_fs_high_extracted, which the specification holds to 300 to 408 Hz at the typical corner only, read 415.0 to 457.6 Hz at the two fast, hot crossings, against the 240 to 520 Hz of rate_fs_high, which was met.

At ff_cold_low_supply, the case of the review's finding V3, the pair's VINT half keeps 0.137 V at VINT = 0.3 V and full scale at code 13, the nominal code at which the headroom bench runs, above the 100 mV headroom rule. The review's 90 mV was at code 0, and the search chooses code 3 at this corner.

## What the crossings changed

The first run of the crossings read 502 Hz in the high range at ff_hot_low_supply and ff_passives_high with 1.62 V and VINT = 0.3 V, with range ratios of 10.3 and 10.4, and every row still passed. One spike in each run had been counted twice, because gear integration with a 20 us maximum step flipped the set latch 0.6 us into the spike (doc/failures.md). The high-range runs now use a 10 us step, and the project row spike_pulse holds the shortest pulse on SPIKE to at least 50 us at every sign-off corner, so a split spike fails a row. The finer step then showed the range ratio at 8.76 at fast_hot, which the output cascodes' current density fixed (doc/failures.md). Those repairs were made with only the core drawn. The figures above come from a later run with every block drawn.
