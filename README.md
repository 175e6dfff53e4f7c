# Vaskor receiver

Vaskor is receiver IP for the retimer in an optical module. It recovers clock
and data from an 8.5 Gb/s NRZ stream with a half-rate bang-bang clock and data
recovery, and deserialises it to a 16-bit word on a 531.25 MHz recovered clock.
The phase detector's UP and DN pulses starve the ring oscillator's stages
directly as the proportional path, while a slow digital integral path drives an
8-bit current DAC and 3-bit switched-capacitor bands. The design is pre-layout
on the ASAP7 predictive FinFET models at 0.7 V, with hand-written SPICE
subcircuits, Python benches and a statistical model, and SystemVerilog logic.
This release holds the analog lane in transistors. The logic, the model and the
flow are not built yet.

## 1. Block diagram

The lane is shown below. Every block named in it is a transistor subcircuit in
circuits/, and the ten leaf blocks are the signed-off cells.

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
```

## 2. Results

Every figure below is from the schematic (transistors with ideal passives and
estimated wire loads), never from an extracted layout, because nothing analog
is drawn on ASAP7. Unless a row says otherwise, it comes from the whole
`signoff run signoff/vaskor.toml` of this release (verdict SIGNOFF OPEN, 1925 s
wall time on 8 cores), and a range gives the worst and best over the corners
that the row names.

| Row | Limit | Result | Corners |
|---|---|---|---|
| PRBS7 errors, long channel (prbs_long_tt, prbs_long) | 0 | 0 of 127 bits compared | all five |
| PRBS7 errors, short channel in short mode (prbs_short) | 0 | 0 of 127 bits compared | all five |
| Sampling-phase pull-in from a 0.1 UI offset, long / short | 0.05 UI or more | 0.076 to 0.110 / 0.076 to 0.134 UI | all five |
| CTLE boost at 4.25 GHz, long mode | 11 dB or more | 13.54 to 15.89 dB | ss_hot, ss_cold |
| CTLE boost at 4.25 GHz, short mode | 2 dB or less | 0.68 to 0.75 dB | ss_hot, ss_cold |
| Sampler resolution of 20 mVppd | 60 ps or less | 25.1 to 28.4 ps | ss_hot, ss_cold |
| Ring lowest frequency | 4.15 GHz or less | 3.154 to 3.956 GHz | all five |
| Ring highest frequency | 4.35 GHz or more | 4.628 to 5.282 GHz | all five |
| Ring cover of 4.15 to 4.35 GHz | 100% | 100% | all five |
| Proportional step, UP / DN | 0.2 to 1% | 0.46 to 0.68% / 0.56 to 0.74% | all five |
| Largest DAC step | 2 counts or less | 1.49 to 1.80 counts | all five |
| Frequency shift with prop_en = 0 and UP asserted | 0.01% or less | 0.00033% at most | all five |
| I to Q skew, duty cycle at the sampler clock pins | 5 ps or less, 47 to 53% | 1.03 ps at most, 48.9 to 49.4% | all five |
| Highest ring frequency, divider errors at it | 7.3 GHz or less, 0 | 5.282 GHz at most, 0 | all five |
| Starts from the latched 1, 0, 1, 0 state that fail | 0 | 0 | all five |
| Analog energy in long mode with clock buffers | 2.5 pJ/bit or less | 0.600 pJ/bit (plan budget 1.71) | tt |

The lane found band 3 and DAC code 80 at tt (4.24967 GHz, -78 ppm), and
codes within ±116 ppm at every corner, from a ring-only sweep refined on the
whole receiver's clock load. The logic and the model are not built yet, so
these codes and the sampling phase do not yet come from the model. The lane
costs about 3.2 CPU seconds a UI. The eye at the CTLE and LA outputs at tt over
the long channel is in doc/plots/eye_tt_long.png, the pull-in of both channels
in doc/plots/pull_in_tt.png, and the loss of both channels in
doc/plots/channel_loss.png. A transistor simulation is silent and short, so
127 error-free bits prove no low error rate.

The rows below are open and stand on signoff/pending with their reasons: the
eye at the CTLE output and the model's agreement with it (ctle_eye, model_eye),
the model's lock and wake times (lock_cold, wake_data, wake_lock), the logic's
bench and reset test (logic_bench, logic_reset), and the flow's slack and
routing (flow_setup, flow_hold, flow_route). The stretch rows sampler_offset and
jtol are not measured yet.

## 3. Blocks

The ten leaf blocks below are the signed-off cells. Parents (ctle, la,
alexander_pd, demux_2to8, divider, ring, clock, vaskor_rx) only instantiate
them. Every resistor and capacitor scales with the corner's res_scale and
cap_scale, and every net carries wire_cap to vss.

| Leaf | Design |
|---|---|
| rx_term | 50 ohm per leg to vtt, 150 fF per leg for pad and ESD |
| ctle_stage | CML pair of 384 slvt fins near weak inversion, 150 ohm loads, 285 ohm and 370 fF between the sources, and a 256-fin switch that shorts them in short mode |
| la_stage | Resistor-loaded CML stage with one 144-fin tail |
| bias | 50 uA reference split into two diodes at equal current density, giving nbias_ctle and nbias_la (gated by rx_en) and a 40 uA nref that stays on |
| sampler | StrongARM latch, two buffer inverters and an SR latch that holds the decision for a clock period |
| cmos_latch | C2MOS latch with a clocked keeper, transparent while clk is high, sized by a parameter |
| pd_xor | Static XOR whose output is held low while en = 0, so prop_en gates the proportional path at its source |
| ring_stage | Pseudo-differential inverter pair (64 fins) with 40-fin cross-coupled keepers, a dummy-inverter load, four 2-fin proportional legs (UP adds pull-down, DN removes a pull-up leg) and 1.9, 3.8 and 7.6 fF band capacitors |
| ring_dac | 8-bit binary-weighted PMOS current source into vring, mirrored from nref, with a fixed floor so that code 0 oscillates |
| clk_buf | AC-coupled input centred on a replica trip point, then a 2, 4, 8, 16-fin inverter chain |

The divider takes each toggle loop's inversion from a pd_xor leaf with b and
en held high, because a divider of non-inverting latches alone can't start from
every power-up state. The alexander_pd parent forms each XOR from its two
retimed samples as soon as both are ready, about 1.4 UI after the later
sampling edge at tt (a design run of alexander_pd alone with ideal four-phase
clocks, schematic).

## 4. Use

Two commands cover the normal flow.

| Command | What it does |
|---|---|
| `make lane` | The transistor lane at tt over the long channel (and the short one), printing bits compared and errors, and writing doc/plots/eye_tt_long.png |
| `make check` | The test command: pytest, then `signoff run signoff/vaskor.toml` whole, then the list of open items in signoff/pending |

Other targets run one bench at one corner (`make ring CORNER=ss_hot`,
`make ctle_ac`, `make sampler`), regenerate the channels (`make channels`), or
rerun the benches with every wire load doubled (`make wireload`, recorded, not
part of CI).

## 5. Tools

The project needs ngspice, the ASAP7 models and their OSDI model under
`$PDK_ROOT/asap7`, Python 3.11 with the packages in requirements.txt, and the
sign-off command `signoff`. `signoff` judges every row of the specification
from the project's benches. The last line of `signoff run` is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item
stands on signoff/pending with its reason.
