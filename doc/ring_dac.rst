.. ============================================================================
.. ring_dac.rst   Ring DAC steps, nominal and under mismatch
.. ============================================================================

Vaskor ring DAC
===============

1. Design
---------

The integral path's DAC feeds vring beside a fixed floor. It is segmented:
a binary lower segment of 1, 2, 4 and 8 LSB, and a unary upper segment of 15
equal cells of 16 LSB. The logic decodes the 8-bit code and drives every
switch gate directly with an active-low line (dac_lsb_n[3:0] for the lower
bits, dac_unit_n[14:0] for the cells), each from its own flop, so every line
changes on one word_clk edge and the DAC holds no inverters. Unit K is on
while dac[7:4] is greater than K.

Every LSB is 64 pmos_sram fins at about 7 nA a fin, mirrored from nref by a
320 uA leg into a 52,800-fin diode. One fin in weak inversion carries about
30% current sigma at tt and 35% at ss_cold under 8 mV of threshold mismatch
(from the slope of a one-fin Id-Vsg run), so an LSB carries about 4%. A
binary-weighted DAC of single fins, as before, compared its 128-fin MSB with
127 fins at the major carry. Here the worst comparisons are a 16-LSB cell
against the 15 LSB of the lower segment, at each of 15 unary boundaries, and
the 8-LSB bit against 7 LSB inside the lower segment. Inside the unary
segment every step adds a cell, so it is monotonic by construction. At the
boundaries and in the lower segment the step is positive by sizing, an
estimated 4 sigma clear at ss_cold, and the seeded runs below measure it.

The floor keeps its lvt mirror, so vring carries no more capacitance than
before: the switch drains on vring total 128 fins against 255 in the binary
DAC. The switches carry about 0.85 uA a fin so that every branch drops the
same voltage (design failure 12.1). The DAC holds 44 FinFET instances and
the receiver 876, against the budget of 900.

2. Steps at every code
----------------------

The ring bench sweeps the DAC's output current over all 256 codes at DC,
with vring held at the lock code's level and the DAC deck solved to a
reltol of 1e-7, and converts each step to frequency-detector counts by the
ring's measured slope over the 16 codes around the lock code. The table
below gives the largest and smallest step of the nominal die from the ring
bench's design runs on the final circuit (schematic). The row ring_dac_step
takes the largest.

======== ============================= =============================
Corner   Largest step (counts), codes  Smallest step (counts), codes
======== ============================= =============================
tt       1.529, 124 to 125             1.512, 201 to 202
ss_hot   1.356, 244 to 245             1.347, 133 to 134
ss_cold  1.456, 222 to 223             1.441, 157 to 158
ff_hot   1.394, 0 to 1                 1.389, 77 to 78
ff_cold  1.530, 74 to 75               1.513, 59 to 60
======== ============================= =============================

3. Steps under mismatch
-----------------------

Two benches seed every FinFET instance with delvtrand of 8 mV over the square
root of its fin count, 32 fixed seeds, each instance on its own stream. The
dac_mc bench, in CI at tt, seeds the bias block and the DAC, sweeps every
die at the nominal lock code's vring and converts with the nominal ring's
slope. Its row, dac_mc_step_min, asks for a smallest step of 0.1 counts or
more, ten times the sweep's numerical resolution. In its design run at tt
the smallest step was 0.511 counts (seed 30, 159 to 160), the largest 2.186
counts (seed 22, 207 to 208), and no step was zero or negative (164 CPU s).

``make ring_mc`` also seeds the ring stages and clock buffers, measures each
die's table, and converts each die's sweep by that die's own slope at its
lock code. The table below compares its runs of the segmented DAC (design
runs, schematic, 32 seeds) with those of the binary DAC before the mend (the
same bench at commit 498522b). The binary DAC's steps were measured at the
carries 63 to 64, 127 to 128 and 191 to 192 only.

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

The worst seed is seed 30 at every corner, at the boundary from 159 to 160.
Under mismatch the largest step reaches 2.17 to 2.40 counts. ring_dac_step
judges the nominal die, so it is met, but a die may step a little more than
2 counts. FREQ's exit window holds 2 counts either side of the target, so a
step under 4 counts still leaves a code inside it (arithmetic, not a run).
The logic bench runs the worst seeds' tables (section 5).

4. Switching glitch
-------------------

A unit cell's source node sits at vdd while the cell is off, and its charge
goes onto vring when the cell turns on. At 127 to 128 at tt the ring runs
about 5000 ppm fast 0.1 ns after the switch and 125 ppm slow 0.8 ns after it
(design run, schematic). The phase kick, the ring's phase against an ideal
step of frequency, was 0.019 UI at most over 32 seeds going up and coming
back (``make ring_mc``), against the 0.08 UIpp that the proportional path's
dither may take. In TRACK the code can dither by one step every word (91 and
92 at tt in the logic bench), so a lock code at a unit boundary takes a kick
up and a kick back each word. Each stays within 0.019 UI, and the pair
cancels. No lane or model run places the lock code on a boundary.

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
