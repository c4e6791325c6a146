# Rate model

The model in `model/` predicts the channel's spike rate from the behaviour of its blocks, each simulated alone. A spike period is the time that the net membrane current takes to charge the membrane from ground to the Schmitt trigger's upper threshold, plus the refractory time:

    T(ΔV) = t_d + t_set + t_w + ∫ from 0 to V_H of C(V) / (a(V) · I_m(ΔV) − I_leak(V)) dV
    f(ΔV) = 1 / T(ΔV), and f = 0 where the integrand's denominator reaches zero below V_H

ΔV is VIN − VINT. The rate is 0 where the net current never reaches V_H, which makes the intercept the input at which a(V) · I_m equals I_leak at the membrane level. `model/rate.py` holds these equations (`Membrane.charge_time`, `Channel.interval`, `Channel.rate`, `Channel.intercept`), `model/spread.py` the intercept spread and `model/jitter.py` the interval jitter.

## Parameters

Every parameter comes from a block bench that `python3 -m watnel.model` runs at the corner's supply and temperature and at the trim code that its own search found, with the bias block and a tap at that code feeding the block. No parameter is taken from the whole-channel runs that the model is compared with, and no block bench uses the channel's top-level netlist.

| Parameter | Symbol | Block bench |
|---|---|---|
| Rectified current into the membrane's input against ΔV, each range | I_m(ΔV) | DC sweep of VIN from −100 to +310 mV on the bias block, the tap and the shaper, loaded by the membrane held at VDD/2 |
| Leak against the membrane level, each range | I_leak(V) | DC sweep of the membrane from 0 to 1.4 V with no input current, ib_leak from the tap (the Schmitt trigger's input draws no DC current and is left off) |
| Share of the input current that reaches the membrane | a(V) | the same sweep with the range's full-scale I_m drawn from the membrane's input |
| Membrane capacitance against its level | C(V) | AC admittance of the membrane at 1 kHz at 0 to 1.4 V in steps of 0.1 V, with the Schmitt trigger's input on it |
| Upper threshold and trip delay | V_H, t_d | Schmitt trigger loaded by the one-shot, membrane ramps of 0.4 and 0.04 V/ms, V_trip = V_H + s · t_d |
| Delay from fire to the reset | t_set | one-shot loaded by the membrane's reset switch and the SPIKE load, fire pulses through 10 kohm |
| Reset length | t_w | the same run |

## Agreement with the transistors

The model bench then runs the channel's transients at ΔV = 60, 120, 180, 240 and 300 mV in both ranges at VINT = 0.55 V, each run sized from the model's own charge time, and prints error_pct_fs, the worst |f_model − f_transistors| as a share of that range's full-scale rate on the transistors, over both ranges. The specification's limit is 5%. A run that holds fewer than two spikes is repeated once, at most twice as long as the model's run, and a channel that stays silent there reads 0 Hz.

The model_agreement row and its figures at every corner are in the datasheet's results table, from the last `signoff run signoff/watnel.toml`.

## Intercept spread and jitter

The intercept spread is an estimate from Pelgrom's law with the threshold mismatch coefficients of the kit's cards (sw_mm_vth0 of each device type in models_global.spice) and the gate areas read from the schematics. Each matched pair adds a current error of I · σ_ΔVT / (n U_T) at the intercept (weak inversion, n = 1.3 for every device type, which an operating point puts at 1.57 for nfet_01v8 and 1.87 for pfet_01v8_lvt): the input pair and the rectifying load at a quarter of the tail each, the bank against the output units and the membrane's PMOS copy at I_m, and the leak mirror at I_leak. Their root sum of squares, divided by the slope of the net membrane current against ΔV from the shaper bench, is the intercept sigma. The model bench prints it as intercept_sigma_high_mv and intercept_sigma_low_mv. It is an estimate, and the 30-sample Monte Carlo of the intercept bench is the figure that the specification judges. In the last `signoff run signoff/watnel.toml` it read 3.04 mV at typical (high range) against 3.78 and 3.96 mV from the Monte Carlo at VINT = 0.3 and 0.8 V, about 20% low. Before the mirrors were resized for the tile the same estimate read about 20% high (6.25 against 5.03 and 5.28 mV). It has not been refitted, and the cause of the change has not been traced, so it serves as a record and not for sizing.

The interval jitter is an estimate from .noise. The model finds the input that gives 40 Hz (in the low range, or the high range where the low range's full scale is under 40 Hz), the bench runs .noise of the membrane current there on the bias block, tap, shaper and membrane, and `model/jitter.py` turns the spectrum into the charge that the noise adds over one interval, divided by the net current. It is printed as isi_jitter_estimate_pct. ngspice's devices are silent in transient, so the switching of the Schmitt trigger and the one-shot adds nothing to it.

## Rate spread between channels

`model/spread.py` also estimates how far the full-scale rates of the four channels of one tile spread on one trim code, by device group. A mirror whose devices carry the same current density multiplies its input by exp(−ΔV_T / (I_D/g_m)), so the spread of its ratio is

    σ_ln = A_VT · sqrt(1/A_in + 1/A_out) / (I_D/g_m)

with A_VT the kit's coefficient for the device type, A_in and A_out the gate areas on each side, and I_D/g_m from an operating point of the mirror's input device (`mirror_sigma`; `source_sigma` for devices mirrored from the shared reference, whose own mismatch moves every channel alike). With the period 1/f = t_w + C V_H / (I − I_leak), a quantity X moves the rate by d ln f / d ln X (`sensitivities`): the charge's share of the period over one minus the leak's share of the input current for the net current's source, that times minus the leak's share for the leak, minus the refractory share for the spike width, and minus the charge's share for the threshold. The groups add as a root sum of squares. `python3 -m watnel.rate_spread` (the spread_model bench of `signoff/watnel_tile.toml`, on the schematics at typical and code 13) takes the shares and I_D/g_m from operating points and a transient and prints each group's share; `make rate-spread` records them in doc/sweeps.md beside the tile's Monte Carlo. On the present design the model's sum is 2.54% against 2.26% from the Monte Carlo of the tile in the high range. The model covers the high range only.

## Records

`make model-records` runs the model bench's block benches, not the channel transients, for records that are too long for CI: the tuning curve in steps of 5 mV from −50 to 300 mV at each corner, and the full-scale rate in both ranges from 0 to 70 C at each corner's process and supply, with the code searched once at 27 C and 1.8 V. It writes `doc/model_records.md`, `doc/model_tuning.png` and `doc/model_temperature.png`.

## Planted fault

The patch `tests/faults/leak_wiring.patch` takes the membrane's leak bias from the one-shot's bias line in the slice netlist. The block benches never see that wiring, so the model predicts the correct channel while the transients run the miswired one. The fault's result at each corner is recorded in doc/failures.md.
