.. ============================================================================
.. design_review.rst   Review findings and the tests that cover them
.. ============================================================================

Vaskor design review
====================

1. Findings
-----------

The plan was reviewed before design by reading and arithmetic only. A second
review of the plan added five cases (S1 to S5), and a review of the first lane
against the plan added five more (V1 to V5). A review of the trained lane
added six (W1 to W6). A review of the segmented DAC added X1, and a review of
the plan for the quiet DAC, the energy and the modes added Y1 to Y7, of
which this table holds Y3 and Y7, the two that bear on the DAC built here;
the others belong to the parts that later releases build. The table below
lists every finding in the project's terms, with its severity, the fix, and the test or run that covers it. Where
that test needs a part that is not built yet, the part is named, and the item
stands on signoff/pending.

The runs named below are design runs (``signoff sim signoff/vaskor.toml
BENCH``) of the release that built the model and the logic, on the schematic
or on the model built from it: the model bench at all five corners at once
(the run that wrote tests/cases/), the logic bench on those cases, the
ctle_eye bench at each corner, and the lane bench at tt. The whole sign-off
run of each release judges the same rows again; where this table gives a
figure of the whole run, it says so. The rows W3 and W4 give design runs
of the release that took the logic through the flow, and W1, W2 and W6 the
lane step comparison of the release that halved the lane's cost (``make
lane_step``, all five corners, schematic, recorded in doc/lane_step.rst).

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
       (``ring.div_error_cycles``) in the ring bench. flow_setup with ck_hw
       at 0.54 ns: +0.098 ns at the slow corner (flow design run of commit
       4c49b7f, routed layout with the flow's SPEF).
   * - R2
     - A band search that always kept the faster bracketing band left targets
       that no DAC code reached, so FREQ failed.
     - serious
     - SEARCH keeps the bracketing band whose count is nearer 5120, and bands
       overlap by 30% of a DAC span.
     - Logic bench (logic_bench): the tt ring table scaled in 2.5% steps over
       the whole span where a band and code reach 4.25 GHz, lock required at
       every step, and cal_fail one step beyond each side (review V3): lock at
       all 14 steps from 0.85 to 1.175, cal_fail at 0.825 and 1.2. lock_cold
       in the model bench at all five corners: 49.26 to 58.92 µs. ring_cover
       holds the overlap.
   * - R3
     - No leaf gated the proportional path, so offsets in SEARCH and FREQ left
       legs stuck on and FREQ trimmed the DAC far off.
     - serious
     - pd_xor has an enable, and prop_en drives all four.
     - Project row ring_prop_gated (``ring.prop_off_error_pct``, 0.01% or
       less) with real pd_xor leaves asserting UP. The lane netlist routes
       prop_en to all four XORs, and the model gates the legs at the same
       point. Logic bench cases with stuck UP and stuck DN votes in SEARCH
       and FREQ (logic_bench): both locked in 49.3 µs at tt's table.
   * - R4
     - A DAC step of 6.4 counts could never land within ±2 counts, so FREQ
       failed after six windows.
     - serious
     - One DAC step is 2 counts or less at every corner, and FREQ also exits on
       a sign change between adjacent codes.
     - Project row ring_dac_step (``ring.dac_step_counts``), now the largest
       of the 255 steps of a DC sweep over every code. Logic bench case
       with the target midway between two codes (logic_bench): locked in
       49.3 µs.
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
     - The model and lane benches measure the latency on the transistors
       (ring and phase detector, from the later of a vote's two sampling
       edges to the start of the phase ramp) and print the figure that the
       model uses.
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
     - Logic bench cases at 5, 6, 7 and 8 counts for one window and for two
       (logic_bench): all eight passed. The planted fault fd_bound, with the
       one-window bound at 9 counts, must fail logic_bench; on a patched copy
       the logic bench failed its 8-count case and no other.
   * - R11
     - Wake to data was stated below its own bias settling time.
     - minor
     - About 0.55 µs against 2 µs.
     - wake_data in the model bench at all five corners: 0.500 to 0.501 µs.
   * - S1
     - With UP and DN swapped, or a dead proportional path, the lane could
       still pass, because it starts near the locked phase.
     - serious
     - Each channel starts 0.1 UI from lock, on the side that the ring's
       drift opposes (W2), and an error is counted unless the sampling phase
       moves at least 0.05 UI towards lock.
     - Project rows lane_pull_in_long and lane_pull_in_short (0.05 UI or
       more), also folded into errors_long and errors_short. In the first
       release a bring-up lane run at tt on a behavioural clock (ideal
       four-phase sources with no proportional path, schematic otherwise)
       moved 0.000 UI and counted the error. The planted fault ring_updn,
       with UP and DN swapped at the ring, must fail lock_cold_tt (the cold
       lock row at tt alone, so that the fault reruns one corner), because
       the model takes the signed steps from the transistors. On a patched copy
       the model bench at tt measured UP -0.623% and DN +0.567%, and the logic
       found no lock within the 400 µs horizon.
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
     - The model's samplers see no signal until the bias settling time
       measured on the transistors has passed after rx_en rises (0.94 to
       1.18 ns in the model bench). Logic bench case with votes biased one way
       by sampler offsets during cold start (logic_bench): locked in 49.3 µs.
       lock_cold in the model bench at all five corners.
   * - S4
     - When bands 4, 2 and 1 all read slow, band 0 was never measured.
     - serious
     - A fourth window measures band 0 before choosing. Cold lock becomes
       88 µs.
     - Logic bench case with a slow chip that needs band 0
       (logic_bench): locked in band 0 in 58.9 µs.
   * - S5
     - The lock flag stayed set through IDLE, so wake_lock could pass at zero.
     - serious
     - lock = 0 in IDLE and WAKE, and only a complete TRACK window sets it.
     - Logic bench case of idle and wake with lock low throughout IDLE and
       WAKE (logic_bench), and wake_lock in the model bench, which starts
       from lock low at the wake request and times lock's rising edge:
       10.15 µs at all five corners, with lock low throughout IDLE and WAKE.
   * - V1
     - The whole sign-off run with its faults overran 120 minutes on a 2-core
       machine, mostly in two 216-UI lane decks a corner and a lane that
       repeated the model's clock runs.
     - serious
     - The lane's whole-receiver transient is two decks of 158 UI a corner
       (8 settling bits, one whole PRBS7 run after the lead-in; 127
       compared bits; the demultiplexers' measured latency and one word),
       under KLU. The secant code refinement and the front-end crossing run
       are gone, and the clock's measurements run several codes in one
       transient. The 2 ps step was tried and not kept: it stops the whole
       decks (design failure 5.3).
     - Every command bench prints its CPU seconds and the lane its UIs. The
       whole run of commit 874e2b5 (CI on a fresh clone, 2.0 GHz machine)
       took 318 CPU minutes with its faults: the lane 216 (2432 to 2719 CPU
       s a corner, 182-UI decks), the ring 41, the model 38, the ring_updn
       fault 10, the rest 14. The budget is not met, and cpu_budget stands on
       signoff/pending as out of reach after three recorded attempts ("CPU
       budget of the whole run, attempts 1 to 3"). The model bench, at 421 to
       519 CPU seconds a corner there, misses its 6-minute budget (design
       failure 7.14). The closing note of each release gives each bench's
       total from the whole run.
   * - V2
     - A small-signal pulse response can't follow the CTLE's compression at
       the PRBS7 run level.
     - serious
     - The model takes each CTLE stage's linear response from an AC sweep and
       its compression from a DC sweep of that stage, and the LA as its
       measured static transfer and delay. It is never fitted to the compared
       bits. The full-swing single pulse turned out to be compressed as well
       (design failures 7.1 to 7.4).
     - model_eye (``ctle_eye.eye_error_pct``, 20% or less) at all five
       corners: 0.19 to 7.64%. ctle_eye at both slow corners: 131.59 and
       179.66 mV.
   * - V3
     - The plan's ±25% sweep of the ring in the logic bench fails on the ring
       as built.
     - serious
     - The logic bench scales the measured tt table over the span that
       reaches 4.25 GHz and requires cal_fail beyond it on both sides.
     - logic_bench (see R2).
   * - V4
     - Pull-in judged from the transition-free tail left about 1 ps for the
       model's phase error.
     - serious
     - The end phase is taken over the last 32 UI while data is present, the
       model's phase axis is the sampler's decision instant (its measured
       aperture after the clock crossing included), and the lane prints the
       difference between the model's locked phase and its own settled phase.
     - Project rows lane_pull_in_long and lane_pull_in_short at every corner,
       and the lane's figures ``phase_offset_long_ui`` and
       ``phase_offset_short_ui``: at tt, pull-in 0.112 and 0.070 UI and
       offsets 0.023 and 0.023 UI (whole run of commit 010566c, schematic).
   * - V5
     - The ring's reference mirror, the DAC's least significant sources and
       its bit inverters are estimated to cost range, monotonic steps and a
       phase kick under mismatch.
     - serious
     - Measured under 32 fixed seeds of threshold mismatch, to be mended
       where a seed loses cover or FREQ's sign-change exit.
     - ``make ring_mc`` (benches/ring_mc.py), design runs at tt, ss_hot and
       ss_cold, schematic. On the binary DAC: cover 100% at every seed, glitch
       kick 0.028 UI at most, and carry steps of -10.7 to +15.0 counts with 12
       to 15 seeds stepping backwards at 127 to 128 (design failure 6.7). On
       the segmented DAC that mends it (W5): cover 100% at every seed, every
       step of every code positive (+0.31 counts at least), glitch kick 0.019
       UI at most.
   * - W1
     - The lane compared after 8 settling bits, where the specification
       states 32, and an earlier fix had allowed the cut to save CPU.
     - serious
     - 32 settling bits before the 127 compared ones, at every corner.
     - The lane bench at every corner, printing ``settle_bits = 32``. In the
       lane step comparison both channels held 0 errors in 127 compared bits
       at all five corners, at 1 ps and at 2 ps, with 32 settling bits
       (182.3 to 183.2 UI a deck).
   * - W2
     - The short channel starts 0.1 UI late, the way a fast ring drifts, so
       drift alone (an estimated 0.058 to 0.109 UI over the compared bits)
       could meet its pull-in row with a dead proportional path.
     - serious
     - Each channel starts 0.1 UI from lock on the side that the ring's
       measured drift opposes, and the lane prints the side and the drift.
     - lane_pull_in_long and lane_pull_in_short at every corner. The lane
       prints each channel's ring error from the loaded clock run at that
       channel's codes, the drift in UI over the compared bits and the start
       side (``start_offset_<channel>_ui``), and scores the move towards lock
       from that side; tests/test_lane.py holds the rule with a fast and a
       slow ring. The short channel runs at the codes and phase that the
       logic found in short mode. In the lane step comparison the ring ran
       fast at every corner's codes (drift -0.042 to -0.118 UI), so both
       channels started early and pulled in 0.094 to 0.119 UI at 1 ps.
   * - W3
     - The sampler benches drove the sampler at vdd - 0.15 V, above the LA's
       output common mode.
     - moderate
     - The sampler and sampler_mc benches, and the model's aperture deck,
       take the common mode from an operating point of the front end (pads
       at rest, rx_term, bias, CTLE, LA and four samplers) at the corner,
       and drive the sampler there through 230 ohm, the LA's output
       resistance at rest at tt.
     - sampler_resolve and sampler_offset, each printing
       ``la_common_mode_v``. Design runs of this release (schematic): the LA
       sits 0.193 to 0.196 V below vdd at the slow corners and 0.177 V at tt.
       sampler_resolve 28.26 ps at ss_hot and 25.02 ps at ss_cold (28.37
       and 25.06 ps at vdd - 0.15 V), sampler_offset 6.742 mV at tt
       (7.157 mV before). With the sampler's local wiring estimate (design
       failure 11.1), the design runs gave 36.04 and 32.00 ps and
       6.529 mV.
   * - W4
     - The model assumed 4.0 mV of sampler offset from the input pair, left
       it out of its rates, and the sampler_mc bench measured 7.16 mV.
     - minor
     - The model takes the whole sampler's measured sigma as a stated
       assumption that names its run, and folds it into every rate at the
       sampler node with the noise (root sum of squares, the rate averaged
       over dice).
     - The model bench's printed assumptions and rates. Model design runs of
       this release (``make cases``, five corners): jtol moved by -0.023 to
       +0.023 UIpp, of which the offset alone accounts for 0 to -0.012 UIpp
       and the integral path's extra word for the rest.
   * - W5
     - The DAC steps backwards at its 127 to 128 carry under mismatch, and
       the model can't take a table that is not monotonic.
     - serious
     - A DAC that is monotonic by construction, every step positive at every
       seed, and the model and logic bench running the worst seeds' tables.
     - The dac_mc bench in CI at tt (row dac_mc_step_min, 0.1 counts or
       more): 32 seeds on the DAC and its mirrors, the smallest step over
       every code 0.511 counts in its design run. ``make ring_mc`` on the
       segmented DAC at tt, ss_hot and ss_cold: no step at or below zero, the
       smallest +0.31 counts (design runs, schematic). The logic bench runs
       the worst seeds' measured tables at tt and ss_cold, of the binary DAC
       (falling by up to 10.7 counts) and of the segmented one, each as
       measured and with 4.25 GHz inside its worst step: cold lock, TRACK
       held without a return to SEARCH and lock held over 16 windows.
       ring_dac_step is now the largest of the 255 steps of a DC sweep over
       every code. The model bench at tt prints jtol on the worst tt seed's
       table (stretch row jtol_worst_seed). The ring table takes a measured
       table that falls and lists each fall.
   * - W6
     - The lane costs 5 to 7 CPU seconds a UI, and a 2 ps step stops in a
       sampler's sub-femtofarad nodes at ff_cold.
     - serious
     - The sampler's small nodes made visible to step control, the
       demultiplexers at about half their FinFETs, 900 FinFETs or fewer in
       the receiver, and a 2 ps step where bits and phase match a 1 ps run.
     - The lane prints for each deck the receiver's FinFETs (868, was
       1212), time points and Newton iterations a UI from ngspice's counters,
       the maximum step and the CPU. The sampler carries an estimate of its
       local wiring (design failure 11.1), and every lane deck ran to its
       stop at 2 ps. In the lane step comparison the compared bits matched
       at every corner, and the short channel's settled phase moved 0.011 to
       0.017 UI at ss_hot, ff_hot and ff_cold, so those corners keep 1 ps and
       tt and ss_cold run at 2 ps (61.2 against 120.4 points a UI, 0.54 of
       the CPU). The budget is still not met, and cpu_budget stands on
       signoff/pending with a fourth attempt ("CPU budget of the whole run,
       attempt 4"). The whole run of commit 256fe53 (CI on a fresh clone)
       took 294 CPU minutes with its four faults, against 329 for commit
       aa81236: the lane 149.5, the ring 43.5, the model 35.0, the flow 25.6
       and its fault 20.7, the ring_updn fault 6.0, the rest 13.8. The whole
       run of commit 57a4e1f, with the segmented DAC (876 FinFETs), took
       291.4: the lane 135.3, the ring 39.7, the model 34.1, the flow 25.4
       and its fault 21.7, the logic bench and its fault 16.3, the rest 18.9.
   * - X1
     - Every DAC crossing sped the ring up, in both directions: an off
       cell's source node charged to vdd and emptied into vring when the
       cell turned on (2.81 fC at 127 to 128 and 2.72 fC back against 0.80
       fC for one LSB held one word, DAC alone at tt), so the mean frequency
       between two codes was not monotonic in the time spent at the upper
       one.
     - serious
     - Every cell steers its current between vring and a dummy node that a
       holder keeps near vring (Y3), so a cell node does not swing. The
       kick of every unit boundary and of the lower segment's carry 7 to 8
       is measured up and back on the ring and on seeded dice, the model's
       loop adds each crossing's measured kick at every code change, and the
       loop is run with 4.25 GHz placed on a boundary at shifts 0 to 2.
     - dac_kick at every corner (ring bench: the lock band and bands 0 and
       7, every unit boundary and 7 to 8, up and back, on the nominal die;
       0.00061, -0.00053, 0.00066, -0.00064 and 0.00063 UI at tt, ss_hot,
       ss_cold, ff_hot and ff_cold against 0.0009 UI in the whole run of
       commit 9cc2393). dac_kick_charge at tt (dac_mc: the same crossings on
       32 seeded dice of the DAC alone; 0.077 fC at most in its design run
       against 0.18 fC), with the planted fault dac_drain_float, which
       restores the floating drain on a copy and read 2.96 fC (design run
       on a patched copy, design failure 12.9). ``make ring_mc`` at tt and
       ss_cold prints the worst kick up and back over 32 seeds on the ring
       (-0.00065 and -0.00057 UI going up, +0.00082 and +0.00098 UI coming
       back, design runs on commit d8b6828). The model bench measures its lock band's kicks at
       every corner and its loop takes them (tests/cases/CORNER.json, kicks
       key). Boundary runs at 127/128 and 119/120 at shifts 0, 1 and 2: the
       model bench at tt (row boundary_hold, stretch row jtol_boundary;
       six of six held in the whole run, codes within the pair, code sigma
       0.45 to 0.50, phase sigma 0.019 UI, jtol 0.533 to 0.592 UIpp) and the logic bench on the stored cases
       (boundary_misses 0 in the whole run: lock and 16 of 16 windows of
       TRACK at every placement and shift, DAC 127 to 128 and 119 to 120,
       phase sigma 0.019 UI, 0.135 to 0.139 UIpp).
   * - Y3
     - Steering cells keep X1's kick unless the dummy node tracks vring: a
       passive dummy load carries the steered-off current, 107 uA at code 0
       and none at 255, and matches vring at one code only.
     - serious
     - The holder, an slvt OTA driving an slvt PMOS follower whose source is
       the dummy node, with a 50 kOhm resistor that feeds the follower at
       code 255.
     - DC sweeps of the DAC alone at every corner, nominal and over 32 seeds
       (design runs, scratch decks, schematic, commit 2068c58): the dummy
       node within -7.6 to +6.4 mV of vring nominal and -12.2 to +10.4 mV
       over the seeds at every code, against the 18 mV that keeps the kick
       under 0.18 fC ("Vaskor ring DAC", section 4). On the ring the mean
       difference before a switch was -6.0 to +6.4 mV at the lock band and
       bands 0 and 7 at every corner (ring runs through the crossings, design
       runs, scratch decks, schematic, commit 2068c58). The kick rows of X1
       judge the result on the real ring in every whole run.
   * - Y7
     - Steering switches, a holder and the new benches push the receiver
       past 900 FinFETs and the whole run by an estimated 30 CPU minutes.
     - moderate
     - The floor's series switch removed, the holder at six devices, the
       segment settling of the ring runs cut from 1.4 to 1.0 ns now that no
       glitch is waited out, the model bench's kick read on one ramp, and
       the lane's clock values, front end and kicks taken from its corner's
       stored case when the case's digest matches the circuits.
     - The lane prints the receiver's FinFETs: 900. The CPU of each bench is
       in the README's CPU table (whole run of commit 9cc2393): the kick
       walks take 211 to 237 CPU s a corner of the ring bench, the model's
       kick ramp 43 to 51 s, and the lane's stored case saves about 78 s a
       corner. The whole run is estimated at about 360 CPU minutes on the
       last release's machine against its 291, so the parts are not yet paid
       back, and cpu_budget stays on signoff/pending.
