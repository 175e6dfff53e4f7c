# ==============================================================================
# tests/test_ring.py   Ring measures and code search without ngspice
# ==============================================================================
import numpy
import pytest

from vaskor import ring

GHZ        = 1e9
WINDOW     = (4.15e9, 4.35e9)
STEP       = 0.5e-12
F0         = 4.6e9
BAND_STEP  = 0.07
CODE_STEP  = 0.0004


# ------------------------------------------------------------------------------
# Band cover
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("ranges, expected", [
    ([(4.0, 4.2), (4.25, 4.5)], 75.0),
    ([(4.25, 4.5), (4.0, 4.2)], 75.0),
    ([(4.1, 4.3), (4.2, 4.4)], 100.0),
    ([(4.1, 4.4), (4.2, 4.25)], 100.0),
    ([(4.2, 4.25), (4.1, 4.4)], 100.0),
    ([(4.2, 4.3)], 50.0),
    ([(3.0, 3.5), (4.2, 4.3)], 50.0),
    ([(4.0, 4.16), (4.34, 4.6)], 10.0),
    ([], 0.0),
])
def test_cover_percent(ranges, expected):
    ranges = [(low * GHZ, high * GHZ) for low, high in ranges]
    assert ring.cover_percent(ranges, *WINDOW) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("ranges", [
    [(4.0, 4.3), (4.4, 5.0)],
    [(4.4, 5.0), (4.0, 4.3)],
])
def test_cover_percent_ignores_a_band_above_the_window(ranges):
    ranges = [(low * GHZ, high * GHZ) for low, high in ranges]
    assert ring.cover_percent(ranges, *WINDOW) == pytest.approx(75.0, abs=1e-9)


def test_cover_percent_rejects_an_empty_window():
    with pytest.raises(ValueError):
        ring.cover_percent([(4.0e9, 4.5e9)], 4.35e9, 4.15e9)
    with pytest.raises(ValueError):
        ring.cover_percent([(4.0e9, 4.5e9)], 4.25e9, 4.25e9)
    with pytest.raises(ValueError):
        ring.cover_percent([(4.0e9, 4.5e9)], numpy.nan, 4.35e9)


def test_cover_percent_rejects_a_reversed_range():
    with pytest.raises(ValueError):
        ring.cover_percent([(4.3e9, 4.2e9)], *WINDOW)


# ------------------------------------------------------------------------------
# Differential frequency
# ------------------------------------------------------------------------------
def ring_wave(early_hz, late_hz, settle, stop, swing=0.2, common=0.35):
    """ri and rib in antiphase, at early_hz before settle and late_hz after it."""
    t = numpy.arange(0.0, stop, STEP)
    phase = 2 * numpy.pi * numpy.where(t < settle, early_hz * t,
                                       early_hz * settle + late_hz * (t - settle))
    ripple = 0.05 * numpy.sin(2 * numpy.pi * 9.1e9 * t)
    return {
        "time": t,
        "v(ri)": common + ripple + swing * numpy.sin(phase),
        "v(rib)": common + ripple - swing * numpy.sin(phase),
        "v(vring)": numpy.full(t.size, 0.5),
    }


def test_differential_frequency_after_settle():
    stop = ring.SETTLE_TIME + (ring.PERIODS + 2) / ring.NOMINAL_HZ
    wave = ring_wave(2.9e9, 4.25e9, ring.SETTLE_TIME, stop)
    assert ring.differential_frequency(wave) == pytest.approx(4.25e9, rel=1e-5)


def test_differential_frequency_with_its_own_settle_and_nodes():
    wave = ring_wave(6.1e9, 3.7e9, 1.5e-9, 4e-9)
    wave["v(rq)"], wave["v(rqb)"] = wave.pop("v(ri)"), wave.pop("v(rib)")
    frequency = ring.differential_frequency(wave, "v(rq)", "v(rqb)", settle=1.5e-9)
    assert frequency == pytest.approx(3.7e9, rel=1e-5)


def test_differential_frequency_rejects_missing_or_flat_waves():
    wave = ring_wave(4.25e9, 4.25e9, 1e-9, 3e-9)
    with pytest.raises(ValueError):
        ring.differential_frequency(dict(wave, **{"v(rib)": wave["v(ri)"]}))
    with pytest.raises(ValueError):
        ring.differential_frequency(wave, settle=5e-9)
    with pytest.raises(KeyError):
        ring.differential_frequency({"time": wave["time"], "v(ri)": wave["v(ri)"]})


# ------------------------------------------------------------------------------
# Full-swing cycles
# ------------------------------------------------------------------------------
def swing_wave(low, high, supply, frequency=1e9, stop=10e-9):
    """Node ri as a sine between low and high, in V, with vring at supply."""
    t = numpy.arange(0.0, stop, STEP)
    middle, amplitude = (high + low) / 2, (high - low) / 2
    return {
        "time": t,
        "v(ri)": middle + amplitude * numpy.sin(2 * numpy.pi * frequency * t),
        "v(vring)": supply + 0.01 * numpy.sin(2 * numpy.pi * 3.3e9 * t),
    }


def test_full_swing_cycles_counts_falls_then_rises():
    # At 2 ns the sine is rising through mid-swing, so its first rise through
    # 80% after that has no fall before it and is not counted.
    wave = swing_wave(0.0, 0.5, 0.5)
    assert ring.full_swing_cycles(wave) == 7
    assert ring.full_swing_cycles(wave, after=2.5e-9) == 7
    assert ring.full_swing_cycles(wave, after=6.0e-9) == 3


def test_full_swing_cycles_of_another_node():
    wave = swing_wave(0.0, 0.5, 0.5, frequency=4.25e9, stop=4e-9)
    wave["v(rq)"] = wave["v(ri)"]
    wave["v(ri)"] = numpy.full(wave["time"].size, 0.25)
    assert ring.full_swing_cycles(wave, node="v(rq)") == 8
    assert ring.full_swing_cycles(wave) == 0


@pytest.mark.parametrize("low, high, supply", [
    (0.15, 0.35, 0.5),
    (0.0, 0.5, 1.0),
    (0.0, 0.35, 0.5),
    (0.15, 0.5, 0.5),
])
def test_full_swing_cycles_ignore_a_small_swing(low, high, supply):
    assert ring.full_swing_cycles(swing_wave(low, high, supply)) == 0


def test_full_swing_cycles_reject_a_short_run_or_no_supply():
    wave = swing_wave(0.0, 0.5, 0.5, stop=1.9e-9)
    with pytest.raises(ValueError):
        ring.full_swing_cycles(wave)

    wave = swing_wave(0.0, 0.5, 0.5)
    with pytest.raises(KeyError):
        ring.full_swing_cycles({"time": wave["time"], "v(ri)": wave["v(ri)"]})


# ------------------------------------------------------------------------------
# Initial conditions
# ------------------------------------------------------------------------------
def test_initial_conditions_under_a_prefix():
    lines = ring.initial_conditions("xrx.xclock")
    assert lines == [".ic v(xrx.xclock.vring)={0.6*vdd} v(xrx.xclock.xdac.pbias)={0.55*vdd} "
                     "v(xrx.xclock.ri)={0*vdd} v(xrx.xclock.rib)={0.6*vdd} "
                     "v(xrx.xclock.xring.s2p)={0.6*vdd} v(xrx.xclock.xring.s2n)={0*vdd}"]


def test_initial_conditions_at_the_top():
    lines = ring.initial_conditions("", {"ri": 0.62, "rib": 0.6, "xring.s4n": 0.0})
    assert lines == [".ic v(ri)={0.62*vdd} v(rib)={0.6*vdd} v(xring.s4n)={0*vdd}"]


def test_latched_start_splits_ri_and_rib():
    text = ring.initial_conditions("", ring.LATCHED_START)[0]
    assert "v(ri)={0.62*vdd}" in text
    assert "v(rib)={0.6*vdd}" in text
    assert text.count("v(") == len(ring.LATCHED_START)


def test_initial_conditions_reject_a_value_that_is_not_a_number():
    with pytest.raises(ValueError):
        ring.initial_conditions("", {"ri": "high"})


# ------------------------------------------------------------------------------
# Code search on a model ring
# ------------------------------------------------------------------------------
class ModelTable:
    """Stands in for RingTable with a frequency that rises with code and falls with band."""

    def __init__(self, curve=0.0):
        self.curve = curve
        self.frequencies = {}

    def frequency(self, band, dac):
        ring._check_codes(band, dac)
        return F0 * (1 - BAND_STEP * band) * (1 + CODE_STEP * dac - self.curve * dac ** 2)

    def __call__(self, band, dac):
        self.frequencies[(band, dac)] = self.frequency(band, dac)
        return self.frequencies[(band, dac)]


def nearest_code(table, band, target_hz):
    return min(range(ring.CODES), key=lambda code: abs(table.frequency(band, code) - target_hz))


def search(table, target_hz):
    band, dac, frequency = ring.find_codes("header", "netlist", "folder", target_hz,
                                           table=table)
    assert frequency == table.frequency(band, dac)
    return band, dac


@pytest.mark.parametrize("band, dac", [(0, 37), (3, 100), (5, 128), (7, 201)])
def test_search_inside_one_band(band, dac):
    table = ModelTable()
    assert search(table, table.frequency(band, dac)) == (band, dac)


@pytest.mark.parametrize("lower", range(ring.BANDS - 1))
@pytest.mark.parametrize("fraction", [0.25, 0.75])
def test_band_search_keeps_the_nearer_bracket(lower, fraction):
    # The target lies between the code-128 frequencies of two adjacent bands,
    # a quarter of the way from one of them, and both bands can reach it.
    table = ModelTable()
    fast, slow = table.frequency(lower, 128), table.frequency(lower + 1, 128)
    target = fast * (slow / fast) ** fraction
    expected = lower if fraction < 0.5 else lower + 1

    assert ring._band_for(table, target) == expected
    band, dac = search(ModelTable(), target)
    assert (band, dac) == (expected, nearest_code(table, expected, target))
    assert table.frequency(band, dac) == pytest.approx(target, rel=CODE_STEP / 2)


@pytest.mark.parametrize("target, expected", [
    (F0 * 1.1000, (0, 250)),
    (F0 * 1.1500, (0, 255)),
    (F0 * 0.51 * 1.002, (7, 5)),
    (F0 * 0.45, (7, 0)),
])
def test_search_near_both_ends(target, expected):
    assert search(ModelTable(), target) == expected


@pytest.mark.parametrize("target", [4.15e9, 4.25e9, 4.35e9, 2.9e9, 3.3e9])
def test_code_search_on_a_curved_dac(target):
    table = ModelTable(curve=6e-7)
    band = ring._band_for(table, target)
    assert ring._code_for(table, band, target) == nearest_code(table, band, target)


@pytest.mark.parametrize("target", [0.0, -4.25e9, numpy.nan, "4.25e9"])
def test_search_rejects_a_garbled_target(target):
    with pytest.raises((ValueError, ArithmeticError, TypeError)):
        ring.find_codes("header", "netlist", "folder", target, table=ModelTable())

