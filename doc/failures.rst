.. ============================================================================
.. failures.rst   Design failures met, with cause and fix
.. ============================================================================

Vaskor design failures
======================

Each failure below was met while designing, in a simulation or a test. The
cause and the fix are given for each. Every figure in these notes comes from a
design run of the block named in the note (a scratch ngspice deck or
``signoff sim`` of its bench at the corner given), on the schematic or on the
model built from it, unless the note names a whole sign-off run. None comes from
an extracted layout.

1. Front end
------------

1.1 CTLE stage gain below unity
   With 160-fin input pairs the DC gain was about -7 dB a stage. The gain is
   set by gm/Id times the 0.12 V drop across the load, so the pair must run
   near weak inversion. The input pairs now have 384 fins.

1.2 Short mode still boosting
   The short-mode switch across the degeneration has only about 0.3 V of gate
   drive, so short-mode boost reached 2.38 dB at ss_hot. The switch now has
   256 fins, and the boost is 0.75 dB there.

1.3 Ring reference current low
   The first bias mirrors gave 33 to 37 uA on nref instead of 40 uA, from
   drain-voltage mismatch. A resistor split of the reference current into two
   diodes at equal current density replaced them.

1.4 PMOS device named with a P prefix
   ngspice read an instance starting with P as a coupled line and failed. Every
   FinFET instance name starts with N.

1.5 Single-point ac sweep
   ``ac lin 2`` returned one frequency point in this ngspice, so the ctle_ac
   bench uses separate one-point sweeps.

1.6 CTLE boost following the passives
   Long-mode boost ran from 9.6 dB at ff_hot to 15.9 dB at ss_cold, and from
   9.3 to 16.4 dB with the passives crossed against the process (ctle_ac at
   the five corners and at six crossed corners). The response peaked at 9 to
   14 GHz, so 4.25 GHz lay on its rising slope, where the boost follows the
   time constant of rdegen and cdegen, and both scaled with the passives. At
   tt, scaling rdegen by 0.85 cost 2.0 dB and cdegen 1.3 dB, while the loads
   moved the boost 0.3 dB the other way. The degeneration capacitor is now the
   gate of a 24000-fin NMOS held in inversion by vdd, whose oxide spread
   offsets that of rdegen. A 100 kohm bleed keeps current in each
   capacitor's channel, because with source and drain tied the operating
   point went singular (6.2). Long-mode boost is now 12.8 to 16.4 dB at the
   five corners and 11.4 to 18.1 dB at the crossings, and the eye at the
   CTLE output at ff_hot grew from 65 to 109 mV (ctle_eye).

2. Channels and measurement
---------------------------

2.1 Ladder fit with relative error
   Fitting the skin and dielectric branches on relative error gave 25 to 30%
   shape error. Fitting on absolute error brought it to 9% and 4%.

2.2 Loss search beyond what the ladder can build
   The loss solver searched losses at which the shunt capacitance went
   negative. Its range is now 1.5 times the target.

2.3 Long channel with a low skin share
   With the short delay chosen, a long channel with less than 40% skin loss
   needed a loss tangent that drove the shunt capacitance negative. The long
   channel uses 50% skin loss, which leaves about 0.65 dB of shape error at
   0.25 GHz.

2.4 Glitches passing the duty-cycle measurement
   A glitch in a clock waveform passed the duty-cycle test. frequency and
   duty_cycle now fail when any period is more than 25% from the median.

2.5 ngspice accepting a malformed element
   ngspice 45 drops a malformed instance line and still exits 0. The runner
   fails on "instance line, ignored" and on the other log lines that show a
   failed run.

2.6 ngspice crash on a measure after an ac run
   ngspice 45 ended with a segmentation fault on ``meas tran`` after an ``ac``
   run in one deck. The test decks keep each analysis in its own deck.

2.7 Ring cover counting a band outside the window
   The cover measure clipped each band to the 4.15 to 4.35 GHz window, so a
   band lying wholly above the window became a range with its low end above
   its high end and was subtracted when the window's top was not covered.
   For bands of 4.0 to 4.3 and 4.4 to 5.0 GHz it gave 50% instead of 75%.
   Bands outside the window are now dropped, and a reversed range fails. The
   ring's figures were 100% at every corner, where the fault can't show.

2.8 Lane measures accepting empty input
   The phase track accepted no clock edges or a non-finite lock phase, and
   the lead-in accepted a source time before its own start. Both now fail
   with the cause.

3. Deserialiser and divider
---------------------------

3.1 Divider from non-inverting latches alone
   A divider made only of non-inverting latches can't start from every
   power-up state. With every node low, nothing toggles, and a pair of
   latches on true and complementary data sticks when both halves power up
   equal. Each toggle loop now takes its inversion from a pd_xor leaf with
   b and en tied high, which gives y = not a.

3.2 No operating point at -20 C
   At -20 C every stepping method failed with NaN at node ci in a deck
   holding the demultiplexers, although the divider alone converged. The
   latches sitting in their hold state are the likely cause. Decks that hold
   them set ``.options rshunt=1e9``.

4. Sampler and phase detector
-----------------------------

4.1 SR latch deciding the same way every time
   NAND gates hung directly on the StrongARM's output nodes loaded them
   unequally, by an amount that depended on the held state, so the latch
   repeated its last decision. Two inverters now buffer the StrongARM
   outputs before the SR latch, and 0.5 mVppd resolves correctly at tt and
   ss_hot.

5. Lane
-------

5.1 No operating point for the whole receiver
   The clock buffers are AC-coupled, so at DC all four clocks sit at one
   level whatever the ring does. With ci and cib equal, the divider's latches
   have no DC solution, and the lane's operating point failed at tt. The lane
   sets the ring's start nodes and the buffers' coupled inputs with .ic
   (without uic), in the polarity that the ring's start gives. The rest of
   the receiver, the coupling capacitors and the channel start from their
   operating point.

5.2 Short-channel pull-in below its row after the CTLE change
   The whole sign-off run of commit 492cc8f (CI on a fresh clone, schematic)
   carried every bit of both channels at all five corners, but the
   short-channel pull-in was 0.047 UI at tt and 0.049 UI at ss_cold against
   0.05 UI, and the lane counts that as an error. The end phase was within
   0.027 UI of the model's lock. The start was the cause: the data source is
   delayed so that sampling starts 0.1 UI off, but the samplers vote on the
   idle line until the pattern has crossed the channel, and those votes moved
   the ring, so sampling started at +0.073 and +0.076 UI. The same drift gave
   0.049 UI on the long channel at ss_hot with the wire loads doubled. Holding
   prop_en low until one UI before the pattern reaches the samplers mends it.
   In lane design runs of commit 69df14a at the five corners (schematic) the
   start was -0.085 to -0.097 UI on the long channel and +0.088 to +0.094 UI
   on the short one, every bit was carried, and the pull-in was at least
   0.101 and 0.060 UI. With the wire loads doubled it was at least 0.091 and
   0.063 UI (``make wireload``).

5.3 Lane over the CPU budget
   The whole run of commit 010566c with its faults took 324 CPU minutes
   against 200, and the lane took 220 of them (2525 to 2737 CPU s a corner,
   CI on a fresh clone). KLU, and a tail cut to the demultiplexers' latency and
   one word, took about a sixth off the lane against the whole run of commit
   492cc8f (3098 to 3229 CPU s a corner). The rest was tried on a 3 ns
   slice of the long-channel deck at tt (scratch runs, schematic). Device
   evaluation takes 90% of the transient (162 of 183 s), at 3.5 Newton
   iterations a point, and the matrix solve is negligible. A reltol of 2e-3,
   or a vntol of 1e-5 with an abstol of 1e-10, cut the iterations by 4% only.
   A step left to the truncation error, or capped at 3 or 5 ps, stopped at
   51 to 819 ps with "timestep too small" on a node of the channel's ladder,
   under trapezoidal and gear integration, and under trapezoidal integration
   also with 1 fF added on every inductor junction of the ladder. The channel
   alone into 50 ohm ran at a 5 ps cap without trouble, and the receiver
   behind a 1 ohm stand-in for the channel stopped at 47 ps on the driver's
   output, so the failure comes with the receiver's load.
   Gear at a 2 ps step ran the slice in 109 s against 183 s, but over a
   whole deck it stopped the short channel at 2.76 ns. A 1.5 ps step under
   trapezoidal integration moved the locked phase by 0.011 UI and was not
   kept. The lane therefore keeps its 1 ps step.
   A 2 ps step with a Newton limit of 100 then stopped the whole long-channel
   decks at 4.07 ns (tt) and 0.33 ns (ff_cold), and eleven other solver
   settings at 2 ps stopped the ff_cold deck at 54 to 625 ps, seven of them
   at the same point whatever the Newton limit, solver or pivoting. The lane
   now sends 8 settling bits in place of 32, which takes 13% off its UIs with
   the same bits and pull-in (the decks of commit 874e2b5 cut at the shorter
   stop, then the lane design runs). The three attempts are recorded
   one a file ("CPU budget of the whole run, attempts 1 to 3"), with the
   analysis that puts the whole run at about 285 CPU minutes at a 1 ps step,
   so cpu_budget stands on signoff/pending as out of reach with its best
   figure.

6. Clock
--------

6.1 Ring far too fast with self-loading only
   The first ring, loaded by its own stages alone, ran at 30 GHz. A dummy
   inverter on each output now sets most of the stage delay. It also holds
   the corner spread near ±9% at a fixed current, because it does not follow
   cap_scale.

6.2 Singular operating point with MOS capacitors
   MOS capacitors with source and drain tied made the operating point
   singular. The dummy inverters replaced them.

6.3 Ring operating point not converging
   The ring, a chain of latches at its balanced point, sometimes found no
   operating point. Every ring bench run starts with uic from fixed start
   states, the bias nodes included.

6.4 Slow settling of the DAC
   A 200 fF bias capacitor in the DAC gave a 400 ps settling tail in every
   frequency run. It was removed.

6.5 Latched start holding with weak keepers
   With 24-fin keepers the latched 1, 0, 1, 0 state held and the ring never
   started. It starts from 32 fins, and 40 are used. The ring bench starts
   from that state at band 7 code 0 and band 0 code 255 at every corner, and
   it catches the 24-fin case.

6.6 Range margins at the fast and slow corners
   ff_hot's lowest frequency had only 2% margin, so the DAC current was cut
   by 5.5%. The band overlap at ss_hot was 16%, so the band unit went from
   2.4 to 1.9 fF.

6.7 DAC not monotonic at its major carry under mismatch
   Under 32 seeds of threshold mismatch (``make ring_mc``, schematic, design
   runs at tt, ss_hot and ss_cold) the worst frequency step from code 127 to
   128 was +13.2, +9.2 and +15.0 counts, and 14, 12 and 15 seeds stepped
   backwards there. The LSB sources carry 0.44 uA a fin, so they sit
   in weak inversion, where 8 mV of threshold moves a fin's current by an
   estimated 24% (slope factor 1.3). The carry compares the 128-fin MSB with
   the 127 fins of the lower bits, so its step spreads like 255 single fins,
   an estimated 3.8 LSB one sigma.
   The DAC is now segmented, with a unary upper segment and 64 fins an LSB,
   and steps positive at every code of every seed at tt, ss_hot and ss_cold
   (section 12, and "Vaskor ring DAC", section 3). Its bias settling and glitch were
   measured again (12.2, 12.4).

7. Model
--------

Figures in this section come from scratch decks of the front end at the
corner named, or from ``signoff sim`` of the ctle_eye bench, on the schematic.

7.1 Full-swing pulse taken as linear
   The single full-swing pulse over the long channel peaks at 142 mV at the
   CTLE output at tt, against 227 mV from the small-signal response, so it is
   compressed, not small-signal. Superposing it gave a model eye 33% low at
   tt. The linear part is now taken from small signal and the compression is
   added from measured static transfers.

7.2 Small-signal response alone
   Without compression the model eye read 19% high at tt, 12% at ff_hot and
   20% at ss_hot.

7.3 Static transfer at the pad
   A compression taken from pad to CTLE output and placed ahead of the linear
   response (a Hammerstein model) read 25% low at ff_hot. It was dropped.

7.4 One static transfer for the whole CTLE
   Eye heights were within 5% at every corner, but the model's crossings came
   3 to 6 ps early and its rms error was 9 to 14 mV. Each CTLE stage now has
   its own linear part and its own compression, which halved the rms error and
   put the full-swing pulse peak within 0.2 mV at tt.

7.5 Uneven time grid accepted
   The grid check used numpy.allclose with its default tolerance and let an
   uneven grid through. A test caught it, and the check has no absolute
   tolerance now.

7.6 AC spacing written with seven digits
   The frequency grid then did not divide the PRBS7 period exactly, and the
   periodic table failed. The deck writes 13 digits.

7.7 Aperture deck without an operating point
   With the sampler clock source at its mean level the operating point failed.
   The clock pins are now held apart for the operating point, as in the
   sampler bench.

7.8 Aperture steps placed the wrong way
   A sign slip put the input steps on the wrong side of the clock edge and gave
   a 20 ps bracket at -5.9 ps at tt. The sign is fixed, and a run that does not
   shrink the bracket now fails.

7.9 Noise read from the wrong plot
   ``setplot previous`` picked the noise spectrum, which holds no totals. The
   line was removed.

7.10 Aperture bracket too wide
   Six fixed bisection runs left the bracket at 1.07 ps at ss_hot, because
   the input crossings land slightly off the planned points. The runs now go
   on until both brackets are 1 ps or less, at most eight.

7.11 Merged load latches in the aperture deck
   Two sized latches in place of the real retiming load made the deck a third
   cheaper but moved the clock's crossing 0.3 ps earlier, because the keepers
   do not scale with size. The real load stays.

7.12 Aperture deck without an operating point
   A plain operating point of the aperture deck did not converge in 38,000
   iterations, because .ic acts only on the transient. Later runs start from
   the first run's first transient point.

7.13 Second stage's transfer ended too soon at ss_cold
   The second CTLE stage's static transfer is swept through the first stage,
   so it ends where the first stage limits, at ±0.264 V. At ss_cold the
   second stage's peaking asked for -0.061 to 0.281 V, and the model bench
   stopped there in the whole sign-off run (the only corner that did). At
   that end the stage still had 71% of its small-signal slope, so neither a
   flat nor a clipped end is right. The transfer now goes on at the slope of
   its last points for at most 15% of the sweep's half span, which is an
   upper bound on its output because the slope still falls there, and the
   model states it. The model bench at ss_cold then ran through
   (``signoff sim`` of the model bench, schematic).

7.14 Model bench over its CPU budget
   The model bench took 472 to 509 CPU seconds a corner on the 2.0 GHz
   machine of this release (the model design runs at all five corners),
   against a budget of 6 CPU minutes. About 420 seconds of it are the clock's
   transistor runs: the 24-code ring table (about 165 s), the run with the
   lane's whole clock load (about 130 s, the demultiplexers more than double
   its cost a nanosecond) and the two proportional runs (about 120 s). The
   front end takes about 26 s and the logic and jitter tolerance about 26 s.
   Shortening the table's segments is no way in (design failure 8.2), and a
   shorter loaded run saves about 37 s at a cost of about 12 ppm. It is
   unmet and stated. On a machine that runs the same decks about twice as
   fast, as the first release's lane ran, it would take about 4 minutes a
   corner (an estimate, not run).

7.15 Model bench stopped without lock_cold's figure
   On a copy with UP and DN swapped at the ring (the planted fault
   ring_updn), the model bench at tt (``signoff sim``, schematic and model)
   printed lock_cold at the 400 µs horizon and then stopped with exit 1,
   because the jitter tolerance of a loop that never locked misses 1e-12 with
   no jitter at all. A bench that exits 1 gives signoff no figure, so
   lock_cold failed as not measured rather than on its figure. Without lock
   the bench now prints lock_cold and says that wake and jitter tolerance are
   not measured and why, and the whole run's fault check failed lock_cold on
   400 µs at all five corners.

7.16 Second stage's transfer too short after the CTLE change
   With the MOS degeneration capacitors (1.6) the second CTLE stage peaks
   harder at ss_cold, and the model bench there stopped because that stage
   needed its static transfer at 0.310 V against a sweep, taken through the
   first stage, that ended at 0.263 V and its 15% extension (``signoff sim``
   of the model bench at ss_cold, schematic and model). The extension of 7.13
   was a patch on the same limit. The static sweep now also drives a copy of
   the second stage on its own over ±0.6 V at the first stage's output
   common mode, the model reads the second stage from that copy, and the
   extension is gone. At tt the copy agrees with the path through the first
   stage to 2% of full scale wherever both reach.

8. Clock measurements
---------------------

Figures in this section come from scratch decks of the ring and clock at tt,
or from ``signoff sim`` of the ring bench, on the schematic.

8.1 Single-code frequencies read low
   The first ring bench averaged six periods from 1 ns after a start with
   ``uic``, while the ring was still 900 to 2000 ppm slow, so each code read
   49 to 373 ppm low. Runs now start from held initial conditions without
   ``uic`` and read the last period of a settled segment, with a cubic fit
   through the points around each crossing.

8.2 Short band segments
   With 0.8 ns segments the table read up to 405 ppm off at band 4 code 128,
   because a band change settles more slowly than a code change. Band
   segments are 0.95 and 1.1 ns.

8.3 Gated segment without oscillation
   A 0.35 ns segment holds less than two periods and failed the frequency
   read. Every segment is at least 0.7 ns.

8.4 False shift of the gated ring
   The idle segment came first and still carried the start's residue, which
   read as a 14.7 ppm shift. The lock-code run now opens on another code.

8.5 Slow tail at the major carry
   The 127 to 128 step read 1.77 counts instead of about 1.63, because the
   carry settles slowly. Carry segments are 1.3 and 0.9 ns.

8.6 Latency read early
   Taking the ramp's start from the crossing sample past the peak read the
   latency 0.04 to 0.06 UI low in the known-answer test. The start is now
   carried back along the ramp's steepest chord.

8.7 Clock buffers started at the rails
   With the coupled buffer inputs started at 0 and vdd, cq and cqb sat
   opposite to the ring tap at the operating point and the duty cycle took
   about 2 ns to settle. They start at 0.2 and 0.8 of vdd, and it settles
   within 0.02 points by 1.3 ns.

8.8 Model bench's kick walk refused at ss_cold and ff_cold
   The model bench first walked the crossings 119, 123, 125, 126 and 127 of
   its lock band, each up and back, on the quiet plan. Neighbouring
   crossings share codes, and code 126 or 127 read 28 and 32 ppm apart from
   one segment to the next, over the walk's check of 25 ppm, so the bench
   stopped at ss_cold and ff_cold (model design runs of `make cases` on the
   steered DAC). The wide plan then failed at tt (27 ppm), and a ramp of one
   code a step failed at tt and ss_hot with 0.7, 1.0 and 1.2 ns segments
   (27 to 36 ppm, scratch walks). The ramp's readings of one code scatter
   6 to 36 ppm with no trend along the ramp, which is the 0.5 ns read
   window's own precision, not an unsettled tail. The bench now ramps from
   119 to 128 and back on the quiet plan, which reads every crossing between
   them, and the check stands at 60 ppm, still far under the 806 ppm that
   catches a plan too short for the unsteered cell.

8.9 ring_mc's kick walks counted at more CPU than the whole bench
   With three dice at once, ``make ring_mc`` at tt printed "ring CPU 6820 s,
   of which kick walks 9900 s" (design run on commit d8b6828). Each run took
   its CPU as the change in the process's finished children between its
   start and end, and with dice run from several threads that change holds
   the other threads' ngspice runs too. A run now takes the rusage of its own
   ngspice process and the CPU of its own thread, so the per-run figures add
   up. The bench's total was right, and the walk share of those two runs is
   not quoted.

9. Logic
--------

9.1 Stale count of out-of-range windows
   A window 6 or more counts away before a return to SEARCH was still counted
   on the next entry to TRACK (the RTL's scratch smoke bench). The count is
   cleared whenever the next state is not TRACK.

9.2 word_clk paths too long
   A scratch synthesis on the ASAP7 slow library with ideal clocks needed
   about 1.02 ns against the 1.08 ns word_clk. The FREQ step, the votes and
   the PRBS7 error count are pipelined, and code loads and window restarts
   are registered. The same scratch flow closes at 0.8 ns. It is not a
   signed-off figure.

9.3 Bench faults in the logic bench
   Three misses while the logic bench was written came from the bench, not
   the logic: a register write in the cycles that the reset synchroniser still
   held (the bench now waits 8 word clocks after reset), a band-0 case whose
   table made bands 0 and 1 equally near (band 0 now sits 0.5% fast at code
   128, so the choice is defined), and an idle case that read the codes before
   IDLE took effect (they are read at IDLE entry).

9.4 Logic bench without its cases
   An earlier commit of this release went to CI with tests/cases/ holding
   only its generator, because the cases come from model bench runs and had
   not been written; the logic bench stops when a case is missing, so it
   could not run there. ``make cases`` now runs the model bench at the
   five corners and writes them, and they are committed with the generator
   named in each file. The same CI run also stopped the model bench at
   ss_cold (design failure 7.13).

9.5 Integral add over the word_clk period at ck_hw = 0.54 ns
   A trial of the stock flow on the logic of the previous release (routed,
   OpenSTA at the slow Liberty corner with a 5% derate) missed setup by
   97.7 ps on word_clk, from the CTRL shift register through the shifted
   vote, the 16-bit add and the saturation into the accumulator. With the
   shifted vote registered alone, synthesis still left -53 ps. The step is
   now registered, and the add selects the high byte, its increment or its
   decrement by the carry out of a carry-select low byte, so saturation needs
   only that carry and the high byte. The integral path is one word longer
   (7 words, 112 UI), and the model takes the new figure.

9.6 Divider output used as data on ck_hw
   The same trial missed ck_hw setup by 36.1 ps into the deserialiser's first
   half-word flops, whose enables came from the word_clk divider flop. That
   flop drove 18 data loads beside the clock tree, with a 222 ps slew. A
   separate phase flop, reset to the opposite value so that synthesis can't
   merge it with the divider, now drives the enables, and the word_clk net
   carries clock pins only.

9.7 FREQ step within picoseconds of the word_clk period
   A scratch synthesis on the slow Liberty with ideal clocks and the 5%
   derate left -3.8 ps on the FREQ step's product and -14.2 ps on its target
   code. The product is split by gain nibble into two registered halves, and
   the target code and the room to each bracketing code are registered, so a
   FREQ code loads one word_clk edge later than before.

9.8 Codes read at IDLE entry before the edge settled
   On the cases of the segmented DAC the idle and wake case failed with
   "codes moved in IDLE" at tt, and the logic of the previous release failed
   the same way on those cases. The code there dithers between 91 and 92
   every word, and the last integral update lands on the word_clk edge that
   enters IDLE. Icarus reported rx_en falling at that instant before the new
   code (92 then 91 at 68.554 us), and the bench took the first report. The
   bench now takes the codes as they stand once that instant has settled, and
   a later move in IDLE still fails the case.

9.9 Every word a line mismatch under Icarus 13
   The first run of the complement check counted every word of every run as
   a mismatch, although the lines printed with the miss matched dac (logic
   bench subset on the worktree, tt case). Icarus 13 returns 1 from
   $isunknown of a concatenation whatever its bits, which a scratch module
   showed for {8'h5B, 4'b0100}. The checker now compares the reduction XOR of
   the concatenation with 1'bx.

9.10 Boundary cases two codes off their crossing
   With 4.25 GHz placed midway between codes 127 and 128 of band 3, the loop
   held the code at 129 to 130 at shifts 0 and 2, and at 121 to 122 for the
   119 to 120 case (logic bench subsets on the worktree, model with logic).
   The data run 100 ppm fast, and the tt case's proportional steps are
   unequal (+0.533% and -0.637%), so the integral's equilibrium lies about
   1.8 codes above the code where the ring equals 4.25 GHz. The cases now
   measure that equilibrium after lock and rescale the ring so that it lies
   midway across the crossing. A held code range that does not span the
   crossing is a listed miss.

9.11 Band step case that never parked
   The first bottom-end case placed 4.25 GHz one count past code 0. The
   offset of 9.10 held the code at 1 to 2, never at 0 for a whole window, so
   the logic rightly took no step (logic bench subset on the worktree). The
   cases now place the measured equilibrium one count past the end. A lock
   from cold a few codes inside the top of band 3 is not possible, because
   band 2's code 128 is then nearer 4.25 GHz and SEARCH keeps band 2, so the
   cases lock a quarter of the way towards the adjacent band's code 128 and
   move the ring in TRACK over four windows.

9.12 Vote cases one code off the clean run after the gain change
   A FREQ gain of 163/256 left the midway case at code 90, one code beyond
   the pair that it accepts, because FREQ exits when a count is within 2 of
   5120 (logic bench on the worktree). At 167/256 midway reached 88, but
   stuck_down and offset_votes reached 90 against the clean run's 89. Their
   last search window read 5179 counts against 5180, because its phase
   against word_clk differs from run to run, and FREQ now stops after one
   step, where the old gain took a second step that hid the difference. The
   vote cases now require the clean run's codes exactly where every window
   read the same count, and otherwise the same band, the same number of DAC
   moves and each code within one.

9.13 DAC line flops merged in synthesis, then hold at the register port
   In the stock flow of the logic with the complement lines (run_flow.py on
   two cores), the routed netlist drove each dac_lsb port from the
   accumulator flop that also drives dac, because the dac_lsb flops had the
   accumulator's inputs and enable and synthesis merged them. The lines now
   load only on a code load or when the accumulator's high byte can move,
   which gives their flops an enable of their own, and synthesis keeps all
   38. With the four added flops word_clk reached 416 flops, which clock
   tree synthesis grouped into 22 clusters, and hold repair left -74.8 ps at
   the slow corner from reg_addr to the PRBS_ERR clear flop, because the
   register port is timed from the word_clk port ahead of the tree. Line
   flops kept apart in a module that synthesis may not flatten failed the
   same way (-82.8 ps). Clusters of up to 30 flops (CTS_CLUSTER_SIZE in
   flow/config.mk) give 14 clusters, and the routed logic then holds
   +34.9 ps at the slow corner and +20.9 ps at the fast one.

10. Logic layout
----------------

10.1 Demultiplexer deck without an operating point at the cold corners
   The clock-to-output deck of the divider and one demultiplexer found no
   operating point at ss_cold and ff_cold, because the divider's latches have
   no unique DC state. The run starts with uic from held divider outputs, and
   the first two ck_hw periods are not measured.

10.2 Hold on the register port at the fast corner
   With a minimum input delay of 0 on reg_addr, reg_wdata and reg_write, the
   fast corner missed hold by 0.6 ps (reg_addr to a register). The flow's
   repair, with both corners in one session, saw about 150 ps more hold slack
   than the one-corner timing, because word_clk's latency mixed the corners,
   and stopped repairing. The SDC now states the register master's hold
   budget, 20 ps after the word_clk edge, and the flow repairs with a 20 ps
   hold margin; the fast hold slack is +18.5 ps (flow design run of commit
   4c49b7f and the whole run of aa81236, layout).

10.3 Layout picture script exiting 0 on an error
   ``klayout -zz`` exits 0 when its script raises SystemExit with a message,
   so a missing GDS gave no error. The script exits with an explicit code.

10.4 Layout fault by utilisation too costly or caught as a crash
   Raised core utilisation, the planned layout fault, either still routed
   clean (70%), left the detailed router at 8 to 10 CPU minutes a pass with
   1258 violations after pass 0 (85%), or stopped in global placement (95%,
   GPL-0301), which the sign-off counts as no catch. The fault is a detailed
   router stopped after its second pass, which ends with violations and runs
   through to its reports.

11. Lane cost
-------------

11.1 Sampler nodes under the charge tolerance
   At a 2 ps maximum step the lane stopped with "timestep too small" at
   ff_cold, on the clock edge that starts a StrongARM evaluation. The
   discharging nodes (tail, dp, dn, setb, resetb) held 0.36 to 0.74 fF there,
   so their charge lay far under ngspice's charge tolerance, step control
   ignored them, and one step crossed a sub-picosecond regeneration. The
   node that ngspice named was an unrelated large capacitor. Each node now
   carries the local wiring that the kit's extracted cells imply (0.5 fF on
   tail, setb and resetb, 0.25 fF on dp and dn, beside wire_cap). A first
   estimate of 0.35 fF on tail cleared a one-sampler deck at every corner
   but still stopped the ff_cold long-channel lane at 9.93 ns on an edge
   sampler deciding at a data crossing, so the small deck is not used as a
   gate. A charge tolerance of 1e-16 also ran through but cost 29% more
   Newton iterations, and 1e-17 halved the lane's speed, so neither is used.
   The decision at ff_cold slowed from 6.0 to 8.4 ps at 317 mV and from
   15.5 to 22.1 ps at 1 mV; sampler_resolve moved from 28.26 to 36.04 ps at
   ss_hot and from 25.02 to 32.00 ps at ss_cold, and sampler_offset from
   6.742 to 6.529 mV at tt (design runs, schematic).

11.2 Dynamic demultiplexer without a unique operating point
   With the demultiplexers built from dynamic stages, the bit-order test's
   deck failed both gmin-stepping methods and fell back to source stepping,
   which left ck2, ck2b and ck_hw near 0.33 V, so the divider's first period
   stretched and one ck_hw period held five ci edges. The test deck now
   takes the lane's and ring's rshunt of 1e9 ohm.

11.3 A 2 ps step on the clock runs
   Clock runs at a 2 ps step read every frequency 325 to 633 ppm low at tt,
   and at ff_cold every held deck stopped within 1 ns. With a charge
   tolerance of 1e-16 the ff_cold runs went through, but the DAC step at the
   major carry moved 0.14 counts and jtol 0.06 UIpp. Every clock run keeps
   1 ps (ring and model design runs, schematic).

11.4 Short channel's settled phase at a 2 ps step
   In the lane step comparison the compared bits matched at every corner,
   but the short channel's settled phase moved +0.017 UI at ss_hot, -0.012
   UI at ff_hot and +0.011 UI at ff_cold against the 1 ps run, over the
   0.01 UI allowed. A 2 ps step reads the ring's frequency several hundred
   ppm low in the clock runs (11.3), which would change the drift that the
   proportional path holds; that cause is not tested on the lane. Those three
   corners keep 1 ps. The
   edge votes at data transitions and the first word, decided before the
   data arrives, differed at every corner and do not decide the comparison.

12. Ring DAC
------------

12.1 Unary boundaries short of an LSB
   With 1-fin switches on the lower bits and 2-fin switches on the unit
   cells, the unit switch dropped 49 mV, about 40 mV more than the lower
   bits' switches. The sram cells in weak inversion move about 0.1% a mV of
   drain voltage, so every unary boundary stepped 0.78 of an LSB at tt (DC
   sweep of the DAC alone). The switches now carry about 0.85 uA a fin (1, 1,
   2 and 4 fins on the lower bits, 8 on a unit cell), and every nominal step
   lies within 0.7% of the mean LSB.

12.2 Cell bias pulled down by a jump of seven cells
   With a 40 uA mirror into a 5,824-fin diode, seven cells switching on at
   once (band 7, code 128 to 255, tt) pulled pbias_dac down 28 mV through
   the cells' gate-drain capacitance. The ring ran 7.7% fast and took 2.7 ns
   to come within 50 ppm, so the ring table read band 7 code 255 at 3.9385
   GHz against 3.8848. The mirror now runs at 320 uA into a diode eight times
   larger (about 0.2 mW), and the same jump reads 158 ppm high after 1.1 ns
   and 27 ppm after 1.4 ns. The ring bench holds a jump of 8 codes or more
   for 1.4 ns, not 1.1.

12.3 Step at the limit at ff_cold
   With the binary DAC's LSB current (5,990 diode fins for each 40 uA), the
   largest nominal step was 1.97 counts at ff_cold against 2. The diode now
   has 6,600 fins for each 40 uA, the LSB is 0.425 uA at tt, and the largest
   step is 1.36 to 1.53 counts over the corners.

12.4 Lock pair read through the carry glitch
   A unit cell's source node charges to vdd while the cell is off and dumps
   onto vring when it turns on: at 127 to 128 at tt the ring read about
   5000 ppm fast 0.1 ns after the switch and 125 ppm slow 0.8 ns after it.
   With the lock code at 191, ss_cold's gated shift (prop_off_error) read
   0.0096% against 0.01%, and one-code pairs read 10 to 20 ppm apart from
   run to run (1.788 and 1.855 counts at tt). The ring bench now holds each
   code 1.3 ns in the lock run, takes the legs at the lock code before the
   pair's other code, and reads the count slope over 16 codes around the
   lock code. The circuit still glitches, and ``make ring_mc`` measures the
   kick (0.019 UI at most).

12.5 Every crossing speeding the ring up (review X1)
   An off cell's source node charged to vdd, because its current had nowhere
   to go, and emptied into vring when the cell turned on. A crossing turns a
   cell on in both directions, so going up and coming back both pushed the
   ring early. A deck of the DAC alone at tt (vring held at 0.412 V, 20 ps
   line edges) measured 2.81 fC beyond the new code's steady current at 127
   to 128 and 2.72 fC back, against 0.80 fC for one LSB held one word. Every
   cell now steers its current through two alike lvt switches into vring or
   into a dummy node, and a holder (an OTA and a PMOS follower) keeps the
   dummy node within 8 mV of vring, so a cell node moves by a few mV at
   most. The same deck measures 0.04 fC or less at every crossing ("Vaskor
   ring DAC", section 4). The glitch of 12.4 went with it, and the span and
   pair segments of the ring runs went from 1.4 to 1.0 ns.

12.6 Cell mirror at 40 uA too slow after band changes and jumps
   With the cell nodes still, the cell mirror was first cut from 320 to 40
   uA. Every cell node follows vring, the off cells' through the dummy node,
   so a band change or a jump of many codes pulls pbias_dac through the drain
   capacitance of all 16,320 cell fins, and at 40 uA pbias_dac recovers with
   a time constant near 0.4 ns. In ring runs at tt the jump from code 128 to
   255 at band 7 read 154 ppm low after 1.4 ns, a band change at code 128
   read 148 ppm low after 1.1 ns, and the start from the held operating
   point read 267 ppm high at 1.6 ns, where the old DAC read 58, 29 and 42
   ppm. Every band and jump segment of a table run would have had to grow by
   0.2 to 0.6 ns. The mirror runs at 160 uA, where the same steps read 22,
   47 and 35 ppm.

12.7 Holder too slow for a jump of many cells
   With 100 fF on the follower's gate the holder settled with a time
   constant near 0.7 ns, and a jump between codes 0 and 255 left the dummy
   node 7 to 12 mV off after one word. With 50 fF the jump from code 255 to
   128 still took 2.4 ns to come within 0.17 LSB (DAC alone at tt, 40 uA
   mirror), because the off cells carried the dummy node's excursion into
   pbias_dac. With 5 fF the loop settles a one-cell step in about 0.3 ns with
   a few percent of overshoot at ff_hot, and the same jump settled in 1.4 ns.

12.8 Holder current over 20 uA at ff_hot
   With a 23-fin tail and a 40 kOhm resistor feeding the follower, the
   holder drew 17.0 uA at tt and 22.6 uA at ff_hot, where the resistor's
   current rises with vdd and falls with res_scale. A 21-fin tail and 50
   kOhm bring it to 14.8 and 19.6 uA, and the dummy node's largest offset
   over codes and corners went from 6.7 to 7.6 mV (DC sweeps of the DAC
   alone).

12.9 Planted drain fault stopped dac_mc instead of failing its row
   The first whole CI run with the planted fault dac_drain_float (the old
   cell's floating drain, applied to a copy) stopped dac_mc at seed 0: the
   faulted cells' off drains leak into vring as they charge, so several read
   windows still moved by 8 to 11 nA, over the charge read's settling check
   of 0.01 fC, and the bench raised an error. A run that gives no figure does
   not fail a row, so the fault went uncaught. A read window that still moves
   now widens its charge away from zero by its drift times the segment's
   length, and prints the segment, rather than stopping the run. On the
   faulted copy at tt dac_kick_charge read 2.96 fC against its limit of
   0.18 fC (signoff sim of dac_mc at tt on a patched copy); the nominal DAC
   settles within the check, so its figures do not move.
