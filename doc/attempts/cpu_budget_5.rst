.. ============================================================================
.. cpu_budget_5.rst   CPU budget of the whole run, attempt 5
.. ============================================================================

CPU budget of the whole run, attempt 5: the lane on the stored case, and 2 ps tried again
=========================================================================================

What was tried
--------------
The steered DAC cells brought kick measurements into the ring, model and
dac_mc benches, a planted fault on dac_mc, and boundary and band-step cases
into the logic bench. This attempt paid for part of that in the lane and
tried once more to take the last three corners to a 2 ps step.

- **The lane on its corner's stored case.** The model bench measures the
  load factor, proportional steps, latency, front end and lock band's kicks
  at every corner, and the lane bench measured the first four again. Each
  case now carries a digest of the corner header, the cells' netlist and
  every circuit and channel file, and the lane takes those entries from
  tests/cases/CORNER.json when the digest matches its own run, measuring
  only the codes its search visits and the loaded clock. At tt the lane took
  385 CPU s against 463 s measuring its own case, with the same codes, bits
  and rows (lane design runs of commit a967786, schematic). In the whole
  run of commit 9cc2393 every corner took the stored case, and the lane
  spent 26 to 55 CPU s on the loaded clock and 35 to 47 s on the logic and
  ring codes besides its decks.
- **A 2 ps step at ss_hot, ff_hot and ff_cold on the steered DAC** (``make
  lane_step CORNERS=ss_hot,ff_hot,ff_cold`` on commit e603205, schematic,
  run folder outside the project, record not kept because it covers three
  corners only). The compared bits were identical at both steps on every
  channel, but one channel at each corner moved its settled phase by more
  than 0.01 UI, so the three corners keep 1 ps. The table below gives the
  runs.

======== ======= ==================== ==================== ===============
Corner   Channel End phase 1 ps (UI)  End phase 2 ps (UI)  Difference (UI)
======== ======= ==================== ==================== ===============
ss_hot   long    +0.0098              +0.0091              -0.0007
ss_hot   short   +0.0088              +0.0245              +0.0156
ff_hot   long    +0.0146              +0.0245              +0.0099
ff_hot   short   +0.0135              +0.0263              +0.0128
ff_cold  long    +0.0230              +0.0345              +0.0115
ff_cold  short   +0.0202              +0.0239              +0.0036
======== ======= ==================== ==================== ===============

Best figure
-----------
The whole run of commit 9cc2393 (CI on a fresh clone, 8-core machine, alone)
took 8881 CPU s, 148.0 minutes, with its five faults. That machine is faster
than the one of the last release's whole run (commit 57a4e1f, 291.4
minutes): the unchanged ctle_eye and sampler_mc benches took 0.38 and 0.43
of their CPU there, and the lane decks, at the same points and iterations a
UI, 0.39 to 0.41 at 2 ps. At a ratio of 0.41 the run is about 360 minutes on
the release's machine, so this attempt did not reach the release's figure,
let alone 200.

What is left
------------
The kick walks (74.5 ns of ring-only runs a corner, 211 to 237 CPU s) are
the largest new cost, then the model's kick ramp (43 to 51 s a corner), the
logic bench's boundary and band-step runs (about 150 s, twice with the
fd_bound fault) and the dac_mc charge runs with their fault (about 240 s).
The walks hold every unit boundary at the lock band because each crossing's
kick must be printed at every corner. The lane's three 1 ps corners remain
the largest single cost, 268 to 355 CPU s a deck against 159 to 169 s at
2 ps, and the short channel's settled phase still moves 0.013 to 0.016 UI
between the two steps there.
