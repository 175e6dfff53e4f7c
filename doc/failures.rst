.. ============================================================================
.. failures.rst   Design failures met, with cause and fix
.. ============================================================================

Vaskor design failures
======================

Each failure below was met while designing, in a simulation or a test. The
cause and the fix are given for each. Every figure in these notes comes from a
design run of the block named in the note (a scratch ngspice deck or
``signoff sim`` of its bench at the corner given), on the schematic. None comes
from the whole sign-off run, and none from a model or an extracted layout.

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
