Design review
=============

The channel plan was reviewed before design by readers who saw only the
specification and the plan. A second reading of the plan and the
specification added cases S1 to S3. The table keeps each failing case, its
severity, the fix or the reason for none, and the test or run that covers it.
Figures are from schematic simulations at trim code 13 unless a row says
otherwise. Runs named ``signoff`` are ``signoff run signoff/watnel.toml``; the
``make`` targets are described in the README.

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
     - 375 Hz is the target at code 13. C_m is sized from the measured upper
       threshold (0.961 V at typical) to four 1.22 pF MIM units, and the spike
       width is about 10% of the period (262 us).
     - The rate bench reads 379 and 372 Hz at typical and code 13 (VINT 0.3 and
       0.8 V). Not covered yet: the searched code, because the trim search is
       not built.
   * - R2
     - A 4-bit trim could not reach the current that high resistors and high
       MIM need, and a plain binary search ends up to a whole step off.
     - Blocks rate_fs_low at a required crossing.
     - The bias block has a 5-bit trim of 0.61 to 1.54 times nominal in 3%
       steps, built from repeated units (0.614 at code 0, 1.533 at code 31,
       monotonic, smallest step 2.0% at typical).
     - Not covered yet: the search with both neighbouring codes, its codes at
       slow_cold and fast_hot, and its test on a known rate table.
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
     - The pair is pfet_01v8_lvt W=8 L=2 in its own n-well tied to the tail,
       near weak inversion, and steers fully about 150 mV above the intercept.
     - ``make shaper-headroom``: V_SG 0.453 V, tail V_DS 0.367 V, full-scale
       imem 1.63 nA. The rate rows at VINT = 0.8 V.
   * - R6
     - Model parameters taken at another trim code than the channel's.
     - Blocks model_agreement.
     - The model bench will run the trim search and feed every block bench at
       that code.
     - Not covered yet: the model is not built.
   * - R7
     - Settling judged against the run's own end passes a reference that never
       starts.
     - Blocks the start-up fault's catch.
     - settle_ms is judged against the currents of an operating-point run with
       ``.nodeset``, over runs of 10 ms after the ramp, and is the run length
       when a current never enters the band. All four bias outputs are judged.
       With the start-up sense gate tied to VDD the reference started from
       leakage alone 2.2 to 3.3 ms after the ramp at typical.
     - The startup bench (0.21 to 0.89 ms over the three corners) and
       ``tests/test_measure.py`` with a trace stuck at zero. Not covered yet:
       the planted start-up fault.
   * - R8
     - The leak-wiring fault is absorbed by the trim in the high range, and
       opposite bias directions kill the channel and void the run.
     - Risks the model fault's catch.
     - ib_leak and ib_oneshot are both pushed into NMOS diodes. Every rate
       measurement prints 0 when no spike occurs.
     - ``tests/test_measure.py`` and ``tests/test_post.py`` (zero rate, dead
       low range). Not covered yet: the model bench with the planted fault.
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
     - Not built yet (pending rows layout-channel and extracted-rate).
   * - S2
     - rising passes an on/off channel, and the planned curve is flat over much
       of its range. At typical the high range reads 216, 332, 365, 374 and
       377 Hz at 60 to 300 mV, and the low range rises by 0.3% of full scale
       from 240 to 300 mV.
     - Risks the decoder's use of the upper input range.
     - The project row tuning_step requires each step to rise by at least 5%
       of full scale in both ranges. Spreading the steering is not built yet,
       and no cheap way was found on paper. Three pairs with width-ratio
       offsets of plus and minus n U_T ln 8 (about 75 mV) still give top steps
       of only 3.2% and 0.6% of the tail current, because a useful outer offset
       near 200 mV needs a width ratio near 260. Source degeneration by a
       diode needs one more V_SG, which the R5 headroom at VINT = 0.8 V does
       not have. These figures are hand calculations, not simulations.
     - tuning_step in ``signoff``: still open, listed in signoff/pending.
   * - S3
     - A trim search run at each row's VINT retrims one die twice and hides the
       rate's dependence on VINT.
     - Risks rate_fs_low at VINT = 0.8 V.
     - Every trim search will run at one fixed VINT, and that code serves both
       intercepts. At typical and code 13 the rate falls by 2.1% (high) and
       3.2% (low) from VINT = 0.3 to 0.8 V, which the rate budget must carry.
     - Not built yet (pending row trim-search); the rate rows at both VINT
       ends.
