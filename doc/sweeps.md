# Recorded sweeps

These sweeps run outside CI as make targets. Each was run on the schematic netlists with the kit's models at the corner given, at trim code 13 in the high range, and its printed result is copied here as it came out.

## Schmitt trigger thresholds

`make schmitt-thresholds` ramps the membrane node from 0 to 1.4 V and back at 0.35 V/ms on the Schmitt trigger alone, with the real bias block and the one-shot as its load, at tt and each pairing of supply and temperature. V_H and V_L are the membrane voltages at which fire crosses VDD/2 going up and going down.

| Temperature | VDD | V_H | V_L | Hysteresis |
|---|---|---|---|---|
| 0 C | 1.62 V | 0.996 V | 0.937 V | 59 mV |
| 0 C | 1.98 V | 1.005 V | 0.943 V | 62 mV |
| 70 C | 1.62 V | 0.897 V | 0.791 V | 106 mV |
| 70 C | 1.98 V | 0.907 V | 0.794 V | 112 mV |

At 27 C and 1.8 V the same bench gives V_H = 0.961 V and V_L = 0.884 V. Against that value, V_H moves by about 1% over the supply range at either temperature, rises by 3.6 to 4.6% at 0 C and falls by 5.6 to 6.7% at 70 C. This stays inside the 10% that the rate budget gives the threshold. The same bench gives V_H = 1.060 V at slow_cold and 0.846 V at fast_hot.

## Shaper headroom

`make shaper-headroom` runs an operating point of the bias block, the shaper and the membrane at slow_cold (ss, resistors and MIM high, 0 C) and 1.62 V, with VINT = 0.8 V and VIN = 1.1 V, the membrane held at 0.9 V and its reset off.

| Figure | Value |
|---|---|
| V_DS of the tail source | 0.367 V |
| V_SG of the conducting pair device at the full tail current | 0.453 V |
| Full-scale membrane current from the shaper | 1.63 nA |

The pair's V_SG is well under the 0.70 V that the headroom budget allows, and the tail source keeps more than 100 mV. The full-scale current is below the 2 nA of typical because the bias is untrimmed at this corner.
