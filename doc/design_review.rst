Design review
=============

The channel plan was reviewed before design by readers who saw only the
specification and the plan (R1 to R9). A second reading of the plan and the
specification added S1 to S3, and a reading of the first cut with the revised
plan added T1 to T7. The spread shaper was then proposed and given with the
specification and the plan to one more reader, who worked cases against it at
the worst corners (V1 to V5). The crossings and the finer time step found C1
and C2, and the drawn and extracted blocks E1 to E4. A reading of the first
drawing found L1 to L5, and a reading of the tile plan U1 to U5. The split of
the reference into per-channel taps was then given with the specification and
the plan to one more reader, who worked cases against it at the worst corners
(W1 to W4), from schematic simulations of one reference with four taps and
whole slices and from hand estimates where a row says so. The sizing of
the channel for four channels on one trim code was then given with the
specification and the plan to one more reader, who worked cases against it at
the worst corners (X1 to X3), from schematic simulations of the proposed
cells. The table keeps each failing case, its severity, the fix or the reason
for none, and the test or run that covers it. Figures of R1 to R9, S1 to S3, E1 to E4 and L1 to L5 come from the last sign-off runs,
with every block extracted. The others were taken when they were found, from
schematic simulations or with the core (the bias block and the shaper)
extracted, as each row says. Runs named
``signoff`` are ``signoff run`` on the configuration named, ``signoff/watnel.toml``
when none is; the ``make`` targets are described in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - The first sizing gave 330 Hz at the nominal code, so the trim range was
       spent before any process spread.
     - Risks rate_fs_high and rate_fs_low.
     - Code 13 is nominal, and the search's target is 354 Hz, the middle of
       the extracted channel's window. C_m is sized from the measured upper
       threshold (0.96 V at typical) and the extracted node's own capacitance
       to four 1.0 pF MIM units (4.30 pF on the node in all at half the
       threshold, model bench at typical), and the spike
       is about 7% of the period.
     - The rate bench prints the searched code, 13 at typical with every
       block extracted, within 13 plus or minus two.
   * - R2
     - A 4-bit trim could not reach the current that high resistors and high
       MIM need, and a plain binary search ends up to a whole step off.
     - Blocks rate_fs_low at a required crossing.
     - The bias block has a 5-bit trim of 0.61 to 1.54 times nominal in 3%
       steps, built from repeated units. The search bisects for the first code
       at or above 354 Hz, then simulates both neighbours and keeps the nearer,
       in at most eight simulations.
     - The rate bench prints code 25 at slow_cold and 3 at
       fast_hot, inside 1 to 30. ``tests/test_trim.py`` drives the search with
       known monotonic rate tables, both ends of the code range, targets beyond
       it, ties and a falling table.
   * - R3
     - A six-transistor Schmitt trigger's upper threshold moves with VDD by 0.4
       to 1 times the supply step.
     - Risks rate_fs_low.
     - The threshold is two V_GS above VSS, set by a long nfet_01v8_lvt input
       stack on a matching diode stack. V_H moves by 0.2% over 1.62 to 1.98 V
       at tt.
     - ``make schmitt-thresholds`` (results in doc/sweeps.md).
   * - R4
     - The locked corners pair cold with low supply and hot with high supply,
       so the slowest and fastest rates were never run.
     - Risks rate_fs_low and rate_fs_high unseen.
     - The rate rows run at both supply ends and both VINT ends at every
       corner.
     - The rate rows in ``signoff``.
   * - R5
     - A pair sized to steer over the whole 300 mV by overdrive runs out of
       headroom at ss, 0 C, 1.62 V and VINT = 0.8 V.
     - Blocks rate_fs_high and range_ratio at slow_cold.
     - The pair is a well-input pair, which steers through the body effect
       with its gates one V_GS below VINT, so it needs no overdrive.
     - ``make shaper-headroom`` (doc/sweeps.md): at slow_cold, 1.62 V and
       VINT = 0.8 V the tail source keeps 0.63 V. The rate rows at VINT = 0.8 V.
   * - R6
     - Model parameters taken at another trim code than the channel's.
     - Blocks model_agreement.
     - The model bench runs the trim search, then feeds every block bench
       from the bias block at that code, at the corner's supply and
       temperature, and builds the model from those benches alone.
     - The model bench in ``signoff``: model_agreement reads 0.93, 0.53 and 1.48% at typical,
       slow_cold and fast_hot (doc/model.md).
   * - R7
     - Settling judged against the run's own end passes a reference that never
       starts.
     - Blocks the start-up fault's catch.
     - settle_ms is judged against the currents of an operating-point run with
       ``.nodeset``, over runs of 10 ms after the ramp, and is the run length
       when a current never enters the band. All four bias outputs are judged.
     - The startup bench on the extracted bias block, and
       ``tests/test_measure.py`` with a trace stuck at zero. The planted
       start-up fault in ``signoff run signoff/watnel_bias.toml`` is caught at
       typical (7.14 ms) and slow_cold (10 ms), and not at fast_hot, where
       leakage starts the loop within 0.44 ms (doc/failures.md).
   * - R8
     - The leak-wiring fault is absorbed by the trim in the high range, and
       opposite bias directions kill the channel and void the run.
     - Risks the model fault's catch.
     - ib_leak and ib_oneshot are both pushed into NMOS diodes. Every rate
       measurement prints 0 when no spike occurs. The model bench compares
       both ranges and reports the worse.
     - ``tests/test_measure.py`` and ``tests/test_post.py`` (zero rate, dead
       low range). The planted fault ``tests/faults/leak_wiring.patch`` in
       ``signoff``: model_agreement reads 69.4, 53.9 and 70.4% at typical, slow_cold and
       fast_hot, the low range worst.
   * - R9
     - In the low range the rate rises by well under 1% near full scale, close
       to ngspice's default abstol, so a strict rising test can flip.
     - Costs margin on function rows.
     - rising accepts a step down of up to 1% of full scale, and the channel
       benches set abstol to 1e-14 A.
     - function_typical and function_corners; tests with a flat top and a
       falling step.
   * - S1
     - Only the leaf blocks get layout checks, so a wrongly assembled channel
       (swapped bias routes, an open vmem) still passes, and the extracted
       rate is simulated through the hand-written top level.
     - Would sign off a dead drawn channel.
     - The assembled channel gets its own analog configuration with DRC, LVS
       and extraction, and rate_fs_high_extracted is measured on that
       extracted top level.
     - ``signoff run signoff/watnel_channel.toml``: DRC and LVS pass on the
       channel as one cell, and rate_fs_high_extracted reads 357.5 and 342.5 Hz at
       VINT = 0.3 and 0.8 V.
   * - S2
     - rising passes an on/off channel, and the first cut's curve was flat over
       much of its range (216, 332, 365, 374 and 377 Hz at 60 to 300 mV).
     - Risks the decoder's use of the upper input range.
     - The project row tuning_step requires each step to rise by at least 5%
       of full scale in both ranges. The shaper is now a well-input pair (T1).
     - tuning_step in ``signoff`` at every corner and both VINT ends.
   * - S3
     - A trim search run at each row's VINT retrims one die twice and hides the
       rate's dependence on VINT.
     - Risks rate_fs_low at VINT = 0.8 V.
     - Every trim search runs at VINT = 0.55 V, 27 C and 1.8 V, and that code
       serves both intercepts and every supply and temperature of the corner.
     - The rate rows at both VINT ends, and the project row fs_current_vint.
   * - T1
     - The gate-driven pair was fully steered about 150 mV above the
       intercept, so the top steps rose by 0.15 to 0.48% of full scale.
     - The decoder's use of the input range; tuning_step.
     - A pfet_01v8_lvt well-input pair (four W=8 L=16 halves in separate
       n-wells on VIN and VINT) on a 10 nA tail, with its gates on a follower
       from VINT. At full scale the VINT side carries 85 to 86% of the tail at
       typical.
     - tuning_step in ``signoff`` at every corner with VINT = 0.3 and 0.8 V
       (smallest step 12.8% of full scale, 13.6% at
       typical).
   * - T2
     - The ramp was emptied from set_n, which moves first on a clear, so the
       latch could be left at its midpoint (0.69 and 0.68 V for 2.4 ms, 2.5 uA
       drawn).
     - Risks power_high_fs and energy_per_spike.
     - The ramp's discharge switch follows a high-threshold buffer of set_b,
       the node that moves last on a clear, and set_n is a high-threshold
       stage too, so the reset starts only once the latch has flipped.
     - ``make power-steps``: every one of ten periods draws 108.2 nA mid-ramp
       with 10, 5 and 2 us maximum steps (doc/failures.md). The power bench
       prints every period's current in CI.
   * - T3
     - The range ratio read 8.38 at fast_hot, under 5% from its floor.
     - Risks range_ratio.
     - RANGE selects the shaper's output (ten units against one, cascoded at
       equal current density), and the pair's tail is the same in both
       ranges.
     - The project row range_ratio_centred (at least 8.8) at every corner,
       both supply ends and both VINT ends.
   * - T4
     - A slope at the intercept four times lower would have turned the first
       cut's 4.15 mV into 16 to 19 mV, and the largest samples would have left
       the ±60 mV sweep.
     - Blocks intercept_sigma.
     - The pair has 256 um2 of gate per side and the load 160 um2 per device,
       and the intercept bench sweeps from −100 to +150 mV around VINT.
     - intercept_sigma at both VINT ends, 4.81 and 5.05 mV in ``signoff``
       and 4.14 and 4.34 mV on the extracted shaper alone in
       ``signoff/watnel_shaper.toml``.
   * - T5
     - The spread shaper's charge time at 60 mV is several times the
       full-scale one, so a fixed run holds one spike and reads 0.
     - Blocks function_typical and function_corners.
     - Each run at a low input is sized from the charge time predicted by the
       net membrane current there (the first charge plus one interval, with
       a margin of 1.25), and a run with fewer than two spikes is repeated
       once, longer.
     - The tuning bench at every corner; ``tests/test_benches.py`` for the run
       sizing.
   * - T6
     - The spread pair's full-scale current moved by about 12% between the
       VINT ends, enough to push the extracted rate over 408 Hz at VINT = 0.3 V.
     - Risks rate_fs_high_extracted and rate_fs_low.
     - The pair's gates follow VINT through an nfet_01v8_lvt follower, so the
       well-to-source bias is alike at both ends (6.5% from VINT = 0.55 V to
       either end with fixed gates, 2.1 to 2.6% with the follower).
     - The project row fs_current_vint (at most 3%) at every corner; the rate
       rows at both VINT ends.
   * - T7
     - Once drawn, the bias block is simulated from its layout, so a fault
       patched into the schematic alone never runs, and the start-up bench's
       .nodeset needs labelled nets.
     - Blocks the faults check.
     - The start-up fault patches the schematic and the drawing script alike,
       with ``make layout`` as its build, and ngate and pgate are labelled in
       the top cell.
     - ``signoff run signoff/watnel_bias.toml``: LVS matches the patched copy,
       and reference_settling catches it at typical and slow_cold, not at
       fast_hot (R7).
   * - V1
     - The range ratio had no margin at fast_hot and 1.62 V (8.60 in the
       reviewed version), and the lone low-range unit adds about 4% of
       mismatch to the ratio of each die.
     - Risks range_ratio.
     - Cascodes on both outputs and equal current density in them raised the
       current ratio to 9.83 to 9.91 over the corners. The low-range unit was
       not enlarged, because every bank and output unit would have to grow
       with it to keep the ratio exact. The spread was measured instead.
     - range_ratio_centred in ``signoff``; ``make range-mismatch`` (doc/sweeps.md):
       current ratio 9.14 to 10.73 (sigma 0.40, 4.1%) over 30 samples at
       typical, a rate ratio near 8.3 at worst by estimate.
   * - V2
     - VIN and VINT drive n-wells and are no longer gate loads only. VIN
       sources up to 20.5 nA at VIN = 0 V through the forward-biased VIN wells,
       and VINT draws under 10 pA.
     - Loads the sensor; changes the pin table.
     - No change. On the current design (extracted core, code 13) VIN
       sources at most 14.1 nA at VIN = 0 V (fast_hot, VINT = 0.8 V), which
       drops 1.4 mV in the sensor's 100 kohm, far below the intercept, where
       the channel is silent. The pin table states the loads.
     - ``make pin-loads`` (doc/sweeps.md); the silent bench (VIN = VINT −
       50 mV) in ``signoff``; the README's pin table.
   * - V3
     - At ff, 0 C, code 0 and VINT = 0.3 V a pair device kept 90 mV, under the
       100 mV headroom rule, at a point that no CI corner runs.
     - Costs headroom margin off the CI corners.
     - No change; the case is run as a crossing.
     - ``make crossings`` at ff_cold_low_supply (doc/crossings.md).
   * - V4
     - A stale one-shot copy outside the cells was read as the current design.
     - Review hygiene.
     - The only one-shot is ``cells/watnel_oneshot.spice``.
     - None needed.
   * - V5
     - The benches still instantiated the shaper without its RANGE port.
     - Would void every run.
     - Every deck and command bench instantiates the seven-port shaper.
     - Every bench in ``signoff``.
   * - C1
     - With a 20 us maximum step at ff, 70 C and 1.62 V, gear integration
       flipped the set latch 0.6 us into a spike, so one spike read as two and
       the high range read 502 Hz against 427 Hz. Every row still passed.
     - Hid a wrong rate behind passing rows.
     - The high-range runs use a 10 us step, which agrees with a 0.5 us run
       within 0.3%.
     - The project row spike_pulse (the shortest pulse on SPIKE in the
       full-scale runs at least 50 us) at every corner, both supply ends and
       both VINT ends.
   * - C2
     - With the finer step the range ratio read 8.76 at fast_hot and 1.98 V.
       The low-range cascode ran at a tenth of the high one's current density,
       so its output sat 80 mV higher and its unit gave 1.3% more current.
     - Missed range_ratio_centred.
     - The high-range cascode is W=2 L=8 and the low-range one W=0.42 L=16,
       a tenth of its W/L, and the off cascode leaks 1 pA.
     - range_ratio_centred in ``signoff`` at every corner.
   * - E1
     - With every block extracted, the channel spiked once 0.3 ms after the
       supply ramp at typical, with VIN below the intercept. Wiring coupled
       the Schmitt trigger's gain node toward vdd and the hysteresis latched
       fire high while the bias was starting.
     - Missed silent_below_intercept (2 spikes at typical).
     - A 32 fF MIM capacitor holds gain near 0.25 V until the bias is up
       (doc/failures.md).
     - silent_below_intercept in ``signoff`` at every corner, both VINT ends,
       power-up spikes counted.
   * - E2
     - On the extracted blocks, gear integration at a 10 us step split a
       spike into a few-microsecond pulse and the whole spike, and on the
       extracted channel it left the one-shot latch at its midpoint even at
       1 us.
     - A wrong rate behind passing rows.
     - Every channel transient repeats a run with a pulse under 50 us at half
       the step, at most twice. The extracted channel runs with reltol 1e-4
       at 1 and 5 us.
     - spike_pulse in ``signoff``; ``tests/test_benches.py`` for the split
       check; ``tests/test_top_level.py``.
   * - E3
     - The extracted membrane node carried about 6% more capacitance than the
       schematic (4.59 against 4.32 pF at typical in the model bench), so the
       searched codes rose to 17, 31 and 6 at typical, slow_cold and fast_hot,
       and slow_cold sat at the top of the trim.
     - Left no trim headroom at slow_cold.
     - The membrane's MIM units went from 23 x 23 to 22 x 22 um. With the
       shorter spike of E4 and the trim target at 354 Hz they are 23 x 23 um
       again, and 22.3 x 22.3 um since the membrane's mirror became 2:1 for
       the tile (doc/failures.md, Margins).
     - The rate bench in ``signoff`` prints the codes, 13, 25 and 3 at typical,
       slow_cold and fast_hot.
   * - E4
     - With every block extracted the range ratio read 8.79 at fast_hot,
       1.98 V and VINT = 0.3 V. The Schmitt trigger's trip delay had grown to
       about 40 us, which lengthens the refractory time of both ranges, and the
       low range's 50 us step cut its spikes short. The smaller membrane of E3
       then moved fast_hot to code 3, where the spike is longer (8.75).
     - Missed range_ratio_centred.
     - The one-shot's ramp capacitor went from 660 to 525 fF, and then to
       410 fF (14 x 14 um), which balances the range ratio at fast_hot against
       the low range at slow_cold (doc/failures.md, Margins). The rate rows'
       low-range runs take a 20 us step.
     - range_ratio_centred in ``signoff`` (9.00 at fast_hot).

   * - L1
     - In the shaper the input pair's halves saw different metal (nothing
       over XMPI1, the din trunk over XMPR1, dref, VDD and VSS over XMPR2,
       cbias over XMPI2), and its wells stood 1.30 um apart with the nearest
       p-tap 10.2 um away.
     - The most precise structure loses its symmetry.
     - The wells stand 3.02 um apart with a VSS p+ tap strip in each gap, and
       every trunk that passes the pair's row runs in a gap, so each half lies
       under its own connections alone. No top-level wire of the channel
       crosses a half.
     - intercept_sigma in ``signoff run signoff/watnel_shaper.toml`` and in
       ``signoff``; the picture doc/shaper_pair.png.
   * - L2
     - 65% of the channel is wiring or empty, with a 57.6 x 46.2 um hole
       beside the shaper and a met2 channel for each row.
     - Area per channel for the array.
     - Not done yet. The compaction belongs to the tile's drawing, and the
       item stands in signoff/pending (layout-tile).
     - The area goal on the drawn tile.
   * - L3
     - In the bias block trunks crossed single units of matched arrays, the
       resistor's side joins ran along its outer legs, and XB1A and XB1B sat
       at places 10 and 17 of the trim row.
     - Mirror and trim accuracy.
     - The redrawn bias block holds no output mirror. No met3 or met4 lies
       over its devices, the resistor's trunks run in a lane beside it so
       that its joins end at the leg heads, and the trim row mirrors about its
       centre (XB1A and XB1B at places 5 and 15).
     - reference_settling in ``signoff run signoff/watnel_bias.toml``; the
       picture doc/watnel_bias.png; the tile's spread rows, which are pending.
   * - L4
     - No guard ring anywhere, and no p-tap between the membrane and the
       one-shot.
     - Substrate noise from the only rail-to-rail block.
     - A VSS p+ tap ring surrounds the one-shot, and the channel puts VSS
       p-tap rows along every edge where rows of analog blocks meet.
     - function_corners in ``signoff run signoff/watnel_oneshot.toml``; the
       tile's crosstalk row, which is pending.
   * - L5
     - The Schmitt trigger's sense node ran beside gain at 0.15 um on met1 and
       0.18 um on met2, and reset ran along imem for 38 um.
     - Threshold kick and charge injection at each spike.
     - In the Schmitt trigger gain and sense no longer run side by side
       (1.08 fF fell to 0.04 fF in the extracted block), and sense takes the
       top track of each channel over a VSS shield track. In the membrane
       imem takes the top track of its channel over a VSS shield and the vss
       trunk runs between the imem and reset trunks (imem to vmem 8.6 fF fell
       to 0.45 fF, imem to reset 0.18 fF to 0.06 fF, extracted), and at the
       top level the VSS drop runs between theirs. No top-level wire of the
       channel passes over a block's devices.
     - function_corners in ``signoff run signoff/watnel_schmitt.toml`` and
       ``signoff/watnel_membrane.toml``; rate_fs_high_extracted in
       ``signoff run signoff/watnel_channel.toml``.
   * - U1
     - Four taps on shared PMOS lines settle in about 2.9 ms at slow_cold,
       because one 1.6 nA turn charges 110 PMOS units.
     - Blocks reference_settling of the tile.
     - The reference drives only the NMOS lines nbias and ncasc. Each
       channel's watnel_tap turns them into its own PMOS diode, so its
       outputs load that diode alone. The tile's start-up bench runs the
       reference with four extracted taps, each output into copies of its
       client's diodes, from 10 us and 1 ms ramps in both ranges, and judges
       all sixteen outputs: 1.69 ms at slow_cold.
     - reference_settling in ``signoff run signoff/watnel_tile.toml``
       (tile_startup) and in ``signoff`` and ``signoff run
       signoff/watnel_bias.toml`` (one tap).
   * - U2
     - The range current ratio spreads 4.0% over mismatch (9.92 plus or minus
       0.40, 30 samples), so at fast_hot the range ratio reads 7.8 at three
       sigma, and in a tile the slowest low range 29.4 Hz.
     - rate_fs_low and range_ratio fail on 0.5 to 1% of channels.
     - The bank and both range outputs are built from the same W=5 L=10 unit,
       six times the former unit's area at its W/L. The current ratio now
       spreads 1.62% (10.02 plus or minus 0.162 over 30 samples, extracted
       blocks), and the low range between the channels of a tile 3.05%.
     - range_ratio_spread (at most 2%) in ``signoff``; tile_spread_low (at
       most 3.5%) in ``signoff run signoff/watnel_tile.toml``;
       ``make range-mismatch``.
   * - U3
     - Every tile row on the extracted tile would cost about 320 CPU-minutes
       against 24 in hand.
     - Blocks CI.
     - The tile's rows run on extracted leaf blocks under the hand-written
       tile and slice in a models configuration, and only
       rate_fs_high_extracted runs on the drawn tile, which is not built yet.
       Runs that read a rate to a percent or count spikes start at a looser
       reltol, and the configurations run side by side (X1).
     - CI on a clean clone (README, CI time; doc/cpu_times.md).
   * - U4
     - Reaching 3% between channels needs every device group sized, not only
       the membrane copy and the tail source, and the model reads mismatch
       high.
     - Risks the spread row and the area budget.
     - Every group was sized with its W/L kept, against the allocation, from
       a model that takes I_D/g_m from operating points and from Monte Carlo
       runs of each group alone. The model's shares are 1.49% for the
       membrane's copy and 1.54% for the tail source against 1.4% each, and
       0.54% for the leak and the Schmitt trigger together against 0.5%,
       which the other groups' margins carry (2.54% in all against 2.6%).
       The tile's Monte Carlo reads 2.26% in the high range. The slice's
       blocks grew to 38,019 um2, over the tile's area goal, which stands with
       the tile's drawing (doc/failures.md).
     - tile_spread_high (at most 3%) and tile_spread_low in ``signoff run
       signoff/watnel_tile.toml``; ``make rate-spread`` (doc/sweeps.md);
       layout-tile in signoff/pending.
   * - U5
     - A trim search on the mean of four channels lets one dead or split
       channel pull the other three off their windows.
     - One bad slice spoils four channels.
     - The tile's search runs on the mean of its two middle channels and
       prints every channel's rate at each code. With one slice's lines
       swapped it still kept code 13, where the three good channels read
       353.73 Hz and the faulty one 483.6 Hz.
     - function_typical and function_corners in ``signoff run
       signoff/watnel_tile.toml`` and its fault tile_lines;
       ``tests/test_tile.py``.
   * - W1
     - A Monte Carlo of 400 taps (16 on one reference, 25 seeds, typical)
       spread ib_tail by 0.70%, ib_leak by 2.89%, ib_schmitt by 3.05% and
       ib_oneshot by 3.42% between taps. With the rate's sensitivities from a
       tile transient the tap adds 0.75% to the high-range spread, over its
       0.7% share, and 0.65% of that comes from the NMOS tail sink.
     - Risks the tile's spread row.
     - The tail sink is five units of W=4 L=16 on one shared cascode node,
       and the master's diode units are the same unit. The tap's share is
       0.64% in the spread model (0.85% from a Monte Carlo of the tap alone
       with W=3 L=12 units, before they grew to W=4 L=16).
     - tile_spread_high in ``signoff run signoff/watnel_tile.toml``;
       ``make rate-spread``.
   * - W2
     - model/spread.py held 13.89 mV um for pfet_01v8_lvt, where the kit's
       card holds 10.89, and took one slope factor (1.3) where an operating
       point gives 1.57 for nfet_01v8 and 1.87 for pfet_01v8_lvt. One factor
       fitted on the intercept would then under-read the NMOS groups.
     - The sizing of the tile's groups would rank them wrongly.
     - The coefficients are now the kit's four values. The rate spread model
       takes I_D/g_m of each group's input device from an operating point
       instead of a slope factor, and each group was checked by a Monte
       Carlo of that group alone (doc/sweeps.md). The intercept estimate
       still takes one slope factor of 1.3, and reads 20% low (doc/model.md).
     - ``tests/test_model.py`` and ``tests/test_rate_spread.py``; the
       spread_model bench of ``signoff/watnel_tile.toml``.
   * - W3
     - The start-up bench held RANGE high, but the low range's ib_leak settles
       last (1.27 ms at slow_cold with a 10 us ramp, against 0.96 ms for the
       slowest high-range output).
     - A gap in reference_settling's coverage.
     - The start-up bench runs both ranges from both ramps and takes the
       slowest of the four outputs.
     - reference_settling in ``signoff`` and in
       ``signoff run signoff/watnel_bias.toml``.
   * - W4
     - A four-channel transient at slow_cold with a 5 us maximum step showed
       two neighbours spiking with a third one's spike, with their vmem at
       0.10 and 0.50 V and fire low, 93 and 332 us wide, so the split check
       does not catch them. At 2 us they did not occur.
     - The tile's silence and crosstalk rows would count solver events.
     - Every tile run with a spike before its input step, a spike on a
       channel held below its intercept, a pulse under 50 us or a crosstalk
       victim whose intervals differ by more than 5% is repeated at reltol
       1e-4 and then at half the step, and what the last run shows stands,
       so a spike that stays is counted. The crosstalk runs take 10 us (high
       range) and 50 us (low range): at fast_hot the high-range figure read
       0.088, 0.173 and 0.068% at 10, 5 and 2 us. A spurious spike in a
       full-scale run moves its channel's rate and fails the function rows.
       The proposed check of vmem before each edge was not built.
     - tile_silent_beside, tile_power_up_silent and tile_crosstalk in
       ``signoff run signoff/watnel_tile.toml``; ``make solver-settings``
       (doc/sweeps.md).
   * - X1
     - The tile's benches as first proposed would cost about 119 CPU-minutes
       on top of CI's 100.8, about 220 against the limit of 200: a spread
       bench of 106 s a sample, a start-up deck with four whole slices
       (16 CPU-minutes), and a fault run that repeats the tile bench.
     - Blocks the CI budget.
     - The start-up deck holds the taps with copies of their clients'
       diodes and the power-up spikes of the slices are counted in every
       tile bench run; runs that read a rate to a percent or count spikes
       start at reltol 1e-3; the configurations run side by side; the tile
       bench ends after the full-scale runs when a channel misses, so the
       fault run costs one search and one full-scale run. Each bench's CPU
       time was measured (doc/cpu_times.md).
     - CI on a clean clone (README, CI time).
   * - X2
     - In 2 of 30 tile samples at a 10 us step a channel's first spike came
       out as a whole spike and a 1.7 us pulse 0.1 us later, and those tiles
       read a spread of 177%, so the row's mean read 13.9%.
     - A false fail of the spread row.
     - The tile's runs take the channel's split check: a pulse under 50 us
       repeats the run at reltol 1e-4 and then at half the step. The spread
       estimator raises an error on a channel with fewer than two spikes or
       a rate that is not finite and positive.
     - tile_spread_high and tile_spread_low in ``signoff run
       signoff/watnel_tile.toml``; ``tests/test_tile.py``.
   * - X3
     - The allocation is not met group by group: the Schmitt trigger's
       threshold alone adds about 0.57% of rate against 0.5% for it and the
       leak together, and the membrane's copy about 1.50% against 1.4%
       (hand estimates from simulated sigmas).
     - Low; the totals hold.
     - Not fixed. The spread model reads 0.48% for the Schmitt trigger, 0.54%
       with the leak, and 1.49% for the membrane's copy; the other groups'
       margins carry them (doc/sweeps.md, rate spread).
     - ``make rate-spread``.

The reader of the tile's sizing also worked these cases on the proposed
schematic cells, which held: at least 0.26 V across every device of the
shaper, the tap and the membrane at ss, 0 C and 1.62 V except the linear
halves of the series pairs (about 23 mV by design); membrane leakage of
0.64 pA at ff, 70 C against 4 pA; a net current 11.3 to 13.4% of full scale
below zero at VINT − 50 mV at every corner tried; settling of one reference
with four taps and four whole slices within 1.05 ms with no spike; trimmed
range ratios of 9.23 to 9.34; a spread between channels of 2.21% (high range,
28 unsplit samples) and 2.91% (low range); 103.2 nW per channel; the c4(4)
estimator and the kit's ``mult`` parameter used for the group runs; the
swapped-lines fault raising the net membrane current by 52%; and crosstalk of
0.12% (high range) and 0.01% (low range) at typical. These were not rerun on
the drawn or extracted design except where a row above says so.

The reader of the spread shaper also worked these cases, which held: tuning
steps of at least 13% of full scale in both ranges, silence below the
intercept at every corner, an intercept sigma of 4.1 to 4.9 mV, power of about
208 nW, a jitter estimate of 0.061 to 0.18%, under 1.2 pA from the parasitic
PNP of the well-input devices, and the follower's gate bias settling in
0.13 ms. The reader also saw, with mismatch at fast_hot and 1.62 V and a 2 us
step, one sample that fired twice 0.29 ms apart at the start of its run. That
case has not been rerun on the current design.

The reader of the tap split also worked these cases, which held: start-up of
one reference with four taps and whole slices, at every corner from both
ramps, in 0.96 ms at most (high range) with no lock-up and no spike with every
input 50 mV below its intercept; at least 0.33 V across every tap device at
slow_cold and 1.62 V; the tail units' drains within 0.4 mV of the master's; a
VSS drop along the lines of about 13 uV (hand estimate); the RANGE switch off
at fast_hot leaking 2.1 fA, and a RANGE edge costing at most 0.44% of one
interval's charge once, with no lock-up; a neighbour crosstalk of -0.08% at
typical; and a turn current of 1.6 to 2.7 nA over the corners.
