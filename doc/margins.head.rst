.. ============================================================================
.. margins.head.rst   Text of the margin report above its generated table
.. ============================================================================

Vaskor margins
==============

A row that passes at the five locked corners says little about how far it
stands from its limit. This report gives each row's worst figure and margin at
the estimated wire load and with every wire load doubled, and the results of
the mismatch and crossed-corner runs. Every figure is from the schematic
(transistors, ideal passives, estimated wire loads) or from the model built
from it at the same corner. None is from an extracted layout, because nothing
analog is drawn on ASAP7, so doubling wire_cap stands in for layout.

1. Mismatch
-----------

Mismatch is a threshold offset on every FinFET of the block under test, drawn
from 32 fixed seeds at 8 mV for one fin divided by the square root of the fin
count.

@MISMATCH@

2. Crossed corners
------------------

Each block's shortest bench was run once, outside CI, at six crossings of the
specification's ranges: slow transistors hot and cold with the passives at
0.85, fast transistors hot at 0.665 V, slow transistors cold at 0.735 V, and
fast transistors hot and cold with the passives at 1.15. The benches were
ctle_ac, sampler, ctle_eye, ring and model (``signoff sim`` on a scratch
configuration that holds these corners and every row without its corner
list). The lane was not run there.

@CROSSED@

3. Wire loads doubled
---------------------

``make wireload`` runs every bench at every corner with wire_cap at 0.30 fF
and writes the table below with ``make margins``. A row is judged over its own
corners at both loads. A bench that failed to run leaves its rows marked with
the log, never as met.
