# Bench CPU time

This file is written by `make cpu-times` (python3 -m watnel.cpu_times) from the run folders of the last
`signoff run` of each configuration. A command bench prints its own CPU time, the user and system time of
the bench and of every ngspice run that it started ("cpu"). A deck records the CPU time of its ngspice run
from ps as its last step, in whole seconds ("ngspice"). A command bench that failed before its figures is
given the span of its files' time stamps ("wall"). Checks other than the benches (DRC, LVS, extraction)
are not counted here.

## watnel

| Part | Bench | Corner | Runs | Seconds | Taken as |
|---|---|---|---|---|---|
| faults/leak_wiring/run/spec | model | fast_hot | 1 | 196 | cpu |
| faults/leak_wiring/run/spec | model | slow_cold | 1 | 222 | cpu |
| faults/leak_wiring/run/spec | model | typical | 1 | 236 | cpu |
| faults/reference_resistor_half/run/spec | rate | typical | 2 | 153 | cpu |
| spec | intercept | typical | 60 | 893 | ngspice |
| spec | jitter | fast_hot | 1 | 81 | cpu |
| spec | jitter | slow_cold | 1 | 92 | cpu |
| spec | jitter | typical | 1 | 117 | cpu |
| spec | model | fast_hot | 1 | 183 | cpu |
| spec | model | slow_cold | 1 | 164 | cpu |
| spec | model | typical | 1 | 164 | cpu |
| spec | power | typical | 1 | 65 | cpu |
| spec | rate | fast_hot | 5 | 367 | cpu |
| spec | rate | slow_cold | 5 | 339 | cpu |
| spec | rate | typical | 7 | 498 | cpu |
| spec | silent | fast_hot | 2 | 136 | cpu |
| spec | silent | slow_cold | 2 | 133 | cpu |
| spec | silent | typical | 2 | 127 | cpu |
| spec | startup | fast_hot | 1 | 3 | ngspice |
| spec | startup | slow_cold | 1 | 3 | ngspice |
| spec | startup | typical | 1 | 3 | ngspice |
| spec | tuning | fast_hot | 3 | 461 | cpu |
| spec | tuning | slow_cold | 3 | 462 | cpu |
| spec | tuning | typical | 3 | 447 | cpu |

All benches of watnel: 92.5 minutes.

## watnel_bias

| Part | Bench | Corner | Runs | Seconds | Taken as |
|---|---|---|---|---|---|
| faults/startup_sense_gate/run/spec | startup | fast_hot | 1 | 4 | ngspice |
| faults/startup_sense_gate/run/spec | startup | slow_cold | 1 | 3 | ngspice |
| faults/startup_sense_gate/run/spec | startup | typical | 1 | 3 | ngspice |
| spec | startup | fast_hot | 1 | 3 | ngspice |
| spec | startup | slow_cold | 1 | 3 | ngspice |
| spec | startup | typical | 1 | 3 | ngspice |

All benches of watnel_bias: 0.3 minutes.

## watnel_channel

| Part | Bench | Corner | Runs | Seconds | Taken as |
|---|---|---|---|---|---|
| spec | rate | typical | 2 | 459 | cpu |

All benches of watnel_channel: 7.7 minutes.

## watnel_membrane

| Part | Bench | Corner | Runs | Seconds | Taken as |
|---|---|---|---|---|---|
| spec | membrane | fast_hot | 1 | 0 | ngspice |
| spec | membrane | slow_cold | 1 | 0 | ngspice |
| spec | membrane | typical | 1 | 0 | ngspice |

All benches of watnel_membrane: 0.0 minutes.

## watnel_oneshot

| Part | Bench | Corner | Runs | Seconds | Taken as |
|---|---|---|---|---|---|
| spec | oneshot | fast_hot | 1 | 0 | ngspice |
| spec | oneshot | slow_cold | 1 | 0 | ngspice |
| spec | oneshot | typical | 1 | 0 | ngspice |

All benches of watnel_oneshot: 0.0 minutes.

## watnel_schmitt

| Part | Bench | Corner | Runs | Seconds | Taken as |
|---|---|---|---|---|---|
| spec | schmitt | fast_hot | 1 | 1 | ngspice |
| spec | schmitt | slow_cold | 1 | 1 | ngspice |
| spec | schmitt | typical | 1 | 1 | ngspice |

All benches of watnel_schmitt: 0.1 minutes.

## watnel_shaper

| Part | Bench | Corner | Runs | Seconds | Taken as |
|---|---|---|---|---|---|
| spec | intercept | typical | 60 | 19 | ngspice |

All benches of watnel_shaper: 0.3 minutes.

## watnel_tap

| Part | Bench | Corner | Runs | Seconds | Taken as |
|---|---|---|---|---|---|
| spec | tap | fast_hot | 1 | 0 | ngspice |
| spec | tap | slow_cold | 1 | 0 | ngspice |
| spec | tap | typical | 1 | 0 | ngspice |

All benches of watnel_tap: 0.0 minutes.

All benches of every configuration: 100.8 minutes.
