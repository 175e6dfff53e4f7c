.. ============================================================================
.. ring_dac.rst   Ring DAC cells, steps and switching charge
.. ============================================================================

Vaskor ring DAC
===============

1. Design
---------

The integral path's DAC feeds vring beside a fixed floor. It is segmented:
a binary lower segment of 1, 2, 4 and 8 LSB, and a unary upper segment of 15
equal cells of 16 LSB. Unit K is on while dac[7:4] is greater than K. Every
cell steers its current through a pair of alike PMOS switches, either into
vring or into a dummy node that a holder keeps at vring's level, so a cell's
source node stays put when the cell switches. The logic drives both lines of
every cell from its own flops on one word_clk edge, so the DAC holds no
inverters.

The ports are listed below in subcircuit order.

=========================== ========= =================================================
Port                        Direction Function
=========================== ========= =================================================
lsb0n..lsb3n                in        Low steers binary cell J into vring (dac_lsb_n)
unit0n..unit14n             in        Low steers unit cell K into vring (dac_unit_n)
lsb0..lsb3                  in        Complement of lsbJn, low steers into the dummy node
unit0..unit14               in        Complement of unitKn, low steers into the dummy node
nref                        in        40 uA NMOS reference from the bias block
vring                       out       Ring supply, floor plus the cells steered in
vdd, vss                    supply
=========================== ========= =================================================

Every LSB is 64 pmos_sram fins at about 7 nA a fin, mirrored from nref by a
160 uA leg into a 26,400-fin diode, which puts the LSB at 0.425 uA at tt.
One fin in weak inversion carries about 30% current sigma at tt and 35% at
ss_cold under 8 mV of threshold mismatch (from the slope of a one-fin Id-Vsg
run), so an LSB carries about 4%. The worst comparisons are a 16-LSB cell
against the 15 LSB of the lower segment, at each of 15 unary boundaries, and
the 8-LSB bit against 7 LSB inside the lower segment. Inside the unary
segment every step adds a cell, so it is monotonic by construction. The
switches carry about 0.85 uA a fin (1, 1, 2 and 4 fins on the lower bits, 8
on a unit cell), so every branch drops the same voltage (design failure
12.1). The floor, 1700 lvt fins at 0.44 uA a fin, drains straight into
vring. Its always-on series switch only matched a cell switch's drop and was
removed, which raised the ring's range by about 0.3% at tt (band 7 at code
0 from 3.5786 to 3.5905 GHz, ring bench at commits 7bc7dd7 and 2068c58).

The holder is a five-transistor OTA with an slvt input pair (one gate on
vring, one on the dummy node) and an rvt mirror, driving an slvt PMOS
follower whose source is the dummy node. The follower sinks the steered-off
current and can only sink, so a 50 kOhm resistor from vdd feeds it at code
255, where every cell steers into vring. 5 fF on the follower's gate sets
the loop's phase margin. The currents below come from operating points of
the DAC alone with vring held at each corner's level (design runs, scratch
decks, schematic, commit 2068c58).

======== ============ ============ =================== =========== ============
Corner   OTA tail     Resistor     Follower, code 0    Cell mirror Floor mirror
         (uA)         (uA)         to 255 (uA)         (uA)        (uA)
======== ============ ============ =================== =========== ============
tt       9.0          5.7          113.8 to 5.8        164.4       40.8
ss_hot   9.4          4.3          114.1 to 4.4        164.2       40.5
ss_cold  7.7          4.0          98.9 to 4.0         159.2       39.7
ff_hot   11.2         8.4          138.8 to 8.5        171.8       42.4
ff_cold  9.1          7.9          120.6 to 7.9        166.0       41.4
======== ============ ============ =================== =========== ============

The holder draws 14.8 uA at tt and 19.6 uA at ff_hot. The steered-off
current is drawn from vdd at every code below 255, about 75 uA at the lock
code at tt. The DAC holds 68 FinFET
instances against 44 before: the 19 dummy switches and the holder's six
devices add 25, and the floor switch pays one back. The receiver holds 900,
the budget. The OTA's tail keeps 90 mV at ss_cold because the input pair
runs in weak inversion, 100 slvt fins a side.

Every cell node follows vring, the off cells' through the dummy node, so a
band change or a jump of many codes pulls pbias_dac through the drain
capacitance of all 16,320 cell fins. The mirror's current sets how fast
pbias_dac recovers. The table below gives ring runs at tt through the
table's steps with each code held 2.6 ns, read as the last period before
the segment length given, against the same segment held 1.6 ns (design runs,
scratch decks, schematic). Variants of commit f669a28 carry the mirror
current named, with the diode scaled to keep the LSB.

==================================== ======= ======= ======= =================
Step (tt), segment length            40 uA   80 uA   160 uA  320 uA, old DAC
==================================== ======= ======= ======= =================
Band 7, code 128 to 255, 1.4 ns      -154    -56     -22     +58
Band 3 to 4 at code 128, 1.1 ns      -148    -95     -47     -29
Band 3 to 2 at code 255, 1.0 ns      +76     +51     +31     +19
Start, 1.6 ns, against 5 ns          +267    not run +35     +42
==================================== ======= ======= ======= =================

Figures are in ppm. At 40 uA pbias_dac recovers with a time constant near
0.4 ns, and the 128 to 255 jump still read 213 ppm below its value at 2.6
ns after 1.6 ns, so every band and jump segment of a table run would have
had to grow by 0.2 to 0.6 ns. At 160 uA every segment keeps its length. The
mirror saves 160 uA (0.11 mW at tt) against the old DAC and costs 120 uA
(0.08 mW, about 0.01 pJ/bit) against the 40 uA that the energy plan counts
on (design failure 12.6).

2. Steps at every code
----------------------

The ring bench sweeps the DAC's output current over all 256 codes at DC,
with vring held at the lock code's level and the DAC deck solved to a
reltol of 1e-7, and converts each step to frequency-detector counts by the
ring's measured slope over the 16 codes around the lock code. Each code of
that span is held 1.0 ns, since the steered cells leave no glitch to wait
out. A step of 16 codes read within 22 ppm of a 1.6 ns segment after 1.0 ns
at tt and within 26 ppm at ss_cold, and a step of one code within 5 ppm
(design runs, scratch decks, schematic).

The table below gives the largest and smallest step of the nominal die, the
range and the smallest overlap of two adjacent bands as a share of a band's
DAC span, from ``signoff sim signoff/vaskor.toml ring`` at each corner on
commit 2068c58 (schematic). Every row of the ring bench was met at every
corner. The row ring_dac_step takes the largest step.

======== ========== ======================= ======================= ========= ========= ===========
Corner   Lock band, Largest step (counts),  Smallest step (counts), Band 7,   Band 0,   Overlap,
         code       codes                   codes                   code 0    code 255  worst pair
======== ========== ======================= ======================= ========= ========= ===========
tt       3, 78      1.515, 44 to 45         1.499, 149 to 150       3.5905    5.0222    42%, 1/2
ss_hot   1, 107     1.342, 74 to 75         1.326, 75 to 76         3.1635    4.6233    26%, 1/2
ss_cold  2, 199     1.436, 14 to 15         1.421, 73 to 74         3.2199    4.7646    32%, 1/2
ff_hot   6, 149     1.372, 240 to 241       1.357, 233 to 234       3.9678    5.2463    50%, 3/4
ff_cold  6, 159     1.509, 230 to 231       1.492, 229 to 230       3.9404    5.2573    54%, 3/4
======== ========== ======================= ======================= ========= ========= ===========

Frequencies are in GHz. The overlap at ss_hot falls short of the 30% that
the plan asks. It is not new: the old DAC's table at ss_hot (design run,
scratch deck, commit 7bc7dd7) gave 26.5% for the same bands. The LSB is
kept as it was, so the fix belongs to the band unit or the LSB.

3. Steps under mismatch
-----------------------

Two benches seed every FinFET instance with delvtrand of 8 mV over the square
root of its fin count, 32 fixed seeds, each instance on its own stream. The
dac_mc bench, in CI at tt, seeds the bias block and the DAC, sweeps every
die at the nominal lock code's vring and converts with the nominal ring's
slope. Its row, dac_mc_step_min, asks for a smallest step of 0.1 counts or
more, ten times the sweep's numerical resolution. In its design run at tt
on the steered cells (``signoff sim signoff/vaskor.toml dac_mc --corner tt``
on commit d8b6828, schematic) the smallest step was 0.629 counts (seed 4, 239
to 240), the largest 2.341 counts (seed 25, 15 to 16), and no step was zero
or negative. The bench took 154 CPU s, of which 94 s were the charge runs of
section 4. Before steering the smallest step was 0.511 counts (seed 30).

``make ring_mc`` also seeds the ring stages and clock buffers, measures each
die's table, and converts each die's sweep by that die's own slope at its
lock code. With the steered cells it also walks every die's lock band
through the crossings of the ring bench's lock walk (section 4). The table
below gives its runs of the steered DAC at tt and ss_cold (``make ring_mc
CORNER=tt RING_MC_RUNS=3`` and the same at ss_cold, on the circuits of
commit d8b6828, schematic, 32 seeds, three dice at once). ss_hot was not run
again on the steered cells.

============================================ =========== ===========
Figure                                       tt          ss_cold
============================================ =========== ===========
Smallest step, every code (counts)           +0.618      +0.450
Largest step, every code (counts)            2.330       2.599
Smallest step at 127 to 128 (counts)         +0.909      +0.762
Seeds not monotonic                          0           0
Worst seed (smallest step)                   10          4
Kick up, worst over the seeds (UI)           -0.00065    -0.00057
Kick back, worst over the seeds (UI)         +0.00082    +0.00098
Kick at 127 to 128, worst either way (UI)    0.00069     0.00089
Cover, worst seed (%)                        100         100
Frequency sigma (%)                          2.13        2.24
CPU (s)                                      6826        6856
============================================ =========== ===========

The worst kick up was at 191 to 192 (seed 25) at both corners, and the
worst kick back at 16 to 15 (seed 23) at tt and 32 to 31 (seed 18) at
ss_cold. The ss_cold figure lies over the nominal die's limit of 0.0009 UI,
which is worked at ss_hot's smallest step. At ss_cold one LSB held one word
is 0.00444 UI (1.42 counts), so the seed's kick is 0.22 LSB-words, within
the 0.225 that keeps the stability factor at 10 (section 4). The smallest
step fell from 0.47 and 0.31 counts on the segmented DAC before steering to
0.62 and 0.45 counts, and the largest rose to 2.60 counts at ss_cold.

The table below gives the runs of the segmented DAC before steering (design
runs, schematic, 32 seeds, commit 3daae3a) with those of the binary DAC
before the mend (the same bench at commit 498522b). The binary DAC's steps
were measured at the carries 63 to 64, 127 to 128 and 191 to 192 only.

============================================ =========== =========== ===========
Figure                                       tt          ss_hot      ss_cold
============================================ =========== =========== ===========
Smallest step, every code (counts)           +0.471      +0.661      +0.307
Largest step, every code (counts)            2.174       1.811       2.401
Smallest step at 127 to 128 (counts)         +0.836      +0.878      +0.755
Seeds not monotonic                          0           0           0
Glitch phase kick at 127 to 128, worst (UI)  0.019       0.012       0.016
Cover, worst seed (%)                        100         100         100
Frequency sigma (%)                          2.15        1.49        2.26
CPU (s)                                      6099        5956        6394
Binary DAC: lowest carry step (counts)       -9.04       -5.86       -10.67
Binary DAC: seeds not monotonic              20          17          22
============================================ =========== =========== ===========

The binary DAC's tt and ss_cold figures come from runs of this session at
commit 498522b, which wrote the tables used below, and match the earlier
runs recorded in the margin report. Its ss_hot figures come from that
earlier run.

Before steering the worst seed was seed 30 at every corner, at the boundary
from 159 to 160. Under mismatch the largest step reaches 2.17 to 2.60 counts.
ring_dac_step judges the nominal die, so it is met, but a die may step a
little more than 2 counts. FREQ's exit window holds 2 counts either side of the target, so a
step under 4 counts still leaves a code inside it (arithmetic, not a run).
The logic bench runs the worst seeds' tables (section 5).

4. Switching charge
-------------------

In the old DAC an off cell's source node charged to vdd, because its
current had nowhere to go, and emptied into vring when the cell turned on,
whichever way the code moved (design failure 12.5). A steered cell's node
moves only by the difference between the dummy node and vring, so a cell
turning on leaves about its node capacitance (10 fF for a unit cell) times
that difference, with the same sign in both directions. Keeping the kick
under 0.18 fC needs the difference within about 18 mV.

The table below gives the charge into vring beyond the new code's steady
current, integrated over 3 ns from the line edge, from a deck of the DAC
alone at tt with vring held at 0.412 V, 20 ps line edges and nref from a 40
uA diode (design runs, scratch decks, schematic, old DAC at commit 7bc7dd7
and new at 2068c58). One LSB held one word is 0.80 fC.

=========== ============= =============
Crossing    Old DAC (fC)  New DAC (fC)
=========== ============= =============
7 to 8      +1.415        +0.019
8 to 7      +1.327        +0.020
15 to 16    +2.790        +0.037
16 to 15    +2.739        +0.039
91 to 92    +0.747        +0.007
92 to 91    +0.581        +0.007
127 to 128  +2.814        +0.023
128 to 127  +2.715        +0.024
239 to 240  +2.838        -0.005
240 to 239  +2.690        -0.003
=========== ============= =============

The difference between the dummy node and vring is set by the OTA's gain
against the follower's gate, which moves about 0.1 V from code 0 to code
255, and by the OTA's mismatch. The table below gives it from DC sweeps of
the DAC alone with vring held at each corner's level (0.412, 0.420, 0.434,
0.379 and 0.396 V), nominal at every code and over 32 seeds of 8 mV over the
square root of the fin count on every FinFET of the DAC at every 15th code
(design runs, scratch decks, schematic, commit 2068c58). The seed sigma is
that of each die's offset at mid-range.

======== ================== ================== ==============
Corner   Nominal (mV)       32 seeds (mV)      Seed sigma (mV)
======== ================== ================== ==============
tt       -1.5 to +4.2       -6.2 to +8.1       2.0
ss_hot   -7.6 to +1.6       -12.2 to +5.5      2.0
ss_cold  +0.4 to +4.9       -4.3 to +8.9       2.0
ff_hot   -7.3 to +1.9       -11.9 to +5.8      2.0
ff_cold  +1.6 to +6.4       -3.0 to +10.4      2.0
======== ================== ================== ==============

In the same deck the holder settles a one-cell step in about 0.3 ns with a
few percent of overshoot. The step from code 240 to 255, the largest
relative change of the follower's current, moves the dummy node 12 to 17 mV
for under 0.2 ns at ss_cold, ff_hot and ff_cold. In TRACK the code moves by
one step a word, which changes the dummy node's current by one LSB.

On the ring, vring carries the ring's own ripple, which the holder does not
follow. The table below gives the difference at the switching instants of a
ring run through the crossings 7/8, 15/16, 91/92, 127/128 and 239/240 in
both directions, each code held 1 ns (1.4 ns after a jump), at the lock band
and at bands 0 and 7 (design runs, scratch decks, schematic, commit
2068c58). The mean over the 0.3 ns before an instant sets the charge, and
the extremes over that window include the ripple.

======== ============ ===================== ======================= ==============
Corner   Bands        Mean before a switch  Extremes with ripple    vring ripple
                      (mV)                  (mV)                    (mVpp)
======== ============ ===================== ======================= ==============
tt       3, 0, 7      -0.9 to +4.4          -4.9 to +7.6            6.6 to 7.9
ss_hot   1, 0, 7      -5.7 to +1.8          -9.3 to +4.8            6.4 to 7.1
ss_cold  2, 0, 7      +0.7 to +5.1          -3.1 to +8.3            6.6 to 7.7
ff_hot   6, 0, 7      -6.0 to +2.1          -9.7 to +5.5            6.8 to 7.8
ff_cold  6, 0, 7      +1.8 to +6.4          -2.3 to +9.9            7.0 to 8.3
======== ============ ===================== ======================= ==============

The largest mean difference, 6.4 mV, leaves a unit cell about 0.06 fC,
under the 0.18 fC that the loop's stability factor takes. The ripple moves
the cell node back and forth after the switch, and that part returns its
charge within a ring period.

The ring bench reads the kick itself on the ring at every corner. A
ring-only run with a held start walks the crossings at one band, each from
its lower code up one code and back, and moves on to the next. Every
segment's crossings of each clock phase are fitted with a line, plus one
decaying term for vring's tail whose time constant is fitted to the whole
walk, and a kick is the phase after a switch over an ideal step of frequency
at the switching instant, in UI (two UI a ring cycle), positive when the
ring gains phase. At the lock band the walk holds every unit boundary and
the lower segment's carry 7 to 8, on the quiet plan (2.2 ns start, 0.7 ns a
code, read from 0.2 ns, moves of 16 codes held 1.3 ns). Bands 0 and 7 walk
15 to 16, 127 to 128 and 239 to 240 on the wide plan (0.9 ns a code, read
from 0.2 ns, moves inside a cell held 1.6 ns and jumps of several cells
2.2 ns), opening at code 0 and closing at 255, and
those walks also give the two end bands' table points. A walk whose
segments of one code read more than 60 ppm apart, whose four clock phases
disagree on a kick by more than 0.0002 UI, or whose lines fit poorly, stops
the bench.

The row dac_kick judges the largest kick of the nominal die, either sign,
at any crossing of the three bands. A crossing's kick acts as extra integral
action. With a kick of k LSB-words each way, a one-word visit across a
crossing delivers 1 + 2k LSB-words, and at shift 2 the loop's stability
factor (58 over 4 by the earlier releases' arithmetic) stays at 10 or more
while k is 0.225 or less. One LSB held one word is 0.00414 UI at the
smallest nominal step of any corner (1.326 counts at ss_hot), so the limit
is 0.0009 UI. The same 0.225 LSB-words is 0.18 fC of charge at tt, the limit
of dac_kick_charge.

The table below gives the kicks from the ring bench in the whole run of
commit 9cc2393 (CI on a fresh clone, schematic), the least and the most over
the crossings of each band. The lock band's walk holds the 15 unit
boundaries and 7 to 8, and each end band's walk 15 to 16, 127 to 128 and 239
to 240.

======== ====== ========== ======================== ========================
Corner   Band   Crossings  Up, least to most (UI)   Back, least to most (UI)
======== ====== ========== ======================== ========================
tt       3      16         -0.00032 to +0.00003     +0.00025 to +0.00061
         0      3          -0.00038 to +0.00005     +0.00031 to +0.00047
         7      3          -0.00032 to +0.00001     +0.00017 to +0.00038
ss_hot   1      16         -0.00053 to -0.00008     +0.00005 to +0.00034
         0      3          -0.00053 to -0.00007     +0.00007 to +0.00034
         7      3          -0.00045 to -0.00016     +0.00004 to +0.00024
ss_cold  2      16         -0.00028 to +0.00014     +0.00031 to +0.00066
         0      3          -0.00017 to +0.00008     +0.00042 to +0.00059
         7      3          -0.00022 to +0.00014     +0.00023 to +0.00048
ff_hot   6      16         -0.00048 to -0.00007     +0.00000 to +0.00032
         0      3          -0.00064 to -0.00007     -0.00001 to +0.00034
         7      3          -0.00045 to -0.00013     -0.00008 to +0.00026
ff_cold  6      16         -0.00015 to +0.00023     +0.00038 to +0.00063
         0      3          -0.00004 to +0.00025     +0.00044 to +0.00061
         7      3          -0.00007 to +0.00016     +0.00032 to +0.00061
======== ====== ========== ======================== ========================

dac_kick read 0.00061, -0.00053, 0.00066, -0.00064 and 0.00063 UI at tt,
ss_hot, ss_cold, ff_hot and ff_cold, within 0.0009 UI at every corner. With
the steered cells a kick going up mostly runs negative and one coming back
positive, which is how a frequency step that arrives a little late would
read against an ideal step at the line edge, so a visit up and back nets less
than either kick. The largest kicks came at 239 to 240 going up and at 16
to 15 coming back at most corners. The walks took 211 to 237 CPU s a corner of the ring bench's
386 to 431 s.

The dac_mc bench reads the charge of the same crossings on the 32 seeded
dice of section 3, DAC alone with vring held at the nominal lock code's
level and 20 ps line edges. Each code is held 1.3 ns and its steady current
read over the last 0.2 ns. A read window whose current still moves widens
that switch's charge away from zero by its drift over the segment, so a
slowly settling cell reads as a larger kick rather than as no figure
(design failure 12.9). In the design run of section 3 every crossing of
every die read +0.011 to +0.077 fC, the largest at 31 to 32 on seed 29,
against the 0.18 fC of dac_kick_charge, and the charge runs took 94 CPU s.
Both directions read positive, as a small offset of the dummy node from
vring leaves. The planted fault dac_drain_float, which restores the old cell's floating drain on a
copy, read 2.96 fC on the same bench (design run on a patched copy).

``make ring_mc`` walks the same crossings as the lock band's walk on every
die, at the die's own lock band. Over 32 seeds the worst kick up was
-0.00065 UI at tt and -0.00057 UI at ss_cold, and the worst kick back
+0.00082 and +0.00098 UI (section 3).

5. The loop on measured tables
------------------------------

A measured table may fall with code, and the ring table takes it and lists
each fall. tests/cases/mismatch holds the worst seed's table of ``make
ring_mc`` at tt and ss_cold for each DAC, ring-only, with a note naming its
run. The binary DAC's tables fall at 63 to 64, 127 to 128 and 191 to 192,
by up to 9.0 counts at tt (seed 18) and 10.7 counts at ss_cold (seed 18). The
segmented DAC's (seed 30 at both corners) rise at every code.

The logic bench puts each table on its corner's stored case under that
case's load factor and runs the logic from reset, once on the table as
measured and once scaled so that 4.25 GHz lies inside the table's worst
step. Each run must lock from cold, stay in TRACK without a return to SEARCH
and hold lock over 16 windows. In the logic bench of the whole run of commit
57a4e1f all eight runs passed (die_table_misses 0). On the binary DAC's
tables with 4.25 GHz inside the fall, TRACK started at code 130 at tt and 132
at ss_cold, just past the fall, and the integral path held the count at 5120
to 5121 over 16 windows at codes 132 to 134. The
model bench at tt runs the jitter tolerance search again on the segmented
DAC's worst tt table: 0.615 UIpp against 0.592 on the nominal table (whole
run of commit 57a4e1f, model).
