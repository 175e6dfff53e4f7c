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

1.1 Sampler offset
^^^^^^^^^^^^^^^^^^

The sampler_mc bench seeds every FinFET of the sampler under test, loads each
seed with its own retiming latch, spare samplers and 170 ohm source at the LA
output common mode, and finds each seed's input offset by a 10-step
bisection over ±40 mV (0.078 mV resolution). The clock is the real clock
buffer pair and loads, run once without mismatch and replayed into the 32
seeds, and the clock path is not seeded. The table below gives its design
runs (``signoff sim``, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset sigma (mV)
     - Mean (mV)
     - Worst seed (mV)
     - CPU (s)
   * - tt
     - 7.16
     - +2.43
     - +17.15 (seed 18)
     - 170
   * - ss_cold
     - 6.71
     - +2.15
     - +15.12 (seed 18)
     - 174

These runs drove the sampler at vdd - 0.15 V through 170 ohm. The bench now
takes the LA's output common mode from an operating point of the front end
at the corner (0.5228 V at tt) and a 230 ohm source, and gave 6.742 mV at tt
with a mean of +2.05 mV (design run ``signoff sim signoff/vaskor.toml
sampler_mc --corner tt``, schematic). The model takes that figure and folds
it into every rate at the sampler node with the noise. The input pair alone
(8 mV over the square root of 8 fins, two devices) would give 4.0 mV, which
the model assumed before. At a sampler input of about ±300 mV an offset of
7 mV moves a decision by well under 0.01 UI, so the lane's margins do not
rest on it. With 32 seeds the 90% interval of the tt sigma is about 5.6 to
8.5 mV.

1.2 Ring reference, DAC and bias mirrors
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The ring_mc bench (``make ring_mc``) seeds the bias block, the DAC, the four
ring stages and the four clock buffers of one die, and the CTLE and LA stages
for their tail currents, with every instance drawing its own stream. For each
seed it reads the reference and tail currents at the operating point, the
ring's frequency over every band and code, the frequency step at the DAC's
carries (63 to 64, 127 to 128 and 191 to 192) and the phase kick of the
switching glitch at the 127 to 128 carry. A seed whose run aborts or whose
figure can't be read stops the bench. The table below gives its design runs
(``signoff sim`` through the make target, schematic, 32 seeds). The tt and
ss_hot runs were made on the tree before the CTLE's MOS degeneration
capacitors, whose tail devices are the same.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
   * - Ring cover of 4.15 to 4.35 GHz, worst seed (%)
     - 100
     - 100
     - 100
   * - Ring frequency sigma (%)
     - 2.24
     - 1.55
     - 2.35
   * - Highest frequency, lowest seed (GHz)
     - 4.866
     - 4.521
     - 4.612
   * - Lowest frequency, highest seed (GHz)
     - 3.846
     - 3.319
     - 3.458
   * - Reference current sigma (%)
     - 3.92
     - 3.00
     - 3.87
   * - CTLE tail current sigma, worst seed (%)
     - 4.26, +8.3
     - 3.68, -6.2
     - 4.38, +7.9
   * - LA tail current sigma, worst seed (%)
     - 3.68, -7.9
     - 3.02, -5.8
     - 3.63, -7.2
   * - DAC step at 127 to 128, worst seed (counts)
     - +13.19
     - +9.23
     - +15.02
   * - DAC step over the three carries, lowest (counts)
     - -9.04
     - -5.86
     - -10.67
   * - Seeds that step backwards at 127 to 128, at any carry
     - 14, 20
     - 12, 17
     - 15, 22
   * - Glitch phase kick at 127 to 128, worst seed (UI)
     - 0.019
     - 0.028
     - 0.022
   * - CPU (s)
     - 6220
     - 5322
     - 4741

The reference mirror costs no cover: every seed still reaches the whole
window at all three corners, with at least 0.17 GHz to spare at the top. The
tail currents spread by about 4% one sigma (8.3% at the worst seed), and no
front-end row was run with seeded tails. The DAC fails. Its carry steps spread far
beyond the 2-count step of ring_dac_step, and about half the seeds step
backwards at 127 to 128, which breaks the monotonic steps that FREQ's
sign-change exit assumes (design failure 6.7). These runs are of the binary
DAC. The segmented DAC that replaced it steps forward at every code of every
seed at all three corners, and its runs, with those of its steered cells at
tt and ss_cold, are given in "Vaskor ring DAC", section 3.

2. Crossed corners
------------------

Each block's shortest bench was run once, outside CI, at six crossings of the
specification's ranges: slow transistors hot and cold with the passives at
0.85, fast transistors hot at 0.665 V, slow transistors cold at 0.735 V, and
fast transistors hot and cold with the passives at 1.15. The benches were
ctle_ac, sampler, ctle_eye, ring and model (``signoff sim`` on a scratch
configuration that holds these corners and every row without its corner
list). The lane was not run there.

Before the CTLE's degeneration capacitors became MOS devices, the long-mode
boost missed its 11 dB at three crossings: 9.27 dB with slow transistors hot
and the passives at 0.85, 10.39 dB with slow transistors cold and the
passives at 0.85, and 9.54 dB with fast transistors hot at 0.665 V. The eye at
the CTLE output fell to 65.6 and 64.3 mV at the first and third (design
failure 1.6). Every other row was met at every crossing. The table below gives
the crossed-corner figures after the change for the CTLE (``signoff sim`` of
ctle_ac and ctle_eye on commit 492cc8f) and before it for the other benches,
whose blocks did not change (``signoff sim`` on a copy of commit 15ad107).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss hot, 0.85
     - ss cold, 0.85
     - ff hot, 0.665 V
     - ss cold, 0.735 V
     - ff hot, 1.15
     - ff cold, 1.15
   * - CTLE boost, long (dB)
     - ≥ 11
     - 11.43
     - 13.15
     - 12.69
     - 16.68
     - 14.94
     - 18.09
   * - CTLE boost, short (dB)
     - ≤ 2
     - 1.09
     - 0.92
     - 0.87
     - 0.67
     - 0.44
     - 0.32
   * - CTLE eye, long channel (mV)
     - ≥ 60
     - 103.7
     - 150.4
     - 108.5
     - 194.1
     - 134.3
     - 195.7
   * - Model eye error (%)
     - ≤ 20
     - 0.39
     - 0.51
     - 1.74
     - 2.59
     - 4.59
     - 3.65
   * - Sampler resolution (ps)
     - ≤ 60
     - 28.35
     - 25.04
     - 21.53
     - 22.43
     - 19.97
     - 17.28
   * - Ring lowest / highest (GHz)
     - ≤ 4.15 / ≥ 4.35
     - 3.389 / 4.626
     - 3.455 / 4.790
     - 3.802 / 5.059
     - 3.353 / 4.997
     - 3.705 / 5.254
     - 3.672 / 5.285
   * - Ring cover (%)
     - 100
     - 100
     - 100
     - 100
     - 100
     - 100
     - 100
   * - Proportional step UP / DN (%)
     - 0.2 to 1
     - 0.660 / 0.737
     - 0.480 / 0.574
     - 0.659 / 0.700
     - 0.503 / 0.586
     - 0.673 / 0.706
     - 0.459 / 0.563
   * - Largest DAC step (counts)
     - ≤ 2
     - 1.443
     - 1.788
     - 1.558
     - 1.799
     - 1.548
     - 1.808
   * - I to Q skew (ps), duty (%)
     - ≤ 5, 47 to 53
     - 0.98, 49.59
     - 0.83, 49.24
     - 0.78, 49.35
     - 0.73, 49.14
     - 0.79, 49.05
     - 0.66, 48.65
   * - Cold lock (µs, model)
     - ≤ 100
     - 58.92
     - 49.26
     - 58.92
     - 49.26
     - 58.92
     - 49.26
   * - Wake to data / lock (µs, model)
     - ≤ 2 / ≤ 15
     - 0.500 / 10.15
     - 0.499 / 10.15
     - 0.500 / 10.15
     - 0.500 / 10.15
     - 0.500 / 10.15
     - 0.502 / 10.15
   * - Jitter tolerance (UIpp, model, stretch)
     - ≥ 0.43
     - 0.480
     - 0.539
     - 0.492
     - 0.580
     - 0.568
     - 0.563

Divider errors, the gated shift and latched starts were 0 or within their
rows at every crossing. The model's lock and jitter figures at the crossings
are of the CTLE before the change. Two crossings are kept as project rows that
CI runs: ctle_boost_long_ff_low_supply (fast transistors hot at 0.665 V) and
ctle_eye_ss_low_passives (slow transistors hot with the passives at 0.85, held
on the eye because ctle_ac's deck can't take a passive scale). The lowest
boost, 11.43 dB with slow transistors hot and the passives at 0.85, leaves
0.43 dB of margin.

3. Wire loads doubled
---------------------

``make wireload`` runs every bench at every corner with wire_cap at 0.30 fF
and writes the table below with ``make margins``. A row is judged over its own
corners at both loads. A bench that failed to run leaves its rows marked with
the log, never as met. The table stands on the circuits of commit 69df14a
(the lane again at 0.30 fF on commit 0a0d02b), before the sampler's local
wiring, the dynamic demultiplexers, the 32 settling bits, the segmented DAC
and its steered cells, and was not run again on later circuits.

Every row was met at every corner with the wire loads doubled. The lane,
run again at 0.30 fF after its settling was cut to 8 bits, carried 127 bits
with 0 errors on both channels at every corner, with a pull-in of at least
0.088 UI on the long channel and 0.061 UI on the short one, and the lane's
start drift of the earlier wire-load run (design failure 5.2) is gone. The largest losses of margin against the estimated wire load
are the sampler's resolution time, which rises from 28.4 to 35.0 ps at
ss_hot against 60 ps, and the cold lock at ff_hot, which rises from 58.9 to
68.6 µs against 100 µs. The cold lock has taken only 49.3, 58.9 and 68.6 µs
in every run so far, steps of 9.7 µs, and the cause of the extra step at
ff_hot was not examined. The CTLE's boost and eye moved by less than 0.1%.

The eye at the CTLE output over the long channel is a locked row at the slow
corners only, and the project row ctle_eye_all holds it at all five. The
table below gives it at every corner and both loads (the runs named under the
margin table).

.. list-table::
   :header-rows: 1

   * - Wire load
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - 0.15 fF (mV)
     - 159.51
     - 142.38
     - 197.08
     - 108.61
     - 162.06
   * - 0.30 fF (mV)
     - 159.52
     - 142.39
     - 197.09
     - 108.62
     - 162.07

The lowest eye, 108.6 mV at ff_hot, was about 65 mV before the MOS
degeneration capacitors (design failure 1.6).
