.. ============================================================================
.. cpu_budget_1.rst   CPU budget of the whole run, attempt 1
.. ============================================================================

CPU budget of the whole run, attempt 1: a shorter lane deck and KLU
====================================================================

The budget: the whole sign-off run with its faults within 200 CPU minutes
(the plan's section "Benches and CPU"; the review's finding V1). It is a
project row, cpu_budget, on signoff/pending.

What was tried
--------------
- The lane's tail was cut to the demultiplexers' measured latency and one
  word, from 216 UI a deck to 188 UI, and then to 182 UI.
- The secant refinement of the ring code and the front end's crossing run
  were taken out of the lane bench, and the clock's measurements run several
  codes in one transient.
- The lane decks run under KLU in place of Sparse, with Sparse kept for a
  deck whose operating point KLU can't find.

What it gave (CI on a fresh clone, 2.0 GHz machine, schematic)
--------------------------------------------------------------
- Before: about 373 CPU minutes (whole run of the release before KLU), the
  lane 241 of them, at 5.8 to 6.7 CPU seconds a UI.
- After: 324 CPU minutes (whole run of commit 010566c), the lane 220 of
  them, 2525 to 2737 CPU s a corner, 4.7 to 5.2 CPU s a UI.
- Best figure of this attempt: 318 CPU minutes (whole run of commit
  874e2b5: lane 12951 s, ring 2481 s, model 2261 s, ctle_eye 322 s,
  sampler_mc 162 s, logic 143 s, fault ring_updn 571 s, fault fd_bound
  198 s).

Why it was not enough
---------------------
The lane alone was still above the whole budget's share that the plan gives
it (20 CPU minutes a corner): two decks of about 1250 FinFETs at a 1 ps step
cost about 900 CPU s each.
