# Bench CPU time

This file is written by `make cpu-times` (python3 -m watnel.cpu_times) from the run folders of the last
`signoff run` of each configuration in build/signoff. A command bench prints its own CPU time (user and
system time of the bench and of every ngspice run that it started, "cpu"), and a deck's time is the time from the
mark that it leaves as its analyses start to the last line of its log ("elapsed"), which is the CPU time of
its single-thread ngspice run while no more runs than cores share the machine. A command bench that failed before its figures is given the span of its files'
time stamps ("wall"). Checks other than the benches (DRC, LVS, extraction) are not counted here.

## watnel

| Part | Bench | Corner | Runs | Seconds | Taken as |
|---|---|---|---|---|---|
| faults/leak_wiring/run/spec | model | fast_hot | 1 | 190 | cpu |
| faults/leak_wiring/run/spec | model | slow_cold | 1 | 216 | cpu |
| faults/leak_wiring/run/spec | model | typical | 1 | 233 | cpu |
| faults/reference_resistor_half/run/spec | rate | typical | 2 | 151 | cpu |
| spec | intercept | typical | 60 | 1093 | elapsed |
| spec | jitter | fast_hot | 1 | 87 | cpu |
| spec | jitter | slow_cold | 1 | 99 | cpu |
| spec | jitter | typical | 1 | 126 | cpu |
| spec | model | fast_hot | 1 | 204 | cpu |
| spec | model | slow_cold | 1 | 183 | cpu |
| spec | model | typical | 1 | 181 | cpu |
| spec | power | typical | 1 | 71 | cpu |
| spec | rate | fast_hot | 5 | 355 | cpu |
| spec | rate | slow_cold | 5 | 328 | cpu |
| spec | rate | typical | 7 | 462 | cpu |
| spec | silent | fast_hot | 2 | 143 | cpu |
| spec | silent | slow_cold | 2 | 138 | cpu |
| spec | silent | typical | 2 | 126 | cpu |
| spec | startup | fast_hot | 1 | 3 | elapsed |
| spec | startup | slow_cold | 1 | 3 | elapsed |
| spec | startup | typical | 1 | 3 | elapsed |
| spec | tuning | fast_hot | 3 | 480 | cpu |
| spec | tuning | slow_cold | 3 | 483 | cpu |
| spec | tuning | typical | 3 | 479 | cpu |

All benches of watnel: 97.3 minutes.

## watnel_bias

| Part | Bench | Corner | Runs | Seconds | Taken as |
|---|---|---|---|---|---|
| faults/startup_sense_gate/run/spec | startup | fast_hot | 1 | 6 | elapsed |
| faults/startup_sense_gate/run/spec | startup | slow_cold | 1 | 5 | elapsed |
| faults/startup_sense_gate/run/spec | startup | typical | 1 | 3 | elapsed |
| spec | startup | fast_hot | 1 | 9 | elapsed |
| spec | startup | slow_cold | 1 | 8 | elapsed |
| spec | startup | typical | 1 | 9 | elapsed |

All benches of watnel_bias: 0.7 minutes.

## watnel_channel

| Part | Bench | Corner | Runs | Seconds | Taken as |
|---|---|---|---|---|---|
| spec | rate | typical | 2 | 455 | cpu |

All benches of watnel_channel: 7.6 minutes.

## watnel_membrane

| Part | Bench | Corner | Runs | Seconds | Taken as |
|---|---|---|---|---|---|
| spec | membrane | fast_hot | 1 | 2 | elapsed |
| spec | membrane | slow_cold | 1 | 2 | elapsed |
| spec | membrane | typical | 1 | 2 | elapsed |

All benches of watnel_membrane: 0.1 minutes.

## watnel_oneshot

| Part | Bench | Corner | Runs | Seconds | Taken as |
|---|---|---|---|---|---|
| spec | oneshot | fast_hot | 1 | 1 | elapsed |
| spec | oneshot | slow_cold | 1 | 1 | elapsed |
| spec | oneshot | typical | 1 | 1 | elapsed |

All benches of watnel_oneshot: 0.1 minutes.

## watnel_schmitt

| Part | Bench | Corner | Runs | Seconds | Taken as |
|---|---|---|---|---|---|
| spec | schmitt | fast_hot | 1 | 3 | elapsed |
| spec | schmitt | slow_cold | 1 | 3 | elapsed |
| spec | schmitt | typical | 1 | 3 | elapsed |

All benches of watnel_schmitt: 0.2 minutes.

## watnel_shaper

| Part | Bench | Corner | Runs | Seconds | Taken as |
|---|---|---|---|---|---|
| spec | intercept | typical | 60 | 87 | elapsed |

All benches of watnel_shaper: 1.4 minutes.

## watnel_tap

| Part | Bench | Corner | Runs | Seconds | Taken as |
|---|---|---|---|---|---|
| spec | tap | fast_hot | 1 | 0 | elapsed |
| spec | tap | slow_cold | 1 | 0 | elapsed |
| spec | tap | typical | 1 | 0 | elapsed |

All benches of watnel_tap: 0.0 minutes.

All benches of every configuration: 107.3 minutes.
