# ==============================================================================
# tests/test_measure.py   Known-answer tests of vaskor.measure
# ==============================================================================

import numpy
import pytest

from vaskor import measure

PERIOD = 235.3e-12
UI = PERIOD / 2


def prbs7(count, seed=0x7F):
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return numpy.array(bits, dtype=numpy.int8)


def clock(period, high_fraction, rise, fall, cycles, delay=0.0, step=0.5e-12):
    """Trapezoid clock from 0 to 1 whose rising ramp starts at delay + k * period."""
    corners_t = []
    corners_v = []
    for k in range(-1, cycles + 1):
        start = delay + k * period
        corners_t += [start, start + rise, start + high_fraction * period,
                      start + high_fraction * period + fall]
        corners_v += [0.0, 1.0, 1.0, 0.0]
    t = numpy.arange(0.0, cycles * period, step)
    return t, numpy.interp(t, corners_t, corners_v)


# ------------------------------------------------------------------------------
# Edges and clocks
# ------------------------------------------------------------------------------

def test_crossings_of_a_ramp_clock():
    t, v = clock(1e-9, 0.5, 20e-12, 40e-12, 5, delay=0.1e-9, step=7e-12)
    rises = measure.crossings(t, v, 0.5, "rise")
    falls = measure.crossings(t, v, 0.5, "fall")
    both = measure.crossings(t, v, 0.5, "both")

    expected_rises = 0.1e-9 + 10e-12 + numpy.arange(5) * 1e-9
    expected_falls = 0.1e-9 + 0.5e-9 + 20e-12 + numpy.arange(5) * 1e-9
    assert rises == pytest.approx(expected_rises, abs=1e-16)
    assert falls == pytest.approx(expected_falls, abs=1e-16)
    assert both == pytest.approx(numpy.sort(numpy.concatenate([rises, falls])), abs=1e-16)


def test_crossings_of_a_sine_off_center():
    frequency = 1e9
    t = numpy.linspace(0, 3e-9, 3001)
    v = numpy.sin(2 * numpy.pi * frequency * t)
    rises = measure.crossings(t, v, 0.5, "rise")
    assert rises == pytest.approx(numpy.arange(3) * 1e-9 + 1e-9 / 12, abs=2e-14)


@pytest.mark.parametrize("t, v, level, direction", [
    ([0, 1, 2], [0, 1, 0], 0.5, "up"),
    ([0, 2, 1], [0, 1, 0], 0.5, "rise"),
    ([0, 1, 1], [0, 1, 0], 0.5, "rise"),
    ([0, 1, 2], [0, 1], 0.5, "rise"),
    ([0, 1, 2], [0, numpy.nan, 0], 0.5, "rise"),
    ([0, 1, 2], [0, 1, 0], numpy.inf, "rise"),
    ([0], [0], 0.5, "rise"),
    ([0, 1, 2], ["a", "b", "c"], 0.5, "rise"),
])
def test_crossings_reject_garbled_input(t, v, level, direction):
    with pytest.raises(ValueError):
        measure.crossings(t, v, level, direction)


def test_frequency_and_duty_cycle():
    t, v = clock(PERIOD, 0.3, 10e-12, 10e-12, 12)
    assert measure.frequency(t, v, 0.5) == pytest.approx(1 / PERIOD, rel=1e-6)
    assert measure.duty_cycle(t, v, 0.5) == pytest.approx(30.0, abs=0.01)
    assert measure.duty_cycle(t, 1 - v, 0.5) == pytest.approx(70.0, abs=0.01)


def test_frequency_needs_three_periods_after_skip():
    t, v = clock(PERIOD, 0.5, 10e-12, 10e-12, 12)
    window = t < 4.5 * PERIOD
    assert measure.frequency(t[window], v[window], 0.5, skip=1) == pytest.approx(
        1 / PERIOD, rel=1e-6)
    with pytest.raises(ValueError):
        measure.frequency(t[window], v[window], 0.5, skip=2)
    with pytest.raises(ValueError):
        measure.frequency(t, numpy.zeros_like(t), 0.5)


@pytest.mark.parametrize("start, level", [(6.7, 1.0), (6.2, 0.0)])
def test_clock_glitch_is_rejected(start, level):
    t, v = clock(PERIOD, 0.5, 10e-12, 10e-12, 12)
    glitch = (t > start * PERIOD) & (t < (start + 0.1) * PERIOD)
    v[glitch] = level
    with pytest.raises(ValueError):
        measure.duty_cycle(t, v, 0.5)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.5)


@pytest.mark.parametrize("lag, nominal, expected", [
    (60e-12, PERIOD / 4, 60e-12 - PERIOD / 4),
    (55e-12, PERIOD / 4, 55e-12 - PERIOD / 4),
])
def test_skew_is_signed(lag, nominal, expected):
    t, a = clock(PERIOD, 0.5, 15e-12, 15e-12, 12)
    _, b = clock(PERIOD, 0.5, 15e-12, 15e-12, 12, delay=lag)
    assert measure.skew(t, a, b, 0.5, nominal) == pytest.approx(expected, abs=1e-15)


def test_skew_rejects_missing_edges():
    t, a = clock(PERIOD, 0.5, 15e-12, 15e-12, 12)
    with pytest.raises(ValueError):
        measure.skew(t, a, numpy.zeros_like(a), 0.5, 0.0)
    with pytest.raises(ValueError):
        measure.skew(t, a, a[:-1], 0.5, 0.0)


def test_edge_time_rise_and_fall():
    t, v = clock(PERIOD, 0.5, 25e-12, 50e-12, 10)
    assert measure.edge_time(t, v, 0.1, 0.9, "rise") == pytest.approx(20e-12, abs=1e-15)
    assert measure.edge_time(t, v, 0.1, 0.9, "fall") == pytest.approx(40e-12, abs=1e-15)
    with pytest.raises(ValueError):
        measure.edge_time(t, v, 0.9, 0.1, "rise")


def test_edge_time_rejects_a_runt():
    t, v = clock(PERIOD, 0.5, 25e-12, 25e-12, 10)
    runt = (t > 5 * PERIOD - 20e-12) & (t < 6 * PERIOD)
    v[runt] = numpy.minimum(v[runt], 0.5)
    with pytest.raises(ValueError):
        measure.edge_time(t, v, 0.1, 0.9, "rise")


# ------------------------------------------------------------------------------
# Sampling and bit comparison
# ------------------------------------------------------------------------------

def test_sample_against_a_ramp():
    t = numpy.array([0.0, 0.3e-9, 1e-9])
    v = numpy.array([0.0, 0.3, 1.0])
    bits = measure.sample(t, v, [0.2e-9, 0.6e-9, 0.49e-9, 0.51e-9], 0.5)
    assert bits.tolist() == [0, 1, 0, 1]
    with pytest.raises(ValueError):
        measure.sample(t, v, [1.1e-9], 0.5)
    with pytest.raises(ValueError):
        measure.sample(t, v, [numpy.nan], 0.5)


def test_compare_bits_finds_the_lag_and_errors():
    sent = prbs7(200)
    received = numpy.concatenate([[1, 0, 1, 1, 0], sent])
    received[40] ^= 1
    received[90] ^= 1
    errors, compared, delay = measure.compare_bits(sent, received, 10)
    assert (errors, compared, delay) == (2, 200, 5)


@pytest.mark.parametrize("flipped, expected", [(5, 7), (205, 3)])
def test_compare_bits_picks_the_fewest_errors(flipped, expected):
    sent = numpy.tile([1, 1, 0, 0], 50)

    # A pattern of period 4 matches at lags 3 and 7 alike, except for the bits
    # that only one of the two overlaps covers.
    received = numpy.concatenate([numpy.zeros(3, dtype=int), sent, sent[:4]])
    received[flipped] ^= 1
    errors, compared, delay = measure.compare_bits(sent, received, 8)
    assert (errors, compared, delay) == (0, 200, expected)


def test_compare_bits_tie_takes_the_smallest_delay():
    errors, compared, delay = measure.compare_bits(numpy.zeros(150), numpy.zeros(150), 5)
    assert (errors, compared, delay) == (0, 150, 0)


def test_compare_bits_never_searches_polarity():
    sent = prbs7(254)
    errors, compared, delay = measure.compare_bits(sent, 1 - sent, 4)
    assert errors > 100
    assert compared >= 250


@pytest.mark.parametrize("sent, received", [
    (numpy.zeros(200), numpy.zeros(130)),
    (numpy.full(200, 2), numpy.zeros(200)),
    (numpy.zeros(200), numpy.full(200, 0.5)),
    (numpy.zeros(200), numpy.full(200, numpy.nan)),
    ([], numpy.zeros(200)),
])
def test_compare_bits_rejects_short_or_garbled_input(sent, received):
    with pytest.raises(ValueError):
        measure.compare_bits(sent, received, 4)


def test_edge_violations():
    data = [0, 0, 1, 1, 0]
    assert measure.edge_violations(data, [0, 1, 1, 0]) == 0
    assert measure.edge_violations(data, [0, 0, 1, 1]) == 0
    assert measure.edge_violations(data, [1, 1, 0, 0]) == 2
    assert measure.edge_violations(data, [0, 1, 1, 0, 1]) == 0


def test_edge_word_one_position_early_is_caught():
    data = prbs7(127)

    # Edge samples of a clean NRZ stream, then the same stream one position early
    edge = data[1:].copy()
    assert measure.edge_violations(data, edge) == 0
    early = numpy.concatenate([edge[1:], [0]])
    assert measure.edge_violations(data, early) > 20


def test_edge_violations_reject_garbled_input():
    with pytest.raises(ValueError):
        measure.edge_violations([0, 1, 1], [0])
    with pytest.raises(ValueError):
        measure.edge_violations([0, 1, 1], [0, 3])
    with pytest.raises(ValueError):
        measure.edge_violations([1], [])


# ------------------------------------------------------------------------------
# Eye and pulse response
# ------------------------------------------------------------------------------

def nrz(bits, main, post, delay, phase, amplitude=0.1, seed=1):
    """Waveform linear between bit centres, with one post-cursor, on a ragged grid."""
    symbols = 2.0 * bits - 1
    levels = amplitude * (main * symbols + post * numpy.concatenate([[-1], symbols[:-1]]))
    centres = (numpy.arange(bits.size) + delay + phase) * UI
    extra = numpy.random.default_rng(seed).uniform(0, centres[-1] + UI, 5 * bits.size)
    t = numpy.unique(numpy.concatenate([[0.0], centres, extra, [centres[-1] + UI]]))
    return t, numpy.interp(t, centres, levels)


@pytest.mark.parametrize("delay, phase", [(3, 0.5), (5, 0.75), (0, 0.25)])
def test_eye_height_clean(delay, phase):
    bits = prbs7(254)
    t, v = nrz(bits, 1.0, 0.0, delay, phase)
    height, found_phase, found_delay = measure.eye_height(t, v, UI, bits, 0.0,
                                                          max_delay=8)
    assert height == pytest.approx(0.2, abs=1e-9)
    assert found_phase == pytest.approx(phase)
    assert found_delay == delay


@pytest.mark.parametrize("main, post, delay", [(1.5, 1.0, 3), (1.0, 1.5, 4)])
def test_eye_height_takes_the_larger_cursor(main, post, delay):
    bits = prbs7(254)
    t, v = nrz(bits, main, post, 3, 0.5)
    height, phase, found_delay = measure.eye_height(t, v, UI, bits, 0.0, max_delay=8)
    assert height == pytest.approx(0.1, abs=1e-9)
    assert phase == pytest.approx(0.5)
    assert found_delay == delay


def test_eye_height_closed_eye_is_negative():
    bits = prbs7(254)
    t, v = nrz(bits, 1.0, 1.0, 3, 0.5)
    noise = numpy.random.default_rng(7).normal(0, 0.01, v.size)
    height, _, _ = measure.eye_height(t, v + noise, UI, bits, 0.0, max_delay=0,
                                      phases=8)
    shifted, _, _ = measure.eye_height(t, v, UI, prbs7(254, seed=0x15), 0.0,
                                       max_delay=0, phases=8)
    assert height < 0
    assert shifted < -0.1


def test_eye_height_rejects_short_or_garbled_input():
    bits = prbs7(254)
    t, v = nrz(bits, 1.0, 0.0, 3, 0.5)
    with pytest.raises(ValueError):
        measure.eye_height(t, v, UI, bits[:100], 0.0, max_delay=4)
    with pytest.raises(ValueError):
        measure.eye_height(t[:300], v[:300], UI, bits, 0.0, max_delay=4)
    with pytest.raises(ValueError):
        measure.eye_height(t, v, -UI, bits, 0.0)
    with pytest.raises(ValueError):
        measure.eye_height(t, v, UI, numpy.zeros(254), 0.0)


@pytest.mark.parametrize("first, second", [(0.1, 0.05), (0.05, 0.1)])
def test_pulse_response_peak(first, second):
    t = numpy.linspace(0, 1e-9, 1001)
    v = (first * numpy.exp(-((t - 300e-12) / 30e-12) ** 2)
         + second * numpy.exp(-((t - 600e-12) / 30e-12) ** 2)
         - 0.2 * numpy.exp(-((t - 100e-12) / 30e-12) ** 2))
    time, value = measure.pulse_response_peak(t, v)
    assert value == pytest.approx(max(first, second), rel=1e-6)
    assert time == pytest.approx(300e-12 if first > second else 600e-12, abs=1e-15)
    with pytest.raises(ValueError):
        measure.pulse_response_peak(t, v[:-1])


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------

def test_energy_per_bit_of_a_ramp():
    t = numpy.linspace(0, 10e-9, 11)
    current = numpy.linspace(-10e-3, -30e-3, 11)
    energy = measure.energy_pj_per_bit(t, current, 0.7, 2.5e-9, 7.5e-9, 8.5e9)
    assert energy == pytest.approx(0.7 * 20e-3 / 8.5e9 * 1e12, rel=1e-12)


def test_energy_per_bit_with_ripple():
    t = numpy.linspace(0, 20e-9, 20001)
    current = -20.7e-3 + 5e-3 * numpy.sin(2 * numpy.pi * 1e9 * t)
    energy = measure.energy_pj_per_bit(t, current, 0.7, 2e-9, 18e-9, 8.5e9)
    assert energy == pytest.approx(0.7 * 20.7e-3 / 8.5e9 * 1e12, rel=1e-6)


@pytest.mark.parametrize("current, start, stop", [
    (+20e-3, 1e-9, 9e-9),
    (-20e-3, 9e-9, 1e-9),
    (-20e-3, 1e-9, 11e-9),
    (numpy.nan, 1e-9, 9e-9),
])
def test_energy_per_bit_rejects_wiring_faults_and_bad_windows(current, start, stop):
    t = numpy.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(t, numpy.full(11, current), 0.7, start, stop, 8.5e9)
