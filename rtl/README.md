# Vaskor receiver logic

The logic closes the integral half of the clock recovery loop and takes the
lane from reset to lock. It captures the 8-bit data and edge half words from
the demultiplexers on ck_hw, pairs them into 16-bit words, and runs everything
else on word_clk, which it makes by dividing ck_hw by two. The reference clock
is sampled as data, so there is no second clock domain. The logic drives the
ring's band and DAC codes, the proportional-path and bias enables and the
front-end mode, and it reports through eight 8-bit registers. The source is
synthesisable SystemVerilog, one module a file, read by Icarus (`-g2012`) and
by Yosys `read_slang`.

## 1. Ports

The top module is `vaskor_logic` in vaskor_logic.sv. Its ports are listed
below.

| Port | Direction | Width | Function |
|---|---|---|---|
| ck_hw | in | 1 | Half-word clock from the lane, 1.0625 GHz nominal |
| ref_clk | in | 1 | 106.25 MHz reference, sampled as data |
| rst_n | in | 1 | Reset, asserted low asynchronously |
| data_hw, edge_hw | in | 8 | Half words, bit 0 earliest, captured as ck_hw rises |
| reg_addr, reg_wdata, reg_write | in | 3, 8, 1 | Register port, sampled as word_clk rises |
| word_clk | out | 1 | ck_hw divided by two |
| lock, cal_fail | out | 1 | Status |
| rx_data | out | 16 | Recovered word, bit 0 earliest |
| band, dac | out | 3, 8 | Ring codes, band 7 slowest, higher DAC code faster |
| dac_lsb_n | out | 4 | Binary cells' current into vring, bit J low when dac[J] is 1 (J = 0 to 3) |
| dac_unit_n | out | 15 | Unit cells' current into vring, bit K low when dac[7:4] is greater than K |
| dac_lsb | out | 4 | Binary cells' current into the dummy node, the complement of dac_lsb_n |
| dac_unit | out | 15 | Unit cells' current into the dummy node, the complement of dac_unit_n |
| long | out | 1 | Front-end mode, follows CTRL[0] |
| prop_en, rx_en | out | 1 | Proportional-path enable, receiver bias enable |
| reg_rdata | out | 8 | Read data, a combinational mux of reg_addr |

## 2. Clocks and reset

Edge bit i lies between data bits i and i+1. The first half word of each pair
becomes rx_data[7:0]. The word is loaded in the ck_hw domain as word_clk falls
and is sampled into rx_data as word_clk rises, so the crossing has one ck_hw
period of setup and one of hold. The flow must time it as a path from the
ck_hw flops to the word_clk flops (word_clk generated from ck_hw by a divide
of two).

The half-word enables come from a phase flop of their own (first_half, the
complement of word_clk, reset high), which also feeds the divider. The
word_clk net therefore drives only clock pins and the word_clk port, and no
path uses it as data. The two flops must not be merged in synthesis or in the
flow.

The logic is timed with ck_hw at 540 ps, which covers a 7.3 GHz ring, and
word_clk at 1080 ps. Long arithmetic is split across registers to fit
(sections 3.1 and 4).

rst_n clears every flop at once and is released through a two-flop
synchroniser in each domain. word_clk stays low while rst_n is low. Every
output is 0 or 1 from the moment rst_n falls, whatever the inputs, while
ck_hw runs. After release rx_data follows data_hw, so data_hw and edge_hw must
be driven from then on.

## 3. Sequencer

Timers count reference edges, never word_clk cycles, because word_clk moves
with the codes. The states and their outputs are listed below. STATUS[6:4]
holds the state code.

| Code | State | rx_en | prop_en | Integral | lock | Leaves for |
|---|---|---|---|---|---|---|
| 0 | RESET | 0 | 0 | frozen | 0 | SEARCH, on the first word_clk edge after release |
| 1 | SEARCH | 1 | 0 | frozen | 0 | FREQ after 3 or 4 windows |
| 2 | FREQ | 1 | 0 | frozen | 0 | TRACK, or FAIL after 6 windows |
| 3 | TRACK | 1 | 1 | on | by window | SEARCH on a frequency error, FREQ on a parked integral (3.3), IDLE on request |
| 4 | IDLE | 0 | 0 | frozen | 0 | WAKE when the idle request clears |
| 5 | WAKE | 1 | 0 | frozen | 0 | TRACK after 53 reference cycles |
| 6 | FAIL | 0 | 0 | frozen | 0 | SEARCH on the restart bit |

In RESET and FAIL the codes are band 4 and DAC 128, and cal_fail is high in
FAIL only. IDLE and WAKE hold the codes.

### 3.1 Cold lock

SEARCH sets band 4 and DAC 128 and waits 107 reference cycles (1 us) for the
bias. It then measures one window a band as a binary search, starting at
band 4. A count above 5120 means the ring is fast, so the search moves to a
higher band. After three windows the search holds the fast and slow bands
that bracket the target and keeps the one whose count is nearer 5120. When
bands 4, 2 and 1 all read slow, a fourth window measures band 0 first. When
bands 4, 6 and 7 all read fast, band 7 is kept.

FREQ starts from the search window of the kept band, which was measured at
DAC 128, so it needs no window of its own to take the first step. After each
result the DAC moves by the count error times 167/256 (1/1.533 codes a
count), rounded, by at least one code and at most 255, towards the target.
The gain takes a code as the largest nominal DAC step, 1.36 to 1.53 counts
over the five corners in the ring bench of the whole run of commit 57a4e1f
(schematic), so a step never overshoots on the nominal ring, and at the
smallest of those steps it falls 11% short. A larger step, under mismatch (up to 2.40 counts) or on a
scaled ring, overshoots by its excess, which the bracketing below absorbs.
The new code is also held strictly between the nearest codes already
measured on either side of the target, so a DAC step wider than the exit
band closes onto two adjacent codes. FREQ goes to TRACK when a count is
within 2 of 5120, or when the two nearest codes on either side are adjacent,
in which case the code with the smaller error is kept (on a tie, the code
just measured). After 6 FREQ windows without either, it goes to FAIL.

The step is formed in three registers after the decision on a result (the
product in two halves split by gain nibble, the rounded and limited step, and
the bounded code), and the code is loaded on the next edge. The room from the
DAC code to each bracketing code is registered beside the step, so the bound
is a compare in parallel with the add.

TRACK loads the accumulator with the DAC code in its top byte and 0x80 below,
and starts a fresh window. Windows run back to back. The rules below apply to
each complete TRACK window.

| Count error | lock | Next |
|---|---|---|
| 5 or less | set | TRACK |
| 6 or 7, previous window 5 or less | cleared | TRACK |
| 6 or more, previous window 6 or more | cleared | SEARCH |
| 8 or more | cleared | SEARCH |

### 3.2 Idle, restart and dead reference

An idle request (CTRL[1]) made outside TRACK waits until TRACK. WAKE starts
when the request clears and enters TRACK with a fresh window after 53
reference cycles (0.5 us), so lock returns one window later at the earliest.

The restart bit (CTRL[2]) sends every state to SEARCH and clears cal_fail.

When no reference edge is seen for 64 word_clk cycles, STATUS.ref_lost sets,
lock falls and no window completes. The codes, rx_en and prop_en stay as they
are, and in TRACK the integral keeps running. The first reference edge clears
ref_lost. TRACK then measures a fresh window, and SEARCH or FREQ starts
SEARCH again from its beginning. Timers in SEARCH and WAKE stop while the
reference is dead.

### 3.3 Band step from a parked integral

In TRACK the integral can park the DAC at code 0 or 255 with its votes still
pushing outward, after the ring drifts or after a band choice where adjacent
bands overlap thinly. The proportional path then holds the phase alone, and
no integral range is left for more drift. A complete TRACK window is taken
as pinned at the top when the code stayed at 255 on every word of the window
and the accumulator reached 0xFFFF at least once in it, and at the bottom
likewise with code 0 and 0x0000. The limit is not required on every word,
because one vote against the push takes the accumulator off it without
moving the code. In normal tracking the code dithers a few codes about its
lock point and does not sit at an end for a whole window.

After a pinned window that does not send the sequencer to SEARCH, the band
moves one step towards the push (band - 1, which is faster, from 255, and
band + 1 from 0), the DAC is loaded with 128, and the sequencer goes through
FREQ to TRACK as after SEARCH. FREQ measures its own first window, because
no search window exists for the new band at code 128, so the step costs about
three windows with lock low: one at code 128, one or two FREQ steps, and the
window that sets lock again. Band 0 pinned at 255 and band 7 pinned at 0
have no band to step to, and the loop stays in TRACK as before.

After a band step no second step is taken until a TRACK window ends with the
code between 64 and 191, or the sequencer enters SEARCH. Where the target
lies in a thin overlap or a gap between two bands, FREQ can leave the new
band at its far end, and without this a second step would return to the
band just left and repeat every few windows.

The step was chosen over a return to SEARCH, which costs the 1 us start-up,
3 or 4 search windows and FREQ, and over leaving the integral parked until
the count error reaches 8 counts, which leaves the proportional path alone
against the frequency offset until then and searches anyway.

The logic bench runs the step at both ends of band 3 on the tt case (model
with logic, the logic bench of commit 6a531ff). Each case locks from cold
with 4.25 GHz a quarter of the way from band 3's code 128 towards the
adjacent band's, then slows or speeds the ring over four windows until the
integral's equilibrium lies one count past code 255 or code 0. The results
are listed below.

| Case | Windows from park to step | Lock after the step | TRACK from | Code over 16 held windows |
|---|---|---|---|---|
| band_step_top | 1.4 | 29.0 us | band 2, dac 121 | 123 to 124 |
| band_step_bottom | 1.4 | 29.0 us | band 4, dac 135 | 137 to 138 |

## 4. Integral path

Each word gives one vote, the UP count less the DN count over its 16 bits,
with UP(n) = d(n) xor e(n) and DN(n) = e(n) xor d(n+1). For the last bit,
d(n+1) is the first data bit of the next word. In TRACK each vote, shifted
left by CTRL[5:4], is added to the 16-bit accumulator, which saturates at 0
and 0xFFFF, and dac is its top byte.

The shifted vote (the step) is registered before the add, so the add and the
saturation have a whole word_clk cycle. A step is at most 128 in size, so the
high byte of the accumulator moves by one at most, and it is selected from
its increment and decrement by the carry out of the low byte. The stages are
listed below, counted in word_clk edges after the edge that puts a word on
rx_data.

| Edge | Register loaded |
|---|---|
| 1 | The word moves to the previous-word register, while the next word is on rx_data |
| 2 | UP and DN counts |
| 3 | Vote |
| 4 | Step (vote shifted by CTRL[5:4]) |
| 5 | Accumulator |

The accumulator therefore takes a word's vote on the fifth word_clk edge
after the word appears on rx_data.

Each DAC cell steers its current between vring and a dummy node through a
PMOS pair, whose gates are driven directly by a line and its complement: a
low dac_lsb_n or dac_unit_n bit sends the cell's current into vring, and a
low dac_lsb or dac_unit bit sends it into the dummy node. Every line and
every complement is its own flop, loaded on the same word_clk edge as the
accumulator, so both switches of every cell change on one edge and no
inverter skew opens a gap in which a cell's current has nowhere to go. The
lines load only on a code load or when the high byte of the accumulator can
move (its carry differs from the step's sign). This gives their flops an
enable of their own, because with the accumulator's enable synthesis merged
the dac_lsb flops with the accumulator bits of the same value. The
unit thermometer of the next code is formed beside the add from the present
one, shifted by one cell where the high byte's upper nibble carries, so the
decode is not in series with the carry. In reset and after a load the lines
are decoded from the code itself. At the reset code 128, dac_lsb_n is
4'b1111, dac_lsb is 4'b0000 and units 0 to 7 are on (dac_unit_n = 15'h7F00,
dac_unit = 15'h00FF). The lines for some codes are listed below.

| dac | dac_lsb_n | dac_unit_n | dac_lsb | dac_unit |
|---|---|---|---|---|
| 0x00 | 4'b1111 | 15'h7FFF | 4'b0000 | 15'h0000 |
| 0x15 | 4'b1010 | 15'h7FFE | 4'b0101 | 15'h0001 |
| 0x7F | 4'b0000 | 15'h7F80 | 4'b1111 | 15'h007F |
| 0x80 | 4'b1111 | 15'h7F00 | 4'b0000 | 15'h00FF |
| 0xFF | 4'b0000 | 15'h0000 | 4'b1111 | 15'h7FFF |

The logic bench checks on every falling edge of word_clk, in every scenario,
that the lines and their complements decode exactly to dac and that each
complement is the inverse of its partner. The model counts this pipeline as 7 words
(112 UI) from a word to the DAC code that its vote moves, one word more than
before the step register.

## 5. Frequency detector

The frequency detector counts word_clk cycles between a reference edge and
the 1024th edge after it (9.64 us, 5120 counts nominal, 195.3 ppm a count).
The count is 14 bits wide and saturates at 16383. ref_clk passes through a
two-flop synchroniser and a rising-edge detector on word_clk. Every code
change in SEARCH and FREQ, and every entry to TRACK, drops the open window,
and the next reference edge opens a fresh one.

## 6. PRBS7 checker

The checker follows x^7 + x^6 + 1 on rx_data at any alignment. While hunting
it predicts each bit from the seven before it. It declares sync at the end of
a word after 32 clean predictions in a row, which at word boundaries means two
clean words. A bit whose seven predecessors are all zero never counts as
clean, so an all-zero input never syncs. In sync it runs on its own pattern,
whose next word is registered a word ahead from the last seven bits of the
word it expected, counts every mismatched bit once in PRBS_ERR (saturating at
255), and returns to hunting after a word with 8 or more mismatches. Counting
lags the comparison by one word, so the word compared while sync is being lost
is not counted.

## 7. Registers

The eight registers below are read through reg_rdata and written on word_clk.
Bits not listed read 0.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0 | CTRL | read/write | [0] long, [1] idle request, [2] restart (pulse, reads 0), [5:4] integral shift, 0 to 2 (a write of 3 is stored as 2; see below) | 0x11 |
| 1 | STATUS | read | [0] lock, [1] cal_fail, [2] ref_lost, [3] prbs_sync, [6:4] state | 0x00 |
| 2 | BAND | read | [2:0] band | 0x04 |
| 3 | DAC | read | [7:0] dac | 0x80 |
| 4 | FD_LO | read | last complete window's count [7:0] | 0x00 |
| 5 | FD_HI | read | that count [13:8] | 0x00 |
| 6 | PRBS_ERR | read, a write clears | PRBS7 error count | 0x00 |
| 7 | SCRATCH | read/write | free | 0x00 |

The integral shift stops at 2 for the loop's stability. One vote moves the
ring by about 1.0 to 1.2 ppm at shift 0 (a DAC code is 1.36 to 1.53 counts of
195.3 ppm in the ring bench of the whole sign-off run of commit 57a4e1f,
schematic, and a vote at shift 0 is 1/256 of a code; the stability figures
below were worked for the binary DAC's 1.1 to 1.4 ppm, and smaller votes only
raise them), and the integral path's latency is about 116 UI
(the model takes 112 from this pipeline, step register included). The
stability factor falls inversely with the latency, from about 67 over 2 to
the shift at 100 UI to about 58 over 2 to the shift. Shift 2 leaves about 14,
above the floor of 10 that the loop keeps; shift 3 would leave about 7. These
figures are arithmetic. The reset value, shift 1 (about 29), is the one that
the model bench runs.

The logic bench runs every shift at two DAC crossings of band 3 on the tt
case: 127 to 128, where unit 7 turns on and the four binary cells turn off,
and 119 to 120, a carry of the binary segment. The shift is written to CTRL
8 word clocks after reset. The integral holds the ring about two codes above
the code where it equals 4.25 GHz (the data run 100 ppm fast and the
proportional steps are unequal), so after lock the case measures that
equilibrium over half a window and rescales the ring to put it midway across
the crossing. Every run locked from cold and held TRACK and lock over 16
windows, as the table below shows (the logic bench of commit 6a531ff, model
with logic). The lane does not yet add a phase kick at a code change, so
these runs show the loop at the crossings without the switching charge of
review X1.

| Crossing | Shift | DAC code held | Code standard deviation | Phase standard deviation | Phase peak to peak |
|---|---|---|---|---|---|
| 127 to 128 | 0 | 127 to 128 | 0.50 | 0.0186 UI | 0.133 UI |
| 127 to 128 | 1 | 127 to 128 | 0.50 | 0.0186 UI | 0.131 UI |
| 127 to 128 | 2 | 127 to 128 | 0.50 | 0.0186 UI | 0.133 UI |
| 119 to 120 | 0 | 119 to 120 | 0.50 | 0.0186 UI | 0.135 UI |
| 119 to 120 | 1 | 119 to 120 | 0.50 | 0.0188 UI | 0.129 UI |
| 119 to 120 | 2 | 119 to 120 | 0.50 | 0.0186 UI | 0.132 UI |

## 8. Parameters

Each bound is a localparam near the top of the file that uses it. The values
are listed below.

| Name | Value | File |
|---|---|---|
| WINDOW_REF_CYCLES | 1024 | vaskor_freq_detector.sv |
| DEAD_REF_CYCLES | 64 | vaskor_freq_detector.sv |
| COUNT_LIMIT | 16383 | vaskor_freq_detector.sv |
| TARGET_COUNT | 5120 | vaskor_sequencer.sv |
| FREQ_EXIT_COUNTS | 2 | vaskor_sequencer.sv |
| LOCK_COUNTS | 5 | vaskor_sequencer.sv |
| UNLOCK_COUNTS | 6 | vaskor_sequencer.sv |
| SEARCH_TWICE_COUNTS | 6 | vaskor_sequencer.sv |
| SEARCH_ONCE_COUNTS | 8 | vaskor_sequencer.sv |
| FREQ_WINDOWS | 6 | vaskor_sequencer.sv |
| STARTUP_REF_CYCLES | 107 | vaskor_sequencer.sv |
| WAKE_REF_CYCLES | 53 | vaskor_sequencer.sv |
| FREQ_GAIN | 167 (in 1/256) | vaskor_sequencer.sv |
| STEP_ERROR_LIMIT | 511 | vaskor_sequencer.sv |
| START_BAND, START_CODE | 4, 128 | vaskor_sequencer.sv |
| REARM_LOW_CODE, REARM_HIGH_CODE | 64, 191 | vaskor_sequencer.sv |
| LOSS_ERRORS | 8 | vaskor_prbs_checker.sv |
| SHIFT_MAX | 2 | vaskor_registers.sv |

## 9. Modules

The modules below make up the logic.

| File | Module |
|---|---|
| vaskor_logic.sv | Top level and word registers |
| vaskor_reset_sync.sv | Reset synchroniser, used in each clock domain |
| vaskor_deserialiser.sv | word_clk divider and 8:16 step on ck_hw |
| vaskor_votes.sv | UP and DN counts and the vote of each word |
| vaskor_ones_count.sv | 16-bit ones count |
| vaskor_integrator.sv | Integral accumulator |
| vaskor_dac_lines.sv | DAC lines and their complements, a flop each |
| vaskor_freq_detector.sv | Reference synchroniser, dead-reference detector and window counter |
| vaskor_sequencer.sv | State machine, band search and DAC trim |
| vaskor_prbs_checker.sv | PRBS7 checker |
| vaskor_registers.sv | Register block |
