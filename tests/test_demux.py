# ==============================================================================
# tests/test_demux.py   Divider ratio and 2:8 demultiplexer bit order
# ==============================================================================
import os
import pathlib

import numpy as np

from vaskor import measure, spice

ROOT    = pathlib.Path(__file__).resolve().parent.parent
PDK     = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
MODELS  = PDK / "models" / "ngspice" / "7nm_TT.pm"
VDD     = 0.7

RING_NOMINAL  = 4.25e9
RING_HIGHEST  = 7.3e9
EDGE          = 20e-12
CLOCK_START   = 100e-12
STEP          = 1e-12

# The stream source changes 15 ps after the middle of each ci rising edge,
# like the retiming latches that feed the demux in the lane.
DATA_DELAY    = 15e-12

# The word sampled at a ck_hw rising edge starts with in0 launched by the
# latest ci rising edge at least 6.5 ci periods earlier (1.53 ns at 4.25 GHz).
# The divider's own delay, under half a period, comes on top of that.
LATENCY_PERIODS = 6.5

WORDS_CHECKED   = 4

# Serial bits, in0 of each pair first. In any four consecutive words that start
# within the first eight pairs, no two outputs carry the same four bits, so a
# swap of any two outputs fails the comparison.
PATTERN = 0x3AEA6569A59F477E


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def header(title, frequency):
    period = 1 / frequency
    high = period / 2 - EDGE
    return [title,
            f".param vdd={VDD} res_scale=1 cap_scale=1 wire_cap=0.15f",
            f".include {MODELS}",
            f".include {ROOT / 'circuits' / 'cmos_latch.sp'}",
            f".include {ROOT / 'circuits' / 'pd_xor.sp'}",
            f".include {ROOT / 'circuits' / 'divider.sp'}",
            "vdd vdd 0 {vdd}",
            f"vci  ci_s  0 pulse(0 {{vdd}} {CLOCK_START} {EDGE} {EDGE} {high} {period})",
            f"vcib cib_s 0 pulse({{vdd}} 0 {CLOCK_START} {EDGE} {EDGE} {high} {period})",
            "rci  ci_s  ci  50",
            "rcib cib_s cib 50",
            "xdivider ci cib ck2 ck2b ck_hw ck_hwb vdd 0 divider",
            "cw_ci     ci     0 {wire_cap}",
            "cw_cib    cib    0 {wire_cap}",
            "cw_ck2    ck2    0 {wire_cap}",
            "cw_ck2b   ck2b   0 {wire_cap}",
            "cw_ck_hw  ck_hw  0 {wire_cap}",
            "cw_ck_hwb ck_hwb 0 {wire_cap}"]


def stream_source(name, bits, period):
    """PWL source whose bit k is launched by the k-th ci rising edge."""
    points = [(0.0, bits[0])]
    for k in range(1, len(bits)):
        start = CLOCK_START + EDGE / 2 + k * period + DATA_DELAY
        points += [(start, bits[k - 1]), (start + EDGE, bits[k])]
    text = " ".join(f"{time:.5e} {VDD * bit:g}" for time, bit in points)
    return [f"v{name} {name}_s 0 pwl({text})",
            f"r{name} {name}_s {name} 100",
            f"cw_{name} {name} 0 {{wire_cap}}"]


def footer(stop, saved):
    return [f".tran {STEP} {stop} 0 {STEP}",
            ".control",
            "run",
            f"write run.raw time {' '.join(f'v({name})' for name in saved)}",
            ".endc",
            ".end"]


def run(deck_lines, folder):
    spice.run("\n".join(deck_lines) + "\n", folder, "bench")
    return spice.read_raw(folder / "run.raw")


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
def edges_per_period(t, fast, slow, level=VDD / 2):
    """Rising edges of fast inside each whole period of slow."""
    fast_edges = measure.crossings(t, fast, level, "rise")
    slow_edges = measure.crossings(t, slow, level, "rise")
    return [int(np.sum((fast_edges > start) & (fast_edges <= stop)))
            for start, stop in zip(slow_edges[:-1], slow_edges[1:])]


def complementary(t, true, complement, level=VDD / 2):
    """True where complement sits on the other side of level in every true half period."""
    edges = measure.crossings(t, true, level, "both")
    middles = (edges[:-1] + edges[1:]) / 2
    return bool(np.all(measure.sample(t, true, middles, level)
                       != measure.sample(t, complement, middles, level)))


def expected_word(serial, ci_edges, sample_time, period):
    launched = ci_edges[ci_edges <= sample_time - LATENCY_PERIODS * period]
    if launched.size == 0:
        return None
    first = 2 * (launched.size - 1)
    return list(serial[first:first + 8])


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
def test_demux_bit_order_at_nominal_rate(tmp_path):
    period = 1 / RING_NOMINAL
    serial = np.array([int(bit) for bit in f"{PATTERN:064b}"])
    in0, in1 = serial[0::2], serial[1::2]
    outputs = [f"out{i}" for i in range(8)]

    lines = header("divider and demux_2to8 at 4.25 GHz", RING_NOMINAL)
    lines.append(f".include {ROOT / 'circuits' / 'demux_2to8.sp'}")
    lines += stream_source("in0", in0, period)
    lines += stream_source("in1", in1, period)
    lines.append("xdemux in0 in1 ci cib ck2 ck2b ck_hw ck_hwb "
                 + " ".join(outputs) + " vdd 0 demux_2to8")
    lines += [f"cl_{name} {name} 0 0.5f" for name in outputs]
    stop = CLOCK_START + (LATENCY_PERIODS + 1 + 4 * WORDS_CHECKED) * period
    lines += footer(stop, ["ci", "ck2", "ck2b", "ck_hw", "ck_hwb"] + outputs)
    wave = run(lines, tmp_path)
    t = wave["time"]

    # divide ratios
    assert set(edges_per_period(t, wave["v(ci)"], wave["v(ck_hw)"])) == {4}
    assert set(edges_per_period(t, wave["v(ci)"], wave["v(ck2)"])) == {2}
    assert complementary(t, wave["v(ck_hw)"], wave["v(ck_hwb)"])
    assert complementary(t, wave["v(ck2)"], wave["v(ck2b)"])

    # words at ck_hw rising edges
    ci_edges = measure.crossings(t, wave["v(ci)"], VDD / 2, "rise")
    words = []
    for edge in measure.crossings(t, wave["v(ck_hw)"], VDD / 2, "rise"):
        expected = expected_word(serial, ci_edges, edge, period)
        if expected is None:
            continue
        word = [int(measure.sample(t, wave[f"v({name})"], [edge], VDD / 2)[0])
                for name in outputs]
        assert word == expected, f"word at {edge * 1e9:.3f} ns"
        words.append(word)
    assert len(words) >= WORDS_CHECKED
    assert len({tuple(column) for column in np.array(words).T}) == 8


def test_divider_at_highest_ring_frequency(tmp_path):
    period = 1 / RING_HIGHEST
    lines = header("divider at 7.3 GHz", RING_HIGHEST)
    stop = CLOCK_START + 4 * 10 * period
    lines += footer(stop, ["ci", "ck2", "ck2b", "ck_hw", "ck_hwb"])
    wave = run(lines, tmp_path)
    t = wave["time"]

    counts = edges_per_period(t, wave["v(ci)"], wave["v(ck_hw)"])
    assert len(counts) >= 8
    assert set(counts) == {4}
    assert complementary(t, wave["v(ck_hw)"], wave["v(ck_hwb)"])
    assert complementary(t, wave["v(ck2)"], wave["v(ck2b)"])
