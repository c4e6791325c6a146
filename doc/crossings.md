# Crossings

The three sign-off corners pair the slow process with low supply and cold, and the fast process with high supply and hot. The crossings pair each process with the other extreme of supply, temperature or passives, where the threshold, the reference and the MIM move against each other. They run outside CI as `make crossings`, from `crossings/watnel.toml`, which is the channel's configuration with these five corners added.

| Corner | Process | Supply | Temperature | Resistors and MIM |
|---|---|---|---|---|
| ss_cold_high_supply | ss | 1.98 V | 0 C | high |
| ff_hot_low_supply | ff | 1.62 V | 70 C | low |
| ss_passives_low | ss | 1.62 V | 0 C | low |
| ff_passives_high | ff | 1.98 V | 70 C | high |
| ff_cold_low_supply | ff | 1.62 V | 0 C | low |

At each corner `make crossings` runs each block's shortest bench once: startup (bias block), schmitt (Schmitt trigger), headroom (shaper, both VINT ends), intercept (shaper and membrane, no mismatch, both VINT ends) and rate, which runs the trim search and then the membrane, Schmitt trigger and one-shot in the whole channel at both VINT ends. The bias block and the shaper are simulated from their extracted layouts and the other blocks from their schematics. Every log is kept in `build/crossings/`. The figures below were copied from one run of `make crossings` on the current design.

## Results at each corner's own supply

| Corner | settle_ms | V_H, V_L | Least pair V_SD | Intercept offset | Trim code | High range | Low range | Ratio | Shortest spike |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_high_supply | 0.81 ms | 1.072, 1.018 V | 0.204 V | 20.7, 22.3 mV | 28 | 349.7 to 365.8 Hz | 39.00 to 40.95 Hz | 8.93 to 8.97 | 239 us |
| ff_hot_low_supply | 0.19 ms | 0.839, 0.684 V | 0.213 V | 22.3, 24.0 mV | 4 | 420.7 to 437.9 Hz | 47.11 to 49.08 Hz | 8.92 to 8.93 | 148 us |
| ss_passives_low | 0.76 ms | 1.088, 1.037 V | 0.199 V | 21.2, 22.9 mV | 6 | 318.1 to 332.9 Hz | 35.50 to 37.29 Hz | 8.93 to 8.96 | 278 us |
| ff_passives_high | 0.10 ms | 0.820, 0.656 V | 0.219 V | 21.3, 23.0 mV | 22 | 435.6 to 452.2 Hz | 48.57 to 50.55 Hz | 8.95 to 8.97 | 147 us |
| ff_cold_low_supply | 0.51 ms | 0.941, 0.865 V | 0.137 V | 23.1, 25.0 mV | 4 | 322.8 to 337.1 Hz | 36.11 to 37.80 Hz | 8.92 to 8.94 | 260 us |

The intercept offsets and the rates are given at VINT = 0.3 and 0.8 V. The full-scale current changed by 2.13 to 2.61% from VINT = 0.55 V to either end. Every block worked at every crossing. Every binding row that the benches judge was met, with one exception that does not apply there: rate_fs_high_extracted, which the specification holds to 300 to 408 Hz at the typical corner only, read 420.7 to 452.2 Hz at the two fast, hot crossings, against the 240 to 520 Hz of rate_fs_high, which was met.

At ff_cold_low_supply, the case of the review's finding V3, the pair's VINT half keeps 0.137 V at VINT = 0.3 V and full scale with the searched code 4, above the 100 mV headroom rule. The review's 90 mV was at code 0, which the search does not choose at this corner.

## What the crossings changed

The first run of the crossings read 502 Hz in the high range at ff_hot_low_supply and ff_passives_high with 1.62 V and VINT = 0.3 V, with range ratios of 10.3 and 10.4, and every row still passed. One spike in each run had been counted twice, because gear integration with a 20 us maximum step flipped the set latch 0.6 us into the spike (doc/failures.md). The high-range runs now use a 10 us step, and the project row spike_pulse holds the shortest pulse on SPIKE to at least 50 us at every sign-off corner, so a split spike fails a row. The finer step then showed the range ratio at 8.76 at fast_hot, which the output cascodes' current density fixed (doc/failures.md). The figures above come from the run after both repairs.
