# Watnel

Watnel is a leaky integrate-and-fire afferent channel for the tactile front end of a prosthetic-hand controller chip, built in SKY130 from sky130_fd_pr devices. It turns the voltage of one mechanoreceptor (VIN) into digital spikes (SPIKE). The channel stays silent while VIN is below the intercept set on VINT (0.3 to 0.8 V) and fires at a rate that rises with VIN − VINT up to full scale, 300 mV above the intercept. RANGE selects the high range (375 Hz at full scale) or the low range (a tenth of the current), and TRIM4..TRIM0 trim every bias current once per die. An intercept-shaping stage, a PMOS differential pair with a rectifying load, passes current to the membrane only above the intercept. The whole channel runs the high range at full scale on about 200 nW.

```
                     RANGE   TRIM4..TRIM0
                       |       |
                  +----v-------v----+
                  |   watnel_bias   |
                  +--+---------+--+-+
             ib_tail |         |  | ib_schmitt, ib_oneshot
                     |  ib_leak|  +------------------+-----------------+
                     |         +-------+             |                 |
                     v                 v             v                 v
 VIN --100 kohm--> +--------+  imem  +----------+ vmem +---------+ fire +---------+
                   | shaper |------->| membrane |----->| schmitt |----->| oneshot |--> SPIKE
 VINT -----------> +--------+        +----------+      +---------+      +----+----+
                                          ^                                  |
                                          +-------------- reset -------------+
```

## Results

Every figure below comes from the schematic netlists (junction areas and estimated wire loads, no layout yet) at the typical corner (tt, 27 C, 1.8 V unless the row sets the supply) and trim code 13, untrimmed. All were made by one run of `signoff run signoff/watnel.toml`, except where the Run column says otherwise. The limits are the specification's. The full table over all three corners is in `build/signoff/watnel/spec/table.md` after a run, and what is not met is listed in `signoff/pending`.

| Row | Limit | Typical figure | Run | Status |
|---|---|---|---|---|
| rate_fs_high_extracted | 300 to 408 Hz | 379.5 Hz (VINT 0.3 V), 372.4 Hz (VINT 0.8 V) | rate bench | met on the schematic; the channel is not drawn yet |
| rate_fs_high | 240 to 520 Hz | 353.1 to 402.0 Hz over 1.62 to 1.98 V and both VINT | rate bench | met at typical; open at the other corners |
| rate_fs_low | 30 to 60 Hz | 40.6 to 47.5 Hz | rate bench | met at typical; open at the other corners |
| range_ratio | 8 to 12 | 8.46 to 8.69 | rate bench | met |
| silent_below_intercept | 0 spikes in 0.5 s | 0 | silent bench | met |
| intercept_sigma | at most 15 mV | 4.15 mV (30 fixed-seed samples) | intercept bench | met |
| reference_settling | at most 2 ms | 0.51 ms | startup bench | met |
| power_high_fs | at most 450 nW | 202 nW | power bench | met |
| model_agreement | at most 5% | none | none | the model is not built yet |
| function_typical | 1 | 1 | tuning bench | met |
| function_corners | 1 | 1 | tuning bench | met |
| energy_per_spike (stretch) | at most 1.2 nJ | 0.54 nJ | power bench | met |
| isi_jitter (stretch) | under 1% | 0.091%, an estimate from .noise of the membrane current | jitter command | met at typical; not measured at slow_cold, where the untrimmed low range stays below 40 Hz |
| tuning_step (project row) | at least 5% of full scale | 0.27% | tuning bench | open |

![Tuning curve](doc/tuning.png)

The tuning curve above was made by `make tuning` on the schematic at the typical corner. The hollow markers are the inputs 50 mV below the intercept, where the channel is silent. The curve is flat in its upper half because the input pair is fully steered about 150 mV above the intercept (see doc/design_review.rst, case S2).

## Quick start

You need ngspice, the SKY130 kit under `$PDK_ROOT` (sky130A), Python 3 with pip, GNU make and `signoff`, the project's sign-off command. The make targets install the Python packages of `requirements.txt` on first use.

To run the main job, the tuning curve at the typical corner in both ranges, printed and saved as `doc/tuning.png`:

    make tuning

To run the tests (the project's own unit tests, then `signoff run` whole on every configuration in `signoff/`):

    make test

`signoff` is a tool that the project needs and does not contain. The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`, which CI prints.

## Pins

| Pin | Direction | Range | Notes |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | one supply |
| VSS | ground | 0 V | substrate tie |
| VIN | analog input | 0 V to VDD | sensor behind 100 kohm, gate load only |
| VINT | analog input | 0.3 to 0.8 V | intercept, gate load only |
| RANGE | digital input | VSS or VDD | 1 selects the high range |
| TRIM4..TRIM0 | digital inputs | VSS or VDD | rate trim, code 13 is nominal |
| SPIKE | digital output | VSS or VDD | one pulse of about 260 us per spike, drives a logic gate |

## Blocks

Each block is one hand-written SPICE subcircuit in `cells/`, and `cells/watnel.spice` instantiates the five with estimated wire loads on the bias lines and the membrane nets. Biases travel between blocks as currents, and each client mirrors its current from its own diode-connected device.

| Cell | Contents |
|---|---|
| watnel_bias | Weak-inversion beta multiplier (1:4 nfet_01v8 pair, 2.8 Mohm of res_high_po) with a capacitive start-up kick, a 5-bit trim of 0.61 to 1.54 times nominal built from unit legs, and the RANGE switch on ib_tail and ib_leak. 20 nA per core branch. |
| watnel_shaper | pfet_01v8_lvt input pair in an n-well tied to the tail, with a rectifying NMOS load and a 1:10 output to the membrane (2 nA at full scale in the high range). |
| watnel_membrane | Four 1.22 pF cap_mim_m3_1 units, a PMOS mirror of the shaper's output, a 1:10 long-channel leak mirrored from ib_leak and a long reset switch. |
| watnel_schmitt | Current-starved threshold two V_GS above VSS (about 0.96 V), with a switched sink for hysteresis and two starved inverters. |
| watnel_oneshot | Cross-coupled NOR latch set by fire, a 1 nA ramp on a MIM capacitor against a VSS-referenced comparator that clears it, the reset driver and an unstarved output buffer. |

## Benches and tests

The benches in `benches/` are plain ngspice decks that `signoff` runs at each corner. The whole-channel decks include `benches/channel_fixture.spice`, which drives VIN from a source behind 100 kohm, RANGE and TRIM through 1 kohm with 10 ns edges, and loads SPIKE with an inverter sized as sky130_fd_sc_hd__inv_1 plus 5 fF. The decks write traces, and `python3 -m watnel.post BENCH` turns them into figures. A rate is 0 when no spike occurs. The jitter estimate is a command bench, `python3 -m watnel.jitter`, which searches the low-range input for 40 Hz and integrates the .noise spectrum of the membrane current over one interval.

| Bench | What it runs |
|---|---|
| rate | full scale in each range |
| silent | VIN = VINT − 50 mV for 0.5 s in each range |
| intercept | DC sweep of VIN on the bias block, shaper and membrane with the reset held off |
| startup | bias block with its client diodes, supply ramps of 10 us and 1 ms |
| power | ten periods at full scale in the high range |
| tuning | 50 mV below the intercept and five inputs up to full scale, in both ranges |
| jitter | search for 40 Hz in the low range, then .noise |
| schmitt, headroom | the recorded sweeps of doc/sweeps.md |

The measurement code in `watnel/` has its own tests in `tests/`, run by pytest.

## Documents

- `doc/design_review.rst`: the review findings and the test or run that covers each.
- `doc/failures.md`: the design failures met so far, with cause and fix.
- `doc/sweeps.md`: the sweeps that run outside CI.
