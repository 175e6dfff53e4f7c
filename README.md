# Vaskor receiver

Vaskor is receiver IP for the retimer in an optical module. It recovers clock
and data from an 8.5 Gb/s NRZ stream with a half-rate bang-bang clock and data
recovery, and deserialises it to a 16-bit word on a 531.25 MHz recovered clock.
The phase detector's UP and DN pulses starve the ring oscillator's stages
directly as the proportional path, while a slow digital integral path drives an
8-bit segmented current DAC, monotonic under mismatch, whose cells steer
their current between the ring and a held dummy node so that a code change
kicks the ring's phase by under a thousandth of a UI, and 3-bit
switched-capacitor bands. The design is pre-layout
on the ASAP7 predictive FinFET models at 0.7 V, with hand-written SPICE
subcircuits, Python benches, a statistical and discrete-time model built from
the transistor benches, and SystemVerilog logic that trains the lane on that
model. This release holds the analog lane in transistors, the model, the logic
with its self-checking bench, and a lane started from the codes that the logic
found on the model. The logic is placed and routed by the kit's stock
OpenROAD flow and timed after routing at the kit's slow and fast Liberty
corners.

## 1. Block diagram

The lane is shown below. Every block named in it is a transistor subcircuit in
circuits/, and the thirteen leaf blocks are the signed-off cells.

```
padp/padn -> rx_term -> ctle (2 x ctle_stage) -> la (2 x la_stage) -+-> alexander_pd
                                                                      |   4 x sampler, cmos_latch
                                                                      |   retiming, 4 x pd_xor
                              d0 e0 d1 e1 <---------------------------+        |
                                  |                                  up0 dn0 up1 dn1
             demux_2to8 (data), demux_2to8 (edge)                              |
                 data0..7, edge0..7, ck_hw                                     v
ibias -> bias -> nref -> ring_dac -> vring -> ring (4 x ring_stage, bands) <- proportional legs
                                              ri rib rq rqb -> 4 x clk_buf -> ci cib cq cqb
                                                                   divider -> ck2, ck_hw
data0..7, edge0..7, ck_hw, ref_clk -> vaskor_logic (rtl/) -> band, dac_lsb_n, dac_unit_n, dac_lsb, dac_unit,
                                                                prop_en, rx_en, long
```

The logic in rtl/ closes the integral half of the loop, searches the band,
trims the DAC, tracks, idles and wakes the lane. Its datasheet is
rtl/README.md.

## 2. Results

Every figure below is from the schematic (transistors with ideal passives and
estimated wire loads) or from the model built from it, except the three rows
of the routed logic, which come from its layout (routed cells with the SPEF
that the flow extracts). Nothing analog is drawn on ASAP7. Unless a row or
sentence names another run, a figure comes from the whole `signoff run
signoff/vaskor.toml` inside `.ci/run` on a fresh clone of commit 9cc2393,
whose verdict was SIGNOFF PASS (spec 42 of 42 items in 1054 s, faults 5 of 5
in 357 s, on an 8-core machine with nothing else running). The release run
(`--release`) was not made for this commit.
The project's own budget row cpu_budget is not one of signoff's checks, and
it stays open on signoff/pending. A range gives the worst and best over the
corners that the row names, and the margin is the worst figure's distance
from its limit, in the row's unit and as a fraction of the limit, with the
corner where it falls.

| Row | Limit | Result | Margin (worst corner) | Corners |
|---|---|---|---|---|
| PRBS7 errors, long / short channel, lane from the logic's codes | 0 | 0 of 127 bits / 0 of 127 | 0 bits (limit 0) | all five |
| Sampling-phase pull-in from 0.1 UI off against the drift, long / short | 0.05 UI or more | 0.095 to 0.119 / 0.094 to 0.116 UI | +0.045 UI (+90%) at ss_hot / +0.044 UI (+88%) at ss_hot | all five |
| Analog energy in long mode with clock buffers | 2.5 pJ/bit or less | 0.621 pJ/bit | +1.879 pJ/bit (+75%) at tt | tt |
| CTLE boost at 4.25 GHz, long mode | 11 dB or more | 12.82 to 16.43 dB | +1.82 dB (+17%) at ff_hot | all five (locked row at ss_hot, ss_cold) |
| CTLE boost at 4.25 GHz, short mode | 2 dB or less | 0.69 to 0.81 dB | +1.19 dB (+59%) at ss_hot | ss_hot, ss_cold |
| Eye height at the CTLE output, long channel, PRBS7 | 60 mV or more | 142.38 to 197.08 mV | +82.38 mV (+137%) at ss_hot | ss_hot, ss_cold |
| Eye height at the CTLE output, every corner (project row) | 60 mV or more | 108.61 to 197.08 mV | +48.61 mV (+81%) at ff_hot | all five |
| Model eye against the transistors' | 20% or less | 1.00 to 2.67% | +17.33% (+87%) at ss_hot | all five |
| Sampler resolution of 20 mVppd | 60 ps or less | 31.99 to 36.04 ps | +23.96 ps (+40%) at ss_hot | ss_hot, ss_cold |
| Sampler offset sigma over 32 seeds (stretch) | none | 6.53 mV | no limit | tt |
| Ring lowest frequency | 4.15 GHz or less | 3.164 to 3.968 GHz | +0.182 GHz (+4%) at ff_hot | all five |
| Ring highest frequency | 4.35 GHz or more | 4.623 to 5.257 GHz | +0.273 GHz (+6%) at ss_hot | all five |
| Ring cover of 4.15 to 4.35 GHz | 100% | 100% | at the limit at every corner | all five |
| Proportional step, UP / DN (ring bench) | 0.2 to 1% | 0.467 to 0.679% / 0.568 to 0.742% | +0.267% (+133%) at ff_cold / +0.258% (+26%) at ss_hot | all five |
| Cold lock, model with logic | 100 us or less | 49.26 to 58.92 us | +41.08 us (+41%) at ff_hot | all five |
| Wake to error-free data, model with logic | 2 us or less | 0.499 to 0.501 us | +1.499 us (+75%) at ff_cold | all five |
| Wake to lock, model with logic | 15 us or less | 10.15 us | +4.85 us (+32%) at ff_cold | all five |
| Jitter tolerance at 10 x loop bandwidth (stretch) | 0.43 UIpp or more | 0.545 to 0.604 UIpp | +0.115 UIpp (+27%) at ss_cold | all five |
| Jitter tolerance on the worst mismatch seed's ring table (stretch, project row) | 0.43 UIpp or more | 0.615 UIpp | +0.185 UIpp (+43%) at tt | tt |
| Boundary runs of the model that hold, 127/128 and 119/120 at shifts 0 to 2 (project row) | 6 of 6 | 6 of 6 | at the limit | tt |
| Jitter tolerance at the boundary placements, lowest of six (stretch, project row) | 0.43 UIpp or more | 0.533 UIpp | +0.103 UIpp (+24%) at tt | tt |
| Failed checks of the logic bench | 0 | 0 (49 cases, 8 runs on measured mismatch tables, DAC lines on every edge) | at the limit | none (RTL) |
| Unknown outputs after reset, Icarus | 0 | 0 | at the limit | none (RTL) |
| Ring ceiling | 7.3 GHz or less | 4.623 to 5.257 GHz | +2.043 GHz (+28%) at ff_cold | all five |
| Largest DAC step, every code | 2 counts or less | 1.342 to 1.515 counts | +0.485 counts (+24%) at tt | all five |
| Smallest DAC step over every code of 32 mismatch seeds (project row) | 0.1 counts or more | 0.629 counts | +0.529 counts (+529%) at tt | tt |
| DAC phase kick of every unit boundary and 7 to 8, up and back, lock band and bands 0 and 7 (project row) | -0.0009 to 0.0009 UI | -0.00064 to +0.00066 UI | +0.00024 UI (+27%) at ss_cold | all five |
| DAC charge kick over the same crossings of 32 mismatch seeds, DAC alone (project row) | -0.18 to 0.18 fC | +0.077 fC at most | +0.103 fC (+57%) at tt | tt |
| Shift with prop_en low | 0.01% or less | 0.00092% at most | +0.0091% (+91%) at ss_hot | all five |
| I to Q skew | 5 ps or less | 0.84 ps at most | +4.16 ps (+83%) at ss_hot | all five |
| Duty cycle | 47 to 53% | 48.89 to 49.53% | +1.89% (+4%) at ff_cold | all five |
| Divider errors, latched starts that fail | 0, 0 | 0, 0 | at the limit | all five |
| CTLE boost, fast transistors hot at 0.665 V (crossed corner) | 11 dB or more | 12.69 dB | +1.69 dB (+15%) at ff_hot | ff_hot at 0.665 V |
| CTLE eye, slow transistors hot, passives at 0.85 (crossed corner) | 60 mV or more | 103.66 mV | +43.66 mV (+73%) at ss_hot | ss_hot, passives 0.85 |
| Setup slack of the routed logic, ck_hw at 0.54 ns | 0 ns or more | +0.088 ns | +0.088 ns at the slow corner | slow and fast Liberty, 5% derate |
| Hold slack of the routed logic | 0 ns or more | +0.021 ns | +0.021 ns at the fast corner | slow and fast Liberty, 5% derate |
| Router violations of the routed logic | 0 | 0 | at the limit | one layout |

The lane at each corner (the whole run above, schematic) sends 32 settling
bits before the 127 compared ones. Each channel runs at the codes and the
locked phase that the logic reached on that corner's model in its own mode,
and starts 0.1 UI from that phase on the side that the ring's drift opposes.
The ring error is the ring with the lane's whole clock load at that channel's
codes against 4.25 GHz, the drift is that error over the 127 compared bits in
UI (negative is earlier), and the table error is the same run against the
model's table at the same code. The ring ran fast at every corner, so every
channel started 0.1 UI early and had to pull in against its drift. No code is
corrected on the transistors. The phase offset is the lane's settled phase,
taken over the last 32 UI while data is present, less the model's locked
phase.

| Corner | Band, DAC long / short | Ring error long / short | Drift long / short | Table error | Pull-in long / short | Phase offset long / short | Step | Energy |
|---|---|---|---|---|---|---|---|---|
| tt | 3, 80 both | +660.5 ppm | -0.084 UI | +8.95 ppm | 0.106 / 0.114 UI | 0.023 / 0.030 UI | 2 ps | 0.621 pJ/bit |
| ss_hot | 1, 110 both | +761.4 ppm | -0.097 UI | +10.07 ppm | 0.095 / 0.094 UI | 0.010 / 0.009 UI | 1 ps | 0.572 pJ/bit |
| ss_cold | 2, 202 both | +742.2 ppm | -0.094 UI | -7.30 ppm | 0.108 / 0.115 UI | 0.026 / 0.030 UI | 2 ps | 0.560 pJ/bit |
| ff_hot | 6, 151 / 6, 150 | +464.6 / +194.3 ppm | -0.059 / -0.025 UI | -12.94 / -13.05 ppm | 0.107 / 0.101 UI | 0.015 / 0.013 UI | 1 ps | 0.695 pJ/bit |
| ff_cold | 6, 161 / 6, 162 | +643.3 / +937.0 ppm | -0.082 / -0.119 UI | +6.33 / +7.94 ppm | 0.119 / 0.116 UI | 0.023 / 0.020 UI | 1 ps | 0.675 pJ/bit |

The proportional path stays off until one UI before the pattern reaches the
samplers, so sampling started 0.082 to 0.096 UI early of the model's lock on
both channels at every corner in the whole run. The ring runs 194 to 937 ppm
fast at the logic's codes while the table holds within 13 ppm. DN steps are 8
to 26% larger than UP steps (ring bench), so in TRACK the mean proportional
push slows the ring and the integral parks the code fast to make up for it;
this is a reading of the loop, not tested on its own. Each deck is 182.3 to
183.2 UI (lead-in, 32 settling bits, 127 compared bits, 11 UI of the
demultiplexers' latency and one word), and each demultiplexer output carries
1.85 fF with its wire load, the routed logic's largest input. The receiver
holds 900 FinFET instances (876 before the steered DAC cells). A deck took
120.4 time points and 394 to 443 Newton iterations a UI at 1 ps, and 61.2
points and 248 to 249 iterations a UI at 2 ps (ngspice's counters), the same
counts as in the previous release's whole run within 1%, and 159 to 169 CPU
seconds at 2 ps against 268 to 355 at 1 ps in the whole run, under KLU. Every
lane corner took its clock values, front end and kicks from the stored case
(section 5), and the codes that it found were those of the logic with the
DAC kicks in the loop.

The maximum step of each corner comes from `make lane_step` (doc/lane_step.rst),
which ran both decks of every corner at 1 ps and at 2 ps on the circuits of
an earlier release, with the binary DAC. At 2 ps every deck ran to its stop,
and the compared bits were identical to the 1 ps run's at every corner. The
short channel's settled phase moved 0.017, 0.012 and 0.011 UI at ss_hot,
ff_hot and ff_cold, over the 0.01 UI allowed, so those corners keep 1 ps
(design failure 11.4). On the steered DAC the comparison ran again at those
three corners (commit e603205, "CPU budget of the whole run, attempt 5"): the
compared bits matched, and the settled phase moved 0.016 UI (ss_hot, short),
0.013 UI (ff_hot, short) and 0.012 UI (ff_cold, long), so they still keep
1 ps. The
first word, decided before the data arrives, and edge votes at data
transitions differ at every corner and do not decide the comparison. 

The long channel's pull-in at ss_hot fell from 0.100 UI on the binary DAC
(code 113, ring +729.3 ppm) to 0.083 UI on the segmented DAC (code 121,
+842.2 ppm) in the whole runs of the two releases before this one. To
separate the code from the circuit, the long channel at ss_hot ran once at
each code on the segmented DAC's circuits (commit 7bc7dd7, the lane's codes
forced by a scratch patch of the lane bench, 1 ps, schematic). The table
below gives the runs.

| Code | Ring error | Drift | Pull-in | Settled phase | Errors |
|---|---|---|---|---|---|
| 121 | +842.2 ppm | -0.107 UI | 0.0835 UI | -0.002 UI | 0 |
| 120 | +579.6 ppm | -0.074 UI | 0.0924 UI | +0.008 UI | 0 |
| 113 | -1267 ppm | +0.161 UI | 0.0572 UI | +0.042 UI | 0 |

On the segmented DAC, code 113 runs the ring slow, so the channel starts on
the late side and its figure is not comparable. Between codes 121 and 120 the
pull-in moves by 0.0089 UI for 263 ppm of ring error, so the 113 ppm more
error at code 121 than at the binary DAC's code 113 accounts for about 0.004
UI of the 0.017 UI fall. The rest, about 0.013 UI, came with the DAC's
circuit at the same ring error. That is within the 0.018 UI by which the
pull-in moved between a 1 ps and a 2 ps step in the lane step comparison, so
single decks cannot tell it from the deck's own numerical sensitivity. With
the steered cells the lane at ss_hot locked at code 110 (+761.4 ppm) and
pulled in 0.095 UI in the whole run of commit 9cc2393.

The figures of the model bench, per corner (whole run of commit 9cc2393,
schematic and model; the stored cases of `make cases` at commit a967786 hold
the same numbers):

| Corner | Nearest code | Load factor | UP / DN step | Latency | Cold lock | jtol | Loop bandwidth |
|---|---|---|---|---|---|---|---|
| tt | band 4, 224 | 0.999983 | +0.547 / -0.648% | 0.80 UI | 49.26 us | 0.586 UIpp | 170.4 MHz |
| ss_hot | band 1, 108 | 0.999977 | +0.673 / -0.787% | 0.85 UI | 49.26 us | 0.557 UIpp | 197.6 MHz |
| ss_cold | band 2, 200 | 1.000017 | +0.488 / -0.609% | 0.79 UI | 58.92 us | 0.545 UIpp | 111.9 MHz |
| ff_hot | band 5, 44 | 0.999980 | +0.683 / -0.731% | 0.79 UI | 58.92 us | 0.592 UIpp | 251.4 MHz |
| ff_cold | band 7, 251 | 0.999985 | +0.483 / -0.599% | 0.73 UI | 49.26 us | 0.604 UIpp | 177.1 MHz |

Every loop above runs with the lock band's measured DAC kicks. Against the
cases of commit 1ecf095 (segmented DAC before steering, no kicks in the
loop), the nearest code moved at every corner, because the steered cells and
the floor without its switch changed the table, and jtol moved by -0.041 to
+0.029 UIpp with the loop bandwidth; that reading was not separated further.
On the worst tt seed's measured table of the steered DAC (seed 10, smallest
step 0.62 counts) jtol was 0.615 UIpp, as on seed 30 of the DAC before.

Against the cases of the binary DAC (commit 7fad608), the lock point moved at
every corner (to another band at tt, ff_hot and ff_cold), and with it cold
lock by up to one window and jtol by -0.041 to +0.053 UIpp through the loop
bandwidth, which sets the SJ frequency.

Against the cases of commit 4c49b7f, jtol moved by -0.076 to +0.029 UIpp
with the sampler's slower decision (3.67 ps after its clock at tt in the
model's aperture deck, 2.21 ps before) and the lighter demultiplexers. jtol
is a stretch row, and its search assumes that pass and fail are monotonic in
the SJ amplitude. On the ff_cold case of the previous release, +0.19% on the
UP step alone moved it by 0.03 UIpp (model study run).

The model's eye at the CTLE output agrees with the transistors within 3%
(whole run) because each CTLE stage has its own linear response (from an AC
sweep) and its own compression (from a DC sweep): the full-swing single pulse
through the long channel is itself compressed, 142 mV at the CTLE output at tt
against 227 mV in small signal, so a model built on a small-signal pulse alone
missed by 19 to 33% (scratch decks of the front end during design, schematic;
design failures 7.1 and 7.2). The model's rates are estimates: Gaussian noise
from a .noise run of the front end, white jitter of 0.010 UI rms (assumed),
the sampler's offset across dice added to the noise at the sampler node in
root sum of squares, PRBS7 and a ±100 ppm data offset, so each rate is the
rate averaged over dice. The offset sigma is the whole sampler's, 6.53 mV over
32 seeds at tt at the LA's common mode, with the sampler's local wiring
estimate (sampler_mc design run on the circuits of commit 309be16,
schematic), taken at every corner. The CTLE's and LA's own offsets
are not included, and the loop runs with no sampler offsets. Its loop
bandwidth is where the phase transfer falls 3 dB under 0.10 UIpp of sinusoidal
jitter.

With the offset in the rates and the integral path one word longer (section
6), jtol moved by -0.023 to +0.023 UIpp over the corners. Run one change at a
time on the same cases (model study runs, Python on the cases of `make
cases`), the offset alone lowers jtol by 0 to 0.012 UIpp, and the rest comes
from the latency through the loop bandwidth, which sets the SJ frequency. At
tt the bathtub at 1e-12 with jitter and loop phase was 0.656 UI wide then
against 0.648 UI before, and is 0.664 UI wide on the cases of commit 7fad608
(counted on the plot's grid of 1/128 UI).

The sampler benches drive the sampler at the LA's output common mode, taken
from one operating point of the front end at rest (rx_term, bias, CTLE in
long mode, LA and four samplers) at the corner, through 230 ohm, the LA's
output resistance at rest at tt. The LA sits 0.177 V below vdd at tt and
0.193 to 0.196 V below it at the slow corners (design runs of commit 4c49b7f,
schematic). At vdd - 0.15 V the resolution time was 25.06 ps at ss_cold and
28.37 ps at ss_hot, and at the LA's common mode 25.02 and 28.26 ps. The
StrongARM's internal nodes now carry an estimate of their local wiring (0.5 fF
on tail, setb and resetb and 0.25 fF on dp and dn, beside wire_cap, scaled
from the kit's extracted standard cells), without which a 2 ps step crossed a
regeneration unseen and stopped the lane (design failure 11.1). With it the
resolution time is 32.00 ps at ss_cold and 36.04 ps at ss_hot, the decision
at ff_cold 2.4 ps slower at 317 mV and 6.6 ps slower at 1 mV, and the offset
sigma at tt 6.53 mV against 6.74 (design runs, schematic).

The proportional latency from the later sampling edge of a vote to the start
of the ring's phase ramp is 0.72 to 0.85 UI on the transistors (model design
runs, schematic), within the plan's 3 UI. The first release gave about 1.4 UI
for the XOR output, from a run of alexander_pd alone with ideal four-phase
clocks. That figure disagrees with the ring's measured response, was not
rerun, and is withdrawn; the model and the lane use the figure measured on the
ring.

A transistor simulation is silent and short, so 127 error-free bits prove no
low error rate.

### Plots

The plots below are committed with their generators. The loss of both
channels comes from `make channels` (benches/channels).

![Loss of the long and short channels](doc/plots/channel_loss.png)

The eye at the CTLE and LA outputs and the pull-in of both channels come
from the lane at tt at its 2 ps step, the deck that `make lane` runs and the
plots that it writes (the lane at tt of the whole run of commit 9cc2393, drawn by vaskor/plots.py as `make lane` draws it, schematic).

![Eye at the CTLE and LA outputs, long channel, tt, lane](doc/plots/eye_tt_long.png)

![Sampling phase of both channels from 0.1 UI off, tt, lane](doc/plots/pull_in_tt.png)

The bathtub of the long channel and the training trace (state, band, DAC
and FD count against time, the logic on the model, with the DAC kicks in the
loop) come from the model bench at tt of the whole run of commit 9cc2393,
drawn as `make plots` draws them from a model run.

![Bathtub of the long channel at tt, model](doc/plots/bathtub_tt_long.png)

![Training from reset at tt, logic on the model](doc/plots/training_tt.png)

Two items are open and stand on signoff/pending with their reasons: the CPU
budget of the whole run (cpu_budget, with five recorded attempts, "CPU budget
of the whole run, attempts 1 to 5"), and the plan's band overlap of 30% of a
band's DAC span, which bands 1 and 2 miss at ss_hot with 26% (band_overlap,
not new with this release).

### CPU

Each command bench prints its CPU seconds. The table below sums them over the
whole run of commit 9cc2393 (8-core machine, benches side by side, nothing
else running), beside the whole run of commit 57a4e1f, the last release,
which ran on another 8-core machine with its release run beside it. The
ctle_ac and sampler decks and the planted ctle_long_polarity fault print no
CPU and take seconds each.

| Bench | Runs | CPU s, 9cc2393 | CPU s, 57a4e1f |
|---|---|---|---|
| lane | 5 corners, 398 to 754 s each (tt and ss_cold at 2 ps) | 2848 | 8119 |
| ring | 5 corners, 387 to 432 s each, of which kick walks 211 to 237 s | 2047 | 2382 |
| model | 5 corners, 225 to 249 s each, of which kicks 43 to 51 s | 1171 | 2045 |
| flow | flow 768 and timing 5, 298 s on 8 cores | 773 | 1521 |
| logic | one run, 51 runs of the RTL | 344 | 481 |
| ctle_eye | 6 runs | 155 | 410 |
| dac_mc | tt, of which charge runs about 94 s | 153 | 152 |
| sampler_mc | tt | 69 | 162 |
| fault flow_router_passes | flow | 592 | 1302 |
| fault fd_bound | logic | 339 | 495 |
| fault ring_updn | model at tt | 247 | 417 |
| fault dac_drain_float | dac_mc at tt | 143 | none |
| Total | | 8881 (148.0 min) | 17486 (291.4 min) |

The two machines differ, so the totals do not compare directly. The benches
that did not change took 0.38 (ctle_eye) and 0.43 (sampler_mc) of the last
release's CPU, and the lane's decks, whose time points and Newton iterations
a UI are the same within 1%, took 0.39 to 0.41 at 2 ps and 0.35 to 0.57 at
1 ps (range against range). At a ratio of 0.41 this run
is about 360 CPU minutes on the last release's machine, about 70 more than
the release and 160 over the budget. By that ratio the DAC's kick walks add
about 45 minutes to the ring bench, the model's kick ramp about 10, the
logic bench's boundary and band-step cases about 12 with their fault run,
and dac_mc's charge runs with the new fault about 10, while the lane's
stored case saves about 16 (the load factor, proportional steps and front
end that it no longer measures, 78 CPU s a corner at tt here). The flow
routes 141 more cells than before. The whole run is slower than the last
release, and cpu_budget stays open on signoff/pending.

### Margins

doc/margins.rst gives every row's worst figure and margin at the estimated
wire load of 0.15 fF (the whole and design runs that the report names) and
with every wire load doubled to 0.30 fF (`make wireload` of commit 69df14a,
schematic and model, with the lane run again at 0.30 fF on commit 0a0d02b
after its settling cut), and the mismatch and crossed-corner runs. With the
wire loads doubled every row was still met at every corner. The largest losses
were the sampler's resolution time (28.4 to 35.0 ps at ss_hot against 60 ps)
and the cold lock at ff_hot (58.9 to 68.6 us against 100 us), and the short
channel's pull-in kept at least 0.061 UI against 0.05. That report was not
run again on the sampler's local wiring, the dynamic demultiplexers, the 32
settling bits, the start against the drift, the segmented DAC or its steered
cells.

Under 32 seeds of threshold mismatch (8 mV for one fin over the square root of
the fin count, design runs, schematic), the sampler's input offset is 6.53 mV
one sigma at tt at the LA's common mode with its local wiring estimate (the
whole run), which the model takes into its rates, and the ring still covers 4.15
to 4.35 GHz at every seed at tt, ss_hot and ss_cold (`make ring_mc`). The
binary DAC stepped backwards at 127 to 128 in 12 to 15 seeds of 32 (design
failure 6.7). The segmented DAC that replaced it stepped forward at every
code of every seed at the three corners, by 0.31 counts at least, and the
dac_mc bench holds that at tt in CI (row dac_mc_step_min, 0.1 counts or
more). With the steered cells `make ring_mc` at tt and ss_cold (commit
d8b6828, schematic) gave a smallest step of 0.62 and 0.45 counts, cover at every seed,
and a worst DAC kick over the seeds of -0.00065 and -0.00057 UI going up and
+0.00082 and +0.00098 UI coming back ("Vaskor ring DAC", section 3). At six
crossings of the specification's ranges (slow transistors with the passives at
0.85, fast transistors hot at 0.665 V, slow transistors cold at 0.735 V, fast
transistors with the passives at 1.15), the CTLE's long-mode boost was the
only row that missed, at three of them, before its degeneration capacitors
became MOS devices (design failure 1.6). It is now 11.43 dB or more at every
crossing, and two crossings are project rows in CI.

### Logic layout

flow/run_flow.py takes rtl/ through the stock OpenROAD flow for ASAP7 (`make
-f $FLOW_HOME/Makefile` with flow/config.mk and flow/vaskor_logic.sdc, in a
run folder outside the sources, NUM_CORES from the cores it may use). It then
times the routed logic at each Liberty corner in its own OpenROAD session
(flow/timing.tcl) on the final database with the SPEF that the flow extracts,
propagated clocks and a 5% derate (late 1.05, early 0.95), and prints the
worse slack of the two corners and the router's violation count. The main
settings are listed below.

| Setting | Value |
|---|---|
| Synthesis | SystemVerilog read by slang, mapped on the slow (WC) Liberty |
| Repair and timing corners | slow (0.63 V, 100 C) and fast (0.77 V, 25 C) NLDM |
| Core utilisation, placement density | 65%, 0.75 |
| ck_hw | 540 ps, a ring at the 7.3 GHz ceiling that ring_ceiling holds |
| word_clk | divide-by-2 of ck_hw, generated on the gate after the divider flop, kept through clock tree synthesis by set_dont_touch |
| data_hw, edge_hw | 54 ps max, 18 ps min after ck_hw falls, 78 ps edges |
| reg_addr, reg_wdata, reg_write, ref_clk | 324 ps max, 20 ps min after word_clk rises; ref_clk has no hold check |
| Outputs | valid 324 ps before the next word_clk edge, 2 fF each |
| Exceptions | one ck_hw period of hold on the ck_hw to word_clk crossing, rst_n false |
| Ports | unbuffered, so clock tree synthesis takes the whole word_clk net |
| Detailed router | reuses the pin access that global routing found, and stops at pass 10 at most (the clean layout finishes at pass 4) |
| Threads | idle OpenMP threads sleep (OMP_WAIT_POLICY = PASSIVE) |

The half-word input delays are the demultiplexers' clock-to-output with a
2 fF load at a 7.3 GHz ring, measured by `make demux_timing` on the dynamic
demultiplexers of commit 309be16 (schematic): 49.7 ps at ss_hot and 44.5 ps
at ss_cold at most, 21.6 ps at ff_hot and 18.7 ps at ff_cold at least. The
routed logic's half-word inputs are 1.25 to 1.87 fF with their wires (the
larger of each pin's slow Liberty values, on the layout of the whole run of
commit aa81236), and the lane loads each demultiplexer output with 1.7 fF
beside its 0.15 fF wire load.

The whole run gave the figures below (layout), the same as the flow design
run of the logic with both lines of every DAC cell (commit 6a531ff). The
flow placed 3760 cells (468 flops, 236 taps) in a 648.3 um2 core, and took
768 CPU seconds and 5 for timing, 298 s on 8 cores beside the other
benches. The 19 complement lines, each from its own flop, added 141 cells
and 23 flops against the previous release, and the slow corner's worst
setup path stays on the DAC line decode.

| Corner | Setup slack | Worst setup path | Hold slack | Worst hold path |
|---|---|---|---|---|
| slow | +88.0 ps | integrator accumulator to a DAC unit line | +34.9 ps | reg_addr to reg_rdata |
| fast | +203.9 ps | data_hw to the deserialiser | +20.9 ps | edge word to the votes |

The router's own check is the only layout check run on the logic. The flow's
`make lvs` fails as installed and is not called, and ASAP7 has no DRC deck
here beyond the router's. The picture of the routed logic,
doc/plots/logic_layout.png, is drawn by `klayout -zz` (flow/layout_png.py,
`make flow_png`) from the GDS of the whole run of commit 9cc2393. The planted layout fault,
flow_router_passes, stops the detailed router after its second pass, which a
designer might set to shorten a run: in the whole run the router ended with
102 violations on the patched copy and flow_route failed (592 CPU seconds).
Raised utilisation was tried first in flow design runs, and it either still
routed (70%), cost 8 to 10 CPU minutes a router pass (85%), or stopped in
placement (95%), which the sign-off counts as no catch.

![Routed logic, whole run of commit 9cc2393](doc/plots/logic_layout.png)

## 3. Blocks

The thirteen leaf blocks below are the signed-off cells. Parents (ctle, la,
alexander_pd, demux_2to8, divider, ring, clock, vaskor_rx) only instantiate
them. Every resistor and capacitor scales with the corner's res_scale and
cap_scale, and every net carries wire_cap to vss. The CTLE's degeneration
capacitors are MOS devices and follow the process, not cap_scale.

| Leaf | Design |
|---|---|
| rx_term | 50 ohm per leg to vtt, 150 fF per leg for pad and ESD |
| ctle_stage | CML pair of 384 slvt fins near weak inversion, 150 ohm loads, 285 ohm between the sources with a 24000-fin NMOS capacitor in inversion on each source (its oxide spread offsets the resistor's, so the boost holds over corners), and a 256-fin switch that shorts the sources in short mode |
| la_stage | Resistor-loaded CML stage with one 144-fin tail |
| bias | 50 uA reference split into two diodes at equal current density, giving nbias_ctle and nbias_la (gated by rx_en) and a 40 uA nref that stays on |
| sampler | StrongARM latch, two buffer inverters and an SR latch that holds the decision for a clock period |
| cmos_latch | C2MOS latch with a clocked keeper, transparent while clk is high, sized by a parameter |
| clocked_inverter | Dynamic C2MOS stage with the clock devices next to the output, transparent while clk is high, sized by a parameter |
| transmission_gate | Complementary pass gate, transparent while clk is high, storing on the next stage's gate and driven only from a static gate |
| inverter | Static inverter sized by a parameter |
| pd_xor | Static XOR whose output is held low while en = 0, so prop_en gates the proportional path at its source |
| ring_stage | Pseudo-differential inverter pair (64 fins) with 40-fin cross-coupled keepers, a dummy-inverter load, four 2-fin proportional legs (UP adds pull-down, DN removes a pull-up leg) and 1.9, 3.8 and 7.6 fF band capacitors |
| ring_dac | Segmented PMOS current DAC into vring: a binary lower segment of 1 to 8 LSB and 15 unary cells of 16 LSB, 64 sram fins an LSB from a 160 uA mirror of nref, each cell steering its current through a matched lvt pair into vring or into a dummy node that a holder (slvt OTA and PMOS follower) keeps within a few mV of vring, beside a fixed lvt floor so that code 0 oscillates |
| clk_buf | AC-coupled input centred on a replica trip point, then a 2, 4, 8, 16-fin inverter chain |

Each demux_2to8 keeps the tree of two ck2 stages and three ck_hw stages a
path, built from dynamic stages: clocked inverters, and pass gates where a
static gate drives the stage (the ck2 stages that sample in0 and in1, and one
ck_hw stage of each pair behind an inverter). Every path inverts an even
number of times, and a one-fin inverter buffers each output for the logic.
One demultiplexer holds 128 FinFET instances, the receiver 900 (1212 with the
static latches before). A dynamic node floats for half a ck_hw period at
most. The table below gives the stage margins from `make demux_margins`
(divider, data demultiplexer, edge demultiplexer as clock load, 1.7 fF and
wire on each output; design runs on the circuits of commit 309be16,
schematic). Setup is the time from a stage's output crossing mid-supply to
its closing edge, hold the time from the closing edge to the input's next
crossing (for a stage whose input opens on the edge that closes it, the
upstream stage's delay), and the level loss is the worst move of a held node
from its rail.

| Corner | Ring | Setup | Hold, capturing stages | Hold, hand-offs | Level loss |
|---|---|---|---|---|---|
| tt | 4.250 / 5.041 GHz | 101.3 / 82.8 ps | 130.1 / 111.7 ps | 1.4 ps | 44 mV |
| ss_hot | 4.250 / 4.629 GHz | 102.8 / 93.2 ps | 127.4 / 117.8 ps | 1.9 ps | 43 mV |
| ss_cold | 4.250 / 4.793 GHz | 102.4 / 89.1 ps | 128.1 / 114.7 ps | 2.0 ps | 34 mV |
| ff_hot | 3.957 / 4.250 / 5.251 GHz | 108.7 / 100.0 / 77.6 ps | 140.6 / 131.9 / 109.4 ps | 1.0 ps | 76 mV |
| ff_cold | 4.250 / 5.282 GHz | 100.1 / 77.1 ps | 132.1 / 109.1 ps | 0.9 ps | 41 mV |

The hand-off hold is 0.9 to 2.0 ps against 7.9 to 12 ps for the static
latches (same script, ff_cold at 5.282 GHz). In a scratch skew deck of the design
runs (one clock of a pair delayed for the data demultiplexer only), 8 and
15 ps of skew on any of ck2, ck2b, ck_hw and ck_hwb missed no output toggle
at ff_cold, and 25 ps failed on every one; the static latches also failed at
25 ps on ck2b but passed on ck_hwb. The worst held level, 76 mV from the rail
at ff_hot with the slowest ring, leaves about 290 mV to the trip point.

The ring DAC replaced a binary-weighted DAC of single lvt fins, whose steps
under mismatch spread from -10.7 to +15.0 counts at its carries. An LSB is now
64 sram fins in weak inversion (about 4% current sigma), every unit cell adds
current at every code of its segment, and the step at a segment boundary is
positive by sizing. Every cell steers its current through two alike lvt
switches, into vring or into a dummy node. A holder, a five-transistor OTA
with an slvt input pair driving an slvt PMOS follower, keeps the dummy node
near vring, so a cell's source node moves by a few mV when its line switches
and leaves no charge to empty into vring. The cells' mirror runs at 160 uA
(320 before): every cell node follows vring, so a band change or a jump of
many codes pulls pbias_dac through all 16,320 cell fins, and at 40 uA it
recovered too slowly for the ring table's segments (design failure 12.6).
The floor's series switch, which only matched the cells' switch drop, was
removed. The DAC holds 68 FinFET instances (44 before), the receiver 900.

Each cell's two lines come from the logic, decoded and each held in its own
flop, all loaded on one word_clk edge, as the table below shows; unit K is
on while dac[7:4] is above K. Before this release the DAC took dac_lsb_n and
dac_unit_n only, each line switching its cell's current into vring on and
off.

| Logic output | Width | Low when | Steers the cell's current into |
|---|---|---|---|
| dac_lsb_n | 4 | bit J of dac is 1 (J = 0 to 3) | vring |
| dac_unit_n | 15 | dac[7:4] > K (K = 0 to 14) | vring |
| dac_lsb | 4 | bit J of dac is 0 | the dummy node |
| dac_unit | 15 | dac[7:4] <= K | the dummy node |

The ring bench sweeps the DAC's current over all 256 codes at DC and turns
each step into counts by the ring's measured slope around the lock code, and
walks the DAC through every unit boundary and the lower segment's carry 7 to
8, up and back, at the lock band and at bands 0 and 7, reading each
crossing's phase kick on the ring (row dac_kick). The dac_mc bench reads the
charge of the same crossings on 32 seeded dice of the DAC alone (row
dac_kick_charge). "Vaskor ring DAC" (doc/ring_dac.rst) gives the design, the
steps under mismatch and the kick with their runs.

The divider takes each toggle loop's inversion from a pd_xor leaf with b and
en held high, because a divider of non-inverting latches alone can't start from
every power-up state. The alexander_pd parent forms each XOR from its two
retimed samples as soon as both are ready. The ring's phase starts to move
0.72 to 0.85 UI after the later sampling edge of a vote (model design runs at
all five corners, schematic).

## 4. Use

Two commands cover the normal flow.

| Command | What it does |
|---|---|
| `make lane` | The transistor lane at tt over both channels from the logic's codes on the model, printing bits compared, errors, pull-in, the ring's ppm error and the phase offset from the model, and writing doc/plots/eye_tt_long.png and pull_in_tt.png |
| `make check` | The test command: pytest, then `signoff run signoff/vaskor.toml` whole, then the list of open items in signoff/pending |

Other targets run one bench at one corner (`make ring CORNER=ss_hot`, `make
ctle_ac`, `make sampler`, `make sampler_mc`, `make ctle_eye`, `make model`),
the ring, DAC and bias mirrors over 32 mismatch seeds, with every die's DAC
kicks at its lock band (`make ring_mc CORNER=ss_cold`, about 6900 CPU seconds,
`RING_MC_RUNS` dice at once, recorded, not part of CI; each die's table goes
to tables/ in its run folder), the seeded
DAC sweep and charge kicks that CI runs at tt (`signoff sim
signoff/vaskor.toml dac_mc --corner tt`), the logic
bench (`make logic`), the parse checks of the logic in Icarus and Yosys (`make
rtl`), the model bench at all five corners and the logic bench's cases from it
(`make cases`, which rewrites tests/cases/CORNER.json through
tests/cases/generate.py), the training trace and bathtub from the model bench
at tt (`make plots`), the logic through the stock flow (`make flow`, in
build/flow), its layout picture (`make flow_png`, from the GDS of `make
flow`), the demultiplexers' clock-to-output at every corner for the logic's
input delays (`make demux_timing`, recorded, not part of CI), the
demultiplexers' stage margins (`make demux_margins`, recorded, not part of
CI), both lane decks of every corner at 1 ps and 2 ps, which sets the lane's
step by corner (`make lane_step`, about 3000 CPU seconds a corner, recorded
in doc/lane_step.rst, not part of CI), the channels
(`make channels`), or every bench at every corner with the wire loads doubled,
followed by the margin report doc/margins.rst (`make wireload`, recorded, not
part of CI; `make margins` rewrites the report alone).

## 5. Model and training

The model bench (benches/receiver.py model) measures at its corner, on the
transistors: the single full-swing pulse through the long and short channels
to the CTLE output and the sampler inputs with the real LA and samplers as
loads, each CTLE stage's AC and DC sweeps, the LA's gain, limit and delay, the
front end's noise, the bias settling time after rx_en rises, the sampler's
aperture, the ring table (every band at codes 0, 128 and 255) corrected for
the lane's whole clock load by one loaded run, the signed proportional
steps and latency through the real phase detector, and the phase kick of
every DAC crossing from 119 to 128 of its lock band, up and back, from a
ring-only ramp of one code a step (the case's kicks key). The model's loop
adds a crossing's signed kick to the phase at every code change, so a DAC
that kicks moves the model's rows. The model (vaskor/eye.py,
loop.py, bathtub.py, model.py) turns these into statistical eyes, a
discrete-time bang-bang loop of one step a UI with the logic's integral path,
and the training of the logic: cocotb on Icarus runs the RTL around the model
(vaskor/cosim.py) for cold lock, idle and wake. The lane bench
(benches/receiver.py lane) runs the same logic on its own corner's model,
takes the codes and the locked phase that it reaches, and starts the
transistor lane there.

Each case carries a digest, a SHA-256 of the corner header, the cells'
netlist and every circuit and channel file, which does not depend on the
folder the project sits in. When the stored case tests/cases/CORNER.json
holds the lane run's own digest, the lane takes its load factor,
proportional steps, latency, front end and DAC kicks from it, the model
bench's values at its code nearest 4.25 GHz, and measures only the ring's
codes that its search visits and the loaded clock. Otherwise it measures
them itself at band 4, code 128, without kicks, and prints why, so a change
of circuit, model or corner needs `make cases` again to keep the saving. At
tt the lane took 385 CPU s on the stored case against 463 s measuring its
own, with the same codes and bits and every row met (lane design runs of
commit a967786, schematic).

The logic bench (benches/logic.py, cocotb on Icarus) checks 49 cases around
the model's stored tables in tests/cases/: cold lock at each corner, the tt
table scaled from 0.85 to 1.175 in 2.5% steps with cal_fail beyond both ends,
a target midway between codes, stuck votes, frequency errors of 5 to 8 counts,
band 0, offset votes at cold start, idle and wake, a dead reference, a mode
change, reset in SEARCH, registers and the PRBS7 checker, the band step from
a parked integral at both ends of a band, the boundary placements below, and
the reset test for unknown outputs. On every word_clk edge of every run a checker counts
DAC lines that do not decode to dac. It also runs the loop on measured ring
tables of single dice under threshold mismatch (tests/cases/mismatch): the
worst seeds of `make ring_mc` at tt and ss_cold for the binary DAC before the
mend, whose tables fall by up to 10.7 counts at 127 to 128, and for the
segmented DAC. Each table runs as measured and again scaled so that 4.25 GHz
lies inside its worst step, and each run must lock from cold, stay in TRACK
without a return to SEARCH and hold lock over 16 windows. A miss there is
listed as die_table_misses and does not fail the bench. The model bench at tt
also measures jtol on the worst tt seed's table (stretch row
jtol_worst_seed).

Both benches place 4.25 GHz midway between codes 127 and 128 of the lock
band, a unit boundary, and between 119 and 120, a carry of the lower
segment, allowing for the proportional path's mean push, and run the loop
at integral shifts 0, 1 and 2 with the measured kicks. The logic bench runs
cold lock on the stored case of every corner and then 16 windows of TRACK
that must hold without a return to SEARCH, printing the DAC code's range and
spread and the sampling phase's; its misses are listed apart as
boundary_misses. The model bench at tt runs each placement and shift for
4000 words after settling, counts a run as held when the phase stays within
0.5 UI of its mean and every code within 2 codes of the pair (row
boundary_hold, six of six), and measures jtol at each (stretch row
jtol_boundary, the lowest of the six).

## 6. Registers

The logic's eight registers are read and written on word_clk through
reg_addr, reg_wdata and reg_write. Bits not listed read 0.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0 | CTRL | read/write | [0] long, [1] idle request, [2] restart (pulse, reads 0), [5:4] integral shift 0 to 2 | 0x11 |
| 1 | STATUS | read | [0] lock, [1] cal_fail, [2] ref_lost, [3] prbs_sync, [6:4] state | 0x00 |
| 2 | BAND | read | [2:0] band, 7 slowest | 0x04 |
| 3 | DAC | read | [7:0] dac, higher is faster | 0x80 |
| 4 | FD_LO | read | last complete window's count [7:0] (5120 nominal, 195.3 ppm a count) | 0x00 |
| 5 | FD_HI | read | that count [13:8] | 0x00 |
| 6 | PRBS_ERR | read, a write clears | PRBS7 error count, saturating at 255 | 0x00 |
| 7 | SCRATCH | read/write | free | 0x00 |

The lane's modes are selected through CTRL, as the table below shows.

| Mode | Selected by | What the lane does |
|---|---|---|
| Long | CTRL[0] = 1 (the reset value) | CTLE boosting degeneration on, for the 16 dB channel |
| Short | CTRL[0] = 0 | CTLE sources shorted (0.7 to 0.8 dB of boost), for the 3 dB channel |
| Idle | CTRL[1] = 1, taken in TRACK | rx_en and prop_en low, band and DAC held, the ring and the logic's clock running, lock low |
| Wake | CTRL[1] back to 0 | rx_en high, TRACK after 0.5 us of bias settling, lock again after one complete window |
| Restart | CTRL[2] = 1 (a pulse), from any state | band search from the start, also the way out of FAIL |

STATUS[6:4] holds the state: 0 RESET,
1 SEARCH, 2 FREQ, 3 TRACK, 4 IDLE, 5 WAKE, 6 FAIL.

The integral shift stops at 2; a write of 3 is stored as 2. One vote moves
the ring by about 1.0 to 1.2 ppm at shift 0 (a DAC code is 1.342 to 1.515
counts of 195.3 ppm in the ring bench of the whole run of commit 9cc2393,
schematic, and a vote at shift 0 is 1/256 of a code), and the integral
latency is 112 UI in the model. The boundary runs of section 5 stand for the
stability arithmetic of earlier releases: in the whole run of commit 9cc2393
the loop held at every shift from 0 to 2 with 4.25 GHz placed on a unit
boundary and on a carry of the lower segment, with each crossing's measured
kick in the loop (model bench at tt and logic bench, model with logic).
Their figures are in section 2.

In TRACK the integral can park the DAC at code 0 or 255 with its votes still
pushing outward, for example after a band choice where adjacent bands
overlap thinly. A TRACK window that held the code at an end on every word
with the accumulator at its limit steps the band one towards the push,
loads the DAC with 128 and goes through FREQ to TRACK; a second step waits
until the code is back inside 64 to 191 (rtl/README.md, section 3.3). FREQ
moves the DAC by the count error times 167/256, one code taken as 1.533
counts, the largest nominal DAC step of the segmented DAC in the ring bench
of the whole run of commit 57a4e1f (schematic); with the steered cells the
largest is 1.515 counts (whole run of commit 9cc2393), so a step still never
overshoots on the nominal ring.

## 7. Tools

The project needs ngspice, the ASAP7 models and their OSDI model under
`$PDK_ROOT/asap7`, Python 3.11 with the packages in requirements.txt (cocotb
among them), Icarus Verilog 12 or later for the logic bench, Yosys with
read_slang for `make rtl`, the stock OpenROAD flow under `$FLOW_HOME` with
its ASAP7 platform, OpenROAD and KLayout for the logic's layout, and the
sign-off command `signoff`. .ci/run installs make and iverilog from Debian's
packages when they are absent and stops with a list of whatever else is
missing.
`signoff` judges every row of the specification from the project's benches.
The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failed item stands on signoff/pending with
its reason.
