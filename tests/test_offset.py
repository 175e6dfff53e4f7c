# ==============================================================================
# tests/test_offset.py   Offset bisection, reads and spread over seeds
# ==============================================================================
import numpy
import pytest

from vaskor import offset
from vaskor.bench import BenchError

LOW, HIGH, STEPS = -40e-3, 40e-3, 11


class Comparator:
    """Known offsets, output high above them; counts its runs."""

    def __init__(self, thresholds):
        self.thresholds = thresholds
        self.runs = []

    def __call__(self, levels):
        self.runs.append(dict(levels))
        return {seed: level > self.thresholds[seed] for seed, level in levels.items()}


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------
def test_bisection_finds_offsets_of_both_signs():
    truth = {0: 12.345e-3, 1: -7.891e-3, 2: 0.4e-3, 3: -33.3e-3}
    comparator = Comparator(truth)
    found, resolution = offset.bisect(comparator, truth, LOW, HIGH, STEPS)
    assert resolution == pytest.approx(80e-3 / 2 ** STEPS)
    assert resolution < 0.05e-3
    for seed, value in truth.items():
        assert abs(found[seed] - value) <= resolution / 2
    assert len(comparator.runs) == STEPS


def test_an_offset_in_the_last_step_at_an_end_reads_that_end():
    truth = {0: 39.99e-3, 1: -39.99e-3, 2: 1e-3}
    comparator = Comparator(truth)
    found, resolution = offset.bisect(comparator, truth, LOW, HIGH, STEPS)
    assert comparator.runs[STEPS:] == [{1: LOW}, {0: HIGH}]
    for seed, value in truth.items():
        assert abs(found[seed] - value) <= resolution / 2


@pytest.mark.parametrize("truth", [
    {0: 1e-3, 1: 45e-3},
    {0: -52e-3, 1: 1e-3},
])
def test_an_offset_outside_the_bracket_fails(truth):
    with pytest.raises(offset.OffsetError, match=r"seeds \[\d\]"):
        offset.bisect(Comparator(truth), truth, LOW, HIGH, STEPS)


@pytest.mark.parametrize("decide", [
    lambda levels: {seed: level < 5e-3 for seed, level in levels.items()},
    lambda levels: {seed: True for seed in levels},
    lambda levels: {seed: False for seed in levels},
])
def test_an_output_that_never_turns_from_0_to_1_fails(decide):
    with pytest.raises(BenchError, match="both ends"):
        offset.bisect(decide, [0, 1], LOW, HIGH, STEPS)


@pytest.mark.parametrize("answer", [
    lambda levels: {seed: True for seed in list(levels)[1:]},
    lambda levels: {**{seed: True for seed in levels}, 99: True},
    lambda levels: {seed: 1.0 for seed in levels},
    lambda levels: {seed: None for seed in levels},
    lambda levels: [True for _ in levels],
])
def test_a_missing_extra_or_garbled_decision_fails(answer):
    with pytest.raises(offset.OffsetError, match="decisions"):
        offset.bisect(answer, [0, 1, 2], LOW, HIGH, STEPS)


@pytest.mark.parametrize("seeds, low, high, steps", [
    ([], LOW, HIGH, STEPS),
    ([0, 0], LOW, HIGH, STEPS),
    ([0], HIGH, LOW, STEPS),
    ([0], LOW, float("nan"), STEPS),
    ([0], LOW, HIGH, 0),
    ([0], LOW, HIGH, 2.0),
])
def test_bad_bisection_settings_fail(seeds, low, high, steps):
    with pytest.raises(offset.OffsetError):
        offset.bisect(Comparator({0: 0.0}), seeds, low, high, steps)


# ------------------------------------------------------------------------------
# Reads
# ------------------------------------------------------------------------------
def test_split_and_clock_edge_of_known_ramps():
    t = numpy.linspace(0, 100e-12, 101)
    clk = numpy.clip((t - 30e-12) / 10e-12, 0, 1) * 0.7
    assert offset.clock_edge(t, clk, 0.7, 0.0) == pytest.approx(35e-12)
    outp = numpy.clip((t - 50e-12) / 20e-12, 0, 1) * 0.7
    outn = 0.7 - outp
    assert offset.split(t, outp, outn, 55e-12) == pytest.approx(-0.35)
    assert offset.split(t, outn, outp, 65e-12) == pytest.approx(-0.35)
    assert offset.split(t, outp, outn, 80e-12) == pytest.approx(0.7)


def test_reads_outside_the_run_or_of_bad_waves_fail():
    t = numpy.linspace(0, 100e-12, 101)
    flat = numpy.zeros_like(t)
    with pytest.raises(offset.OffsetError, match="does not rise"):
        offset.clock_edge(t, flat, 0.7, 0.0)
    with pytest.raises(offset.OffsetError, match="outside the run"):
        offset.split(t, flat, flat, 101e-12)
    with pytest.raises(offset.OffsetError, match="matching"):
        offset.split(t, flat[:-1], flat, 50e-12)
    broken = flat.copy()
    broken[40] = numpy.nan
    with pytest.raises(offset.OffsetError, match="not finite"):
        offset.split(t, broken, flat, 50e-12)


def test_corners_keep_a_ramp_within_tolerance():
    t = numpy.linspace(0, 100e-12, 201)
    v = numpy.clip((t - 40e-12) / 8e-12, 0, 1) * 0.7 + 1e-4 * numpy.sin(t / 3e-12)
    kept = offset.corners(t, v, 2e-3)
    assert kept[0] == 0 and kept[-1] == t.size - 1
    assert len(kept) < 20
    rebuilt = numpy.interp(t, t[kept], v[kept])
    assert numpy.max(numpy.abs(rebuilt - v)) <= 2e-3


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0], [0.0]),
    ([0.0, 1.0], [0.0, float("nan")]),
])
def test_corners_of_bad_waves_fail(t, v):
    with pytest.raises(offset.OffsetError):
        offset.corners(t, v, 1e-3)


# ------------------------------------------------------------------------------
# Spread
# ------------------------------------------------------------------------------
def test_summary_of_known_offsets():
    mean, sigma, worst, value = offset.summary({0: 1e-3, 1: 3e-3})
    assert mean == pytest.approx(2e-3)
    assert sigma == pytest.approx(2 ** 0.5 * 1e-3)
    assert (worst, value) == (1, pytest.approx(3e-3))


@pytest.mark.parametrize("offsets", [
    {0: 1e-3, 1: -5e-3, 2: 4e-3},
    {2: 4e-3, 1: -5e-3, 0: 1e-3},
])
def test_summary_picks_the_largest_offset_in_either_order(offsets):
    mean, sigma, worst, value = offset.summary(offsets)
    assert (worst, value) == (1, pytest.approx(-5e-3))
    assert sigma == pytest.approx(numpy.std([1e-3, -5e-3, 4e-3], ddof=1))


@pytest.mark.parametrize("offsets", [{0: 1e-3}, {0: 1e-3, 1: float("nan")}, [1e-3, 2e-3]])
def test_summary_of_too_few_or_bad_offsets_fails(offsets):
    with pytest.raises(offset.OffsetError):
        offset.summary(offsets)
