.. ============================================================================
.. design_review.rst   Review findings and the tests that cover them
.. ============================================================================

Vaskor design review
====================

1. Findings
-----------

The plan was reviewed before design by reading and arithmetic only. A second
review of the plan added five cases. The table below lists every finding in the
project's terms, with its severity, the fix, and the test or run that covers it.
Where that test needs a part that is not built yet, the part is named, and the
item stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The ring's range at a slow corner 25% below typical missed 4.35 GHz,
       and raising it broke the 7.0 GHz ceiling at the fast corner.
     - serious
     - Band 0 at code 255 is 5.8 GHz or more at tt, band 7 at code 0 is
       3.3 GHz or less, the ceiling is 7.3 GHz, and the divider is checked at
       the highest frequency.
     - Rows ring_low, ring_high and ring_cover at all five corners. Project
       rows ring_ceiling (``ring.f_max_ghz``) and ring_divider
       (``ring.div_error_cycles``) in the ring bench. flow_setup at 0.54 ns
       needs the logic and the flow (not built).
   * - R2
     - A band search that always kept the faster bracketing band left targets
       that no DAC code reached, so FREQ failed.
     - serious
     - SEARCH keeps the bracketing band whose count is nearer 5120, and bands
       overlap by 30% of a DAC span.
     - Logic bench sweep of the ring's corner factor over ±25% (the logic,
       not built). lock_cold in the model (not built). ring_cover holds the
       overlap today.
   * - R3
     - No leaf gated the proportional path, so offsets in SEARCH and FREQ left
       legs stuck on and FREQ trimmed the DAC far off.
     - serious
     - pd_xor has an enable, and prop_en drives all four.
     - Project row ring_prop_gated (``ring.prop_off_error_pct``, 0.01% or
       less) with real pd_xor leaves asserting UP. The lane netlist routes
       prop_en to all four XORs. Logic bench case with stuck votes (the logic,
       not built).
   * - R4
     - A DAC step of 6.4 counts could never land within ±2 counts, so FREQ
       failed after six windows.
     - serious
     - One DAC step is 2 counts or less at every corner, and FREQ also exits on
       a sign change between adjacent codes.
     - Project row ring_dac_step (``ring.dac_step_counts``). Logic bench case
       with the target midway between codes (the logic, not built).
   * - R5
     - A negative short-mode boost was thought to fail a lone maximum.
     - none
     - No change. The short-mode target stays 0 to 1 dB.
     - ctle_boost_short prints the boost as measured.
   * - R6
     - A proportional latency of 2 UI could not be met.
     - minor
     - The budget is 3 UI, and each XOR is formed as soon as its two samples
       are retimed.
     - The alexander_pd timing table in its source, and the model bench
       printing the latency it uses (the model, not built).
   * - R7
     - Skew and duty error overran their share of the half period.
     - minor
     - The budget is 12 ps, with 15.5 ps of margin left.
     - Project rows ring_iq_skew and ring_duty at the sampler clock pins.
   * - R8
     - The CPU total was understated.
     - minor
     - The total is stated, and the wire-load report is a make target outside
       CI.
     - Each bench's time in the CI log.
   * - R9
     - Only data was compared, so an edge word one position off would reverse
       the integral's sign unseen.
     - minor
     - The lane checks the edge bit between every two equal data bits.
     - The lane's errors_long and errors_short count each violation.
   * - R10
     - The frequency detector's trigger was stated two ways.
     - minor
     - The trigger applies in TRACK only, at 8 counts once or 6 counts twice.
     - Logic bench cases at 5, 6, 7 and 8 counts (the logic, not built).
   * - R11
     - Wake to data was stated below its own bias settling time.
     - minor
     - About 0.55 µs against 2 µs.
     - wake_data in the model (the model, not built).
   * - S1
     - With UP and DN swapped, or a dead proportional path, the lane could
       still pass, because it starts near the locked phase.
     - serious
     - The long-channel run starts 0.1 UI early and the short-channel run
       0.1 UI late, and an error is counted unless the sampling phase moves
       at least 0.05 UI towards lock.
     - Project rows lane_pull_in_long and lane_pull_in_short (0.05 UI or
       more), also folded into errors_long and errors_short. A bring-up lane run
       at tt on the behavioural clock (benches/behavioural/clock.sp, ideal
       sources with no proportional path, schematic otherwise) moved 0.000 UI
       and counted the error.
   * - S2
     - The ring has a latched common-mode state (1, 0, 1, 0) that no bench
       started from.
     - serious
     - Keepers strong enough to make that state unstable.
     - Project row ring_latched_start (``ring.latched_start_failures``) at
       band 7 code 0 and band 0 code 255, every corner.
   * - S3
     - Cold start closed both loops before the receiver bias had settled, so
       offsets could drive the integral off.
     - serious
     - In SEARCH and FREQ, rx_en = 1, prop_en = 0 and the integral frozen.
       The model's data is invalid until the bias settling time measured on
       transistors has passed.
     - Logic bench case and lock_cold in the model (the logic and the model,
       not built).
   * - S4
     - When bands 4, 2 and 1 all read slow, band 0 was never measured.
     - serious
     - A fourth window measures band 0 before choosing. Cold lock becomes
       88 µs.
     - Logic bench case with the target between band 1 and band 0 (the
       logic, not built).
   * - S5
     - The lock flag stayed set through IDLE, so wake_lock could pass at zero.
     - serious
     - lock = 0 in IDLE and WAKE, and only a complete TRACK window sets it.
     - wake_lock bench that sees lock low at the wake request (the model and
       the logic, not built).
