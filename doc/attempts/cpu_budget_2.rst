.. ============================================================================
.. cpu_budget_2.rst   CPU budget of the whole run, attempt 2
.. ============================================================================

CPU budget of the whole run, attempt 2: solver settings on a slice of the lane
==============================================================================

What was tried
--------------
Scratch runs of a 3 ns slice of the long-channel lane deck at tt (commit
69df14a, schematic, one ngspice thread), against the same slice at the
lane's settings (1 ps maximum step, trapezoidal integration, KLU): 183 s.

- Where the time goes: device evaluation takes 162 of the 183 s, at 3.5
  Newton iterations a 1 ps point. The matrix factor and solve take about 4 s.
- Looser tolerances: a reltol of 2e-3, or a vntol of 1e-5 with an abstol of
  1e-10, cut the iterations by 4%.
- A larger step: a step left to the truncation error, or capped at 3 or
  5 ps, stopped at 51 to 819 ps with "timestep too small" on a node of the
  channel's ladder, under trapezoidal and gear integration, and also with
  1 fF added on every inductor junction of the ladder. The channel alone into
  50 ohm ran at a 5 ps cap. The receiver behind a 1 ohm stand-in for the
  channel, with the driver and prop_en held at DC, stopped at 30 to 47 ps.
- Gear at a 2 ps cap ran the slice in 109 s (-40%). On whole decks at tt it
  stopped the short channel at 2.76 ns; the long channel was stopped at
  19.6 ns of 21.4 ns to leave the cores to CI.
- Trapezoidal at a 1.5 ps cap moved the long channel's locked phase by
  0.011 UI at tt against the 1 ps run, so it was not kept: the review's fix
  keeps a larger step only if the bits and the phase match the 1 ps run, and
  the short channel's pull-in has 0.010 UI of margin at ff_cold.

Best figure
-----------
None of these reached a whole run. The best figure stays 318 CPU minutes
(whole run of commit 874e2b5).
