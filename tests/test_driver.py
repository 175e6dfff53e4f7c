# ==============================================================================
# tests/test_driver.py   PRBS7 pattern and bench driver tests
# ==============================================================================
import numpy as np
import pytest

from vaskor import driver

from helpers import run_ngspice


# ------------------------------------------------------------------------------
# PRBS7
# ------------------------------------------------------------------------------
def test_prbs7_known_start():
    # b[n] = b[n-6] xor b[n-7] worked by hand from the seven ones before b[0]
    expected = "0000001000001100001010001111"
    assert "".join(map(str, driver.prbs7(len(expected)))) == expected


def test_prbs7_seed_convention():
    # seed 0x01: only b[-1] is one
    expected = "00000110000101"
    assert "".join(map(str, driver.prbs7(len(expected), seed=0x01))) == expected


def test_prbs7_period_and_states():
    bits = driver.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64

    cyclic = bits[:127] + bits[:6]
    states = {tuple(cyclic[i:i + 7]) for i in range(127)}
    assert len(states) == 127
    assert (0,) * 7 not in states


# ------------------------------------------------------------------------------
# Bench driver in ngspice
# ------------------------------------------------------------------------------
START_DELAY = 41.37e-12
IDLE_BITS   = 3
PERIOD      = driver.BIT_PERIOD
PATTERN     = driver.prbs7(127)


def mismatches(received, expected):
    if len(received) != len(expected):
        return max(len(received), len(expected))
    return sum(a != b for a, b in zip(received, expected))


@pytest.fixture(scope="module")
def driver_wave(tmp_path_factory):
    folder = tmp_path_factory.mktemp("driver")
    stop = START_DELAY + (IDLE_BITS + len(PATTERN) + 1) * PERIOD
    deck = "\n".join(
        ["bench driver into a matched load"]
        + driver.driver_lines(PATTERN, start_delay=START_DELAY, outputs=("padp", "padn"),
                              idle_bits=IDLE_BITS)
        + ["vtt vtt 0 dc 0.7",
           "rtp padp vtt 50",
           "rtn padn vtt 50",
           f".tran 0.5p {stop:.6e} 0 0.5p",
           ".control",
           "set wr_singlescale",
           "set wr_vecnames",
           "run",
           "let vd = v(padp) - v(padn)",
           "let vc = (v(padp) + v(padn)) / 2",
           "wrdata out.txt vd vc",
           ".endc",
           ".end", ""])
    data = run_ngspice(deck, folder, min_rows=11)
    return data[:, 0], data[:, 1], data[:, 2]


def interval_start(index):
    return START_DELAY + index * PERIOD


def plateau_samples(time, vd):
    # middle of the flat part of every unit interval from the start delay on
    count = IDLE_BITS + len(PATTERN)
    centres = [interval_start(i) + driver.RAMP_TIME + (PERIOD - driver.RAMP_TIME) / 2
               for i in range(count)]
    return np.interp(centres, time, vd)


def test_driver_swing_and_common_mode(driver_wave):
    time, vd, vc = driver_wave
    levels = plateau_samples(time, vd)[IDLE_BITS:]
    bits = np.array(PATTERN)
    swing = levels[bits == 1].mean() - levels[bits == 0].mean()
    assert swing == pytest.approx(0.600, rel=0.03)
    assert np.all(np.abs(np.abs(levels) - 0.300) < 0.009)
    assert np.all(np.abs(vc - 0.7) < 1e-3)


def test_driver_idle(driver_wave):
    time, vd, _ = driver_wave
    idle = plateau_samples(time, vd)[:IDLE_BITS]
    assert np.all(np.abs(idle) < 1e-3)
    assert np.abs(np.interp(START_DELAY / 2, time, vd)) < 1e-3


def crossing(time, wave, level):
    """First time that wave rises through level, linearly interpolated."""
    above = np.nonzero(wave >= level)[0]
    assert above.size and above[0] > 0
    i = above[0]
    return time[i - 1] + (level - wave[i - 1]) * (time[i] - time[i - 1]) / (wave[i] - wave[i - 1])


def test_driver_edges(driver_wave):
    time, vd, _ = driver_wave
    rises, crossings = [], []
    for index in range(1, len(PATTERN)):
        if PATTERN[index] == PATTERN[index - 1]:
            continue
        start = interval_start(IDLE_BITS + index)
        window = (time >= start - 10e-12) & (time <= start + driver.RAMP_TIME + 10e-12)
        t, v = time[window], vd[window] * (1 if PATTERN[index] else -1)
        low, mid, high = (crossing(t, v, level) for level in (-0.24, 0.0, 0.24))
        rises.append(high - low)
        crossings.append(mid - start)
    assert len(rises) == sum(a != b for a, b in zip(PATTERN, PATTERN[1:]))
    assert np.all(np.abs(np.array(rises) - driver.EDGE_TIME) < 2e-12)
    assert np.all(np.abs(np.array(crossings) - driver.RAMP_TIME / 2) < 0.5e-12)


def test_driver_bits(driver_wave):
    time, vd, _ = driver_wave
    received = [None if abs(v) < 0.05 else int(v > 0) for v in plateau_samples(time, vd)]
    expected = driver.sent_bits(PATTERN, idle_bits=IDLE_BITS)
    assert mismatches(received, expected) == 0

    # the comparison must see a swapped polarity or a dropped bit
    inverted = [None] * IDLE_BITS + [1 - b for b in PATTERN]
    dropped = [None] * IDLE_BITS + PATTERN[:60] + PATTERN[61:] + PATTERN[-1:]
    assert mismatches(received, inverted) == 127
    assert mismatches(received, dropped) > 0


# ------------------------------------------------------------------------------
# Lines and inputs
# ------------------------------------------------------------------------------
def test_pwl_is_compact():
    bits = [0, 0, 0, 1, 1, 0, 1, 1, 1, 1]
    lines = driver.driver_lines(bits, start_delay=1e-9)
    positive = " ".join(lines[1:lines.index(next(l for l in lines if l.startswith("rdrvp")))])
    points = positive.split("PWL(")[1].replace("+", " ").replace(")", " ").split()
    # idle point, then a pair for the idle exit and for each of three transitions
    assert len(points) == 2 * (1 + 2 * 4)
    assert points[0] == "0.0000p"


def test_pwl_without_start_delay():
    lines = driver.driver_lines([1, 0], start_delay=0.0)
    assert lines[2].split()[1:5] == ["0.0000p", "+0.000", "25.0000p", "+0.300"]


def test_sent_bits():
    assert driver.sent_bits([1, 0, 1], idle_bits=2) == [None, None, 1, 0, 1]


@pytest.mark.parametrize("bits", [[0, 2, 1], [0, 0.5], "0101", [], [1, None], [True, False]])
def test_bad_bits(bits):
    with pytest.raises(ValueError):
        driver.driver_lines(bits)
    with pytest.raises(ValueError):
        driver.sent_bits(bits)


@pytest.mark.parametrize("arguments", [
    {"bit_period": -117e-12},
    {"bit_period": 0.0},
    {"bit_period": 20e-12},
    {"bit_period": float("nan")},
    {"start_delay": -1e-12},
    {"start_delay": float("inf")},
    {"idle_bits": -1},
    {"idle_bits": 1.5},
    {"outputs": ("padp", "padp")},
    {"outputs": ("padp",)},
    {"outputs": ("pad p", "padn")},
    {"outputs": ("padp", "0")},
    {"name": "drv 1"},
])
def test_bad_arguments(arguments):
    with pytest.raises(ValueError):
        driver.driver_lines([0, 1, 1, 0], **arguments)


@pytest.mark.parametrize("count, seed", [(-1, 0x7F), (10, 0), (10, 0x80), (10, 1.0), (2.5, 0x7F)])
def test_bad_prbs7(count, seed):
    with pytest.raises(ValueError):
        driver.prbs7(count, seed=seed)
