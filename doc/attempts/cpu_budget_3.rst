.. ============================================================================
.. cpu_budget_3.rst   CPU budget of the whole run, attempt 3
.. ============================================================================

CPU budget of the whole run, attempt 3: a 2 ps step on whole decks, and fewer settling bits
===========================================================================================

What was tried
--------------
Design runs of commit 874e2b5 with one setting changed each, in scratch
copies (``signoff sim`` of the bench named, or ngspice on a copy of the
bench's deck; schematic; one ngspice thread a run).

- **A 2 ps step with a Newton limit of 100 iterations on the whole lane.**
  On the 3 ns slice of attempt 2 this ran in 96.5 s against 183 s. On the
  whole decks (``signoff sim`` of the lane) the long channel stopped with
  "timestep too small" at 4.07 ns of 21.4 ns at tt and at 0.33 ns at
  ff_cold.
- **Other solver settings at 2 ps**, on the ff_cold long-channel deck, each
  run to 3 ns: Sparse in place of KLU, gear integration, xmu 0.4, reltol
  1e-4, gmin 1e-10, a Newton limit of 500, abstol 1e-9 with vntol 1e-5,
  rshunt 1e7, KLU with pivtol 1e-30 and pivrel 1e-6 or pivrel 0.1, and
  Sparse with pivtol 1e-30 and pivrel 1e-6. Every one of the eleven
  stopped, at 54 to 625 ps. Seven of them stopped at the same
  point, 334.07 ps, whatever the Newton limit, solver or pivoting. Just
  before the stop, the solver reported a singular matrix at a
  device-internal node (the thermal node of a FinFET in a divider latch,
  among others) or at the edge sampler's latch output e0. So the stop is not
  a step too large for Newton alone, and no solver setting tried mends it.
- **What does run at 2 ps:** the front end over the long channel alone (the
  ctle_eye deck at ff_cold, 6 ns); the ring bench (at tt); the clock with its
  whole lane load (the model bench at tt). A 1.5 ps step ran the ff_cold
  long-channel deck to 3 ns.
- **The clock's runs at 2 ps** (the runs with the lane's clock load and the
  proportional runs, in the model bench at tt): they took 186 s against
  247 s, but the load factor moved from 0.999994 to 0.999520 (-474 ppm) and
  jtol from 0.604 to 0.539 UIpp. That does not match the 1 ps run, so it was
  not kept.
- **The ring bench at 2 ps** (tt): 359 s against 481 s, but f_high moved by
  -630 ppm and the gated shift grew tenfold (0.00046% against 0.000044%).
  With ring_dac_step at 1.83 counts of 2 at ff_cold, it was not kept.
- **Fewer settling bits (kept).** The lane sent 32 bits before the 127
  compared ones. The review's fix allows the settling to be cut to what the
  ring's start needs. The pull-in is done within about 40 UI of the start,
  and PRBS7's longest run is 7 bits, so 8 bits put one whole run between the
  lead-in's ones and the first compared bit. The first 137 bits of the
  pattern are the same, so the decks of 874e2b5 (CI on a fresh clone) cut
  at the shorter stop tell what the shorter decks give before they run:
  0 errors on both channels at all five corners, pull-in 0.102 to 0.126 UI
  (long) and 0.062 to 0.074 UI (short), energy within 0.1%. The decks
  shrink from 182 to 158 UI, 13% of the lane's transient. The lane design
  runs of commit 0a0d02b, which carries it, then gave the same bits, phases
  and pull-in to the printed digits at all five corners (energy at ss_hot
  0.553 against 0.554 pJ/bit), and with the wire loads doubled every lane
  row was still met (README, sections "Results" and "Margins").

Analysis: why 200 minutes is out of reach at a 1 ps step
--------------------------------------------------------
Each lane deck must hold the lead-in (about 5 UI), the settling bits (8),
the 127 compared bits and the demultiplexers' latency and one word (19 UI):
at least 158 UI. At a 1 ps step the receiver's roughly 1250 FinFETs cost
4.7 to 5.2 CPU s a UI, because device evaluation takes 90% of the time and
every device is evaluated at every Newton iteration. Two decks at five
corners are then at least about 125 CPU minutes. The lane's own clock and
model measurements add about 39 (it shares no results with the model
bench), the ring bench about 41, the model bench about 38, the faults about
13, and ctle_eye, sampler_mc and logic about 10; the flow and its fault are
planned at about 20 more. That is about 285 CPU minutes, against 200. The
budget needs a lane deck that costs well under half as much a UI: a larger
step that runs through and matches the 1 ps phase, or a receiver with far
fewer devices. Neither was found.

Best figure
-----------
318 CPU minutes, the whole run of commit 874e2b5 with its faults (CI on a
fresh clone). The whole run of commit 6ce7ef7, which carries the settling
cut, took 326 CPU minutes: its lane transients took 1923 to 2078 CPU s a
corner for 317 UI (6.1 to 6.5 CPU s a UI) against 2003 to 2281 CPU s for
365 UI in the run of 874e2b5, but the benches ran slower that time: the
ring and model benches, which did not change, took 11% and 21% more. The
whole run of commit ad4d35d, with the same decks, took 336 CPU minutes, its
ring bench 12% more than in the run of 6ce7ef7. The CPU that a bench prints
moves by that much from one whole run to the next on this machine.
