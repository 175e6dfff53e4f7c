# ==============================================================================
# tests/test_ring.py   Ring measures and code search without ngspice
# ==============================================================================
import math

import numpy
import pytest

from vaskor import dac, ring
from vaskor.ringtable import RingTable

GHZ        = 1e9
WINDOW     = (4.15e9, 4.35e9)
STEP       = 0.5e-12
F0         = 4.6e9
BAND_STEP  = 0.07
CODE_STEP  = 0.0004
UI         = 0.5 / 4.25e9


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
# Synthetic ring
# ------------------------------------------------------------------------------
def taps(t, cycles, prefix=""):
    """Ring taps for a phase in cycles, I and Q a quarter period apart, with a
    third harmonic so that the waves are not pure sines."""
    def shape(angle):
        return numpy.sin(angle) + 0.15 * numpy.sin(3 * angle)

    angle = 2 * numpy.pi * cycles
    lead = f"{prefix}." if prefix else ""
    return {
        "time": t,
        f"v({lead}ri)": 0.2 + 0.2 * shape(angle),
        f"v({lead}rib)": 0.2 - 0.2 * shape(angle),
        f"v({lead}rq)": 0.2 + 0.2 * shape(angle - numpy.pi / 2),
        f"v({lead}rqb)": 0.2 - 0.2 * shape(angle - numpy.pi / 2),
        "v(vring)": numpy.full(t.size, 0.41),
    }


def simulator_time(stop, step=1e-12):
    """Time points about 1 ps apart with a little jitter, as ngspice leaves them."""
    count = int(round(stop / step))
    jitter = 0.3 * numpy.sin(numpy.arange(count + 1) * 0.7)
    jitter[[0, -1]] = 0.0
    return (numpy.arange(count + 1) + jitter) * stop / count


def settling_cycles(t, frequencies, starts, tau=15e-12):
    """Cycles of a ring that moves to each frequency at each start, settling with tau."""
    rate = numpy.full(t.size, frequencies[0])
    for previous, frequency, start in zip(frequencies, frequencies[1:], starts[1:]):
        after = t >= start
        rate[after] = frequency + (previous - frequency) * numpy.exp(-(t[after] - start) / tau)
    cycles = numpy.concatenate(([0.0], numpy.cumsum(0.5 * (rate[1:] + rate[:-1]) * numpy.diff(t))))
    return cycles + 0.13


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
def test_crossings_of_a_sine_within_a_femtosecond():
    t = simulator_time(3e-9)
    frequency = 4.3e9
    v = 0.3 * numpy.sin(2 * numpy.pi * frequency * (t - 7e-12))
    rises = ring.crossings(t, v, 0.0, "rise")
    falls = ring.crossings(t, v, 0.0, "fall")
    expected_rises = 7e-12 + numpy.arange(rises.size) / frequency
    expected_falls = 7e-12 + (numpy.arange(falls.size) + 0.5) / frequency
    assert numpy.max(numpy.abs(rises - expected_rises)) < 1e-15
    assert numpy.max(numpy.abs(falls - expected_falls)) < 1e-15


def test_crossings_at_a_level():
    t = simulator_time(2.2e-9)
    v = 0.35 + 0.35 * numpy.sin(2 * numpy.pi * 1e9 * t)
    assert ring.crossings(t, v, 0.35, "rise") == pytest.approx([1e-9, 2e-9], abs=1e-15)
    assert ring.crossings(t, v, 0.35, "fall") == pytest.approx([0.5e-9, 1.5e-9], abs=1e-15)


@pytest.mark.parametrize("t, v, direction", [
    ([0, 1e-12, 2e-12], [0.1, numpy.nan, -0.1], "rise"),
    ([0, 2e-12, 1e-12], [0.1, -0.1, 0.1], "rise"),
    ([0, 1e-12], [0.1, -0.1, 0.2], "rise"),
    ([0, 1e-12, 2e-12], [0.1, -0.1, 0.1], "both"),
])
def test_crossings_reject_garbled_waves(t, v, direction):
    with pytest.raises(ring.RingError):
        ring.crossings(numpy.array(t, dtype=float), numpy.array(v, dtype=float), 0.0, direction)


# ------------------------------------------------------------------------------
# Segment frequencies
# ------------------------------------------------------------------------------
SEGMENTS = [(0.0, 1.6e-9), (1.6e-9, 2.55e-9), (2.55e-9, 3.2e-9)]
LEVELS = [4.2e9, 4.62e9, 3.96e9]


def segmented_wave():
    t = simulator_time(SEGMENTS[-1][1])
    return taps(t, settling_cycles(t, LEVELS, [start for start, _ in SEGMENTS]))


def test_segment_frequencies_read_each_level():
    frequencies = ring.segment_frequencies(segmented_wave(), SEGMENTS)
    assert frequencies == pytest.approx(LEVELS, rel=2e-6)


def test_segment_frequencies_under_a_prefix_over_two_periods():
    t = simulator_time(2e-9)
    wave = taps(t, settling_cycles(t, [4.1e9], [0.0]), prefix="xclock")
    frequency = ring.segment_frequencies(wave, [(0.5e-9, 2e-9)], periods=2, prefix="xclock")
    assert frequency == pytest.approx([4.1e9], rel=2e-6)


def test_segment_frequencies_reject_a_segment_after_the_run():
    with pytest.raises(ring.RingError):
        ring.segment_frequencies(segmented_wave(), [(3.0e-9, 3.4e-9)])


def test_segment_frequencies_reject_a_segment_without_oscillation():
    wave = segmented_wave()
    late = wave["time"] > SEGMENTS[1][0]
    for tap in ("v(ri)", "v(rib)"):
        wave[tap][late] = 0.2
    with pytest.raises(ring.RingError, match="no oscillation"):
        ring.segment_frequencies(wave, SEGMENTS)


def test_segment_frequencies_reject_one_tap_pair_flat():
    wave = segmented_wave()
    wave["v(rq)"] = wave["v(rqb)"] = numpy.full(wave["time"].size, 0.2)
    with pytest.raises(ring.RingError):
        ring.segment_frequencies(wave, SEGMENTS[:1])


def test_segment_frequencies_reject_garbled_input():
    wave = segmented_wave()
    with pytest.raises(ring.RingError):
        ring.segment_frequencies({key: value for key, value in wave.items() if key != "v(rq)"},
                                 SEGMENTS)
    wave["v(ri)"][100] = numpy.nan
    with pytest.raises(ring.RingError):
        ring.segment_frequencies(wave, SEGMENTS)
    with pytest.raises(ring.RingError):
        ring.segment_frequencies(segmented_wave(), [(1e-9, 1e-9)])


def test_window_frequency_rejects_taps_that_disagree():
    edges = {"i_rise": numpy.array([0.0, 1.0]), "i_fall": numpy.array([0.5, 1.5]),
             "q_rise": numpy.array([0.25, 1.25]), "q_fall": numpy.array([0.75, 1.85])}
    with pytest.raises(ring.RingError, match="disagree"):
        ring.window_frequency(edges, -0.1, 2.0)


# ------------------------------------------------------------------------------
# Segment plans
# ------------------------------------------------------------------------------
def test_table_order_sweeps_bands_at_each_code():
    keys = [(band, code) for band in range(8) for code in (0, 128, 255)]
    order = ring.table_order(keys)
    assert order[:8] == [(band, 0) for band in range(7, -1, -1)]
    assert order[8:16] == [(band, 128) for band in range(8)]
    assert order[16:] == [(band, 255) for band in range(7, -1, -1)]


@pytest.mark.parametrize("previous, current, expected", [
    (None, (3, 81), ring.START_SETTLE),
    ((3, 0), (3, 128), ring.CODE_SETTLE),
    ((0, 0), (3, 128), ring.CODE_SETTLE),
    ((2, 128), (3, 128), ring.BAND_UP_SETTLE),
    ((3, 255), (2, 255), ring.BAND_DOWN_SETTLE),
    ((3, 81), (3, 82), ring.NEAR_SETTLE),
])
def test_settle_time(previous, current, expected):
    assert ring.settle_time(previous, current) == expected


def test_pwl_lines_hold_and_switch_levels():
    plan, windows = ring.schedule([(1e-9, {"dac0": 0, "en": 1}), (0.5e-9, {"dac0": 1}),
                                   (0.5e-9, {"dac0": 1, "en": 0})])
    assert numpy.allclose(windows, [(0.0, 1e-9), (1e-9, 1.5e-9), (1.5e-9, 2e-9)], atol=1e-18)
    lines = ring.pwl_lines(plan, ["dac0", "en"])
    assert lines[0].split("pwl")[1] == "(0 {vdd*0} 1e-09 {vdd*0} 1.01e-09 {vdd*1})"
    assert lines[1].split("pwl")[1] == "(0 {vdd*1} 1.5e-09 {vdd*1} 1.51e-09 {vdd*0})"


@pytest.mark.parametrize("plan", [
    [],
    [(1e-9, {"dac0": 0})],
    [(0.0, {"dac0": 0}), (5e-12, {"dac0": 1})],
    [(0.0, {"dac0": 2})],
    [(0.0, {})],
])
def test_pwl_lines_reject_garbled_plans(plan):
    with pytest.raises(ring.RingError):
        ring.pwl_lines(plan, ["dac0"])


def test_schedule_rejects_a_segment_without_length():
    with pytest.raises(ring.RingError):
        ring.schedule([(1e-9, {}), (0.0, {})])


@pytest.mark.parametrize("codes", [[], [(8, 0)], [(0, 256)], [(1.5, 3)], [3], [(True, 0)]])
def test_measure_table_rejects_garbled_codes(codes, tmp_path):
    with pytest.raises(ring.RingError):
        ring.measure_table("header", "netlist", tmp_path, codes)


def test_code_levels_add_the_band_bits_to_the_dac_lines():
    levels = ring.code_levels(5, 37)
    assert [levels[f"band{bit}"] for bit in range(3)] == [1, 0, 1]
    assert {net: levels[net] for net in dac.DAC_NETS} == dac.line_levels(37)
    assert set(levels) == set(ring.CODE_NETS)


@pytest.mark.parametrize("band, code", [(8, 0), (0, 256), (-1, 3), (2, 1.0)])
def test_code_levels_refuse_a_code_out_of_range(band, code):
    with pytest.raises(ring.RingError):
        ring.code_levels(band, code)


def test_ring_core_places_both_line_groups_in_port_order():
    fields = ring.ring_core().splitlines()[0].split()
    assert fields[1:39] == dac.DAC_NETS and fields[39:41] == ["nref", "vring"]
    assert fields[-1] == "ring_dac"


def test_clock_lines_place_both_line_groups_before_the_bands():
    fields = " ".join(line.lstrip("+") for line in ring.clock_lines()[:4]).split()
    assert fields[:2] == ["xclock", "nref"] and fields[2:40] == dac.DAC_NETS
    assert fields[40:43] == ["band0", "band1", "band2"]


# ------------------------------------------------------------------------------
# Runs that end early
# ------------------------------------------------------------------------------
def test_run_deck_rejects_a_run_that_ends_early(monkeypatch, tmp_path):
    short = {"time": numpy.linspace(0.0, 1.2e-9, 50), "v(ri)": numpy.zeros(50)}
    monkeypatch.setattr(ring.spice, "run_timed", lambda text, folder, name: ("", 0.0))
    monkeypatch.setattr(ring.spice, "read_raw", lambda path: short)
    with pytest.raises(ring.RingError, match="ends at"):
        ring.run_deck("* early end test", tmp_path, "early", 2e-9)


def test_run_deck_reads_a_finished_run_once(monkeypatch, tmp_path):
    calls = []
    whole = {"time": numpy.linspace(0.0, 2e-9, 50)}
    monkeypatch.setattr(ring.spice, "run_timed",
                        lambda text, folder, name: (calls.append(name), 0.0))
    monkeypatch.setattr(ring.spice, "read_raw", lambda path: whole)
    first = ring.run_deck("* finished run test", tmp_path, "whole", 2e-9)
    second = ring.run_deck("* finished run test", tmp_path, "whole", 2e-9)
    assert first is second and calls == ["whole"]


def test_run_deck_refuses_a_second_deck_under_one_name(monkeypatch, tmp_path):
    whole = {"time": numpy.linspace(0.0, 2e-9, 50)}
    monkeypatch.setattr(ring.spice, "run_timed", lambda text, folder, name: ("", 0.0))
    monkeypatch.setattr(ring.spice, "read_raw", lambda path: whole)
    ring.run_deck("* first deck", tmp_path, "named", 2e-9)
    with pytest.raises(ring.RingError, match="already run"):
        ring.run_deck("* second deck", tmp_path, "named", 2e-9)


def test_run_deck_prints_one_line_a_run(monkeypatch, tmp_path, capsys):
    whole = {"time": numpy.linspace(0.0, 2.1e-9, 50)}
    monkeypatch.setattr(ring.spice, "run_timed", lambda text, folder, name: ("", 0.0))
    monkeypatch.setattr(ring.spice, "read_raw", lambda path: whole)
    ring.run_deck("* printed run", tmp_path, "printed", 2.1e-9)
    ring.run_deck("* printed run", tmp_path, "printed", 2.1e-9)
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 and lines[0].startswith("clock run printed: 2.100 ns, 17.9 UI, ")


# ------------------------------------------------------------------------------
# Run lines
# ------------------------------------------------------------------------------
def test_run_line_gives_the_stop_in_ns_and_ui():
    # 20 UI at 8.5 Gb/s is 2.353 ns, and a 4.25 GHz period is 2 UI
    assert ring.run_line("table", 20 / 8.5e9, 131.46) == \
        "clock run table: 2.353 ns, 20.0 UI, 131.5 CPU s"
    assert ring.run_line("period", 1 / 4.25e9, 0.0) == \
        "clock run period: 0.235 ns, 2.0 UI, 0.0 CPU s"


@pytest.mark.parametrize("stop, cpu", [
    (0.0, 1.0), (-1e-9, 1.0), (numpy.nan, 1.0), (2e-9, -1.0), (2e-9, numpy.inf),
    ("2n", 1.0), (2e-9, None), (True, 1.0),
])
def test_run_line_rejects_garbled_values(stop, cpu):
    with pytest.raises(ring.RingError):
        ring.run_line("garbled", stop, cpu)


# ------------------------------------------------------------------------------
# Votes and the phase advance
# ------------------------------------------------------------------------------
def advance_profile(t, edges, latencies, peaks, settled, tau=120e-12):
    """Phase advance in s: a ramp over the 2 UI leg from each later edge plus its
    latency to its peak, then an exponential tail to its settled level."""
    advance = numpy.zeros_like(t)
    level = 0.0
    for edge, latency, peak, final in zip(edges, latencies, peaks, settled):
        start = edge + latency * UI
        end = start + 2 * UI
        ramp = (t >= start) & (t < end)
        advance[ramp] = level + peak * (t[ramp] - start) / (end - start)
        after = t >= end
        advance[after] = level + final + (peak - final) * numpy.exp(-(t[after] - end) / tau)
        level += final
    return advance


def vote_waves(advance_sign=1.0, latencies=(0.78, 0.71)):
    t = simulator_time(3.4e-9, 0.5e-12)
    cycles = 4.25e9 * t + 0.3
    edges = (1.0e-9, 1.0e-9 + 7 * UI)
    advance = advance_sign * advance_profile(t, edges, latencies, (1.7e-12, -2.1e-12),
                                             (1.25e-12, -1.5e-12))
    reference = taps(t, cycles, prefix="xclock")
    votes = taps(t, cycles + 4.25e9 * advance, prefix="xclock")
    return reference, votes, edges


def test_phase_advance_follows_the_profile():
    reference, votes, edges = vote_waves()
    times, advance = ring.phase_advance(reference, votes, prefix="xclock")
    expected = advance_profile(times, edges, (0.78, 0.71), (1.7e-12, -2.1e-12),
                               (1.25e-12, -1.5e-12))
    assert numpy.max(numpy.abs(advance - expected)) < 0.01e-12
    assert numpy.all(numpy.diff(times) > 0)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_vote_response_gives_steps_and_latency(sign):
    reference, votes, (up_edge, dn_edge) = vote_waves(sign)
    times, advance = ring.phase_advance(reference, votes, prefix="xclock")
    up, up_latency, level = ring.vote_response(times, advance, up_edge, UI, 0.0)
    dn, dn_latency, _ = ring.vote_response(times, advance, dn_edge, UI, level)

    # a ring with its legs swapped reads the opposite signs and the same latency
    assert up == pytest.approx(sign * 1.25e-12 / (2 * UI), rel=0.01)
    assert dn == pytest.approx(-sign * 1.5e-12 / (2 * UI), rel=0.01)
    assert up_latency == pytest.approx(0.78, abs=0.02)
    assert dn_latency == pytest.approx(0.71, abs=0.02)
    assert level == pytest.approx(sign * 1.25e-12, abs=0.01e-12)


def test_vote_response_tells_a_late_leg_from_an_early_one():
    reference, votes, (up_edge, _) = vote_waves(latencies=(1.6, 0.71))
    times, advance = ring.phase_advance(reference, votes, prefix="xclock")
    _, latency, _ = ring.vote_response(times, advance, up_edge, UI, 0.0)
    assert latency == pytest.approx(1.6, abs=0.02)


def test_vote_response_rejects_a_dead_leg():
    t = simulator_time(3.4e-9, 0.5e-12)
    reference = taps(t, 4.25e9 * t, prefix="xclock")
    times, advance = ring.phase_advance(reference, reference, prefix="xclock")
    with pytest.raises(ring.RingError, match="no response"):
        ring.vote_response(times, advance, 1.0e-9, UI, 0.0)


def test_vote_response_rejects_garbled_input():
    reference, votes, (up_edge, _) = vote_waves()
    times, advance = ring.phase_advance(reference, votes, prefix="xclock")
    with pytest.raises(ring.RingError):
        ring.vote_response(times, advance, up_edge, -UI, 0.0)
    with pytest.raises(ring.RingError):
        ring.vote_response(times, advance, 3.3e-9, UI, 0.0)
    with pytest.raises(ring.RingError):
        ring.phase_advance(reference, {"time": reference["time"]}, prefix="xclock")


def test_tail_level_of_an_exponential():
    t = numpy.linspace(0.0, 400e-12, 30)
    assert ring._tail_level(t, 1.1e-12 + 0.4e-12 * numpy.exp(-t / 110e-12), 0.0, 400e-12) \
        == pytest.approx(1.1e-12, abs=0.002e-12)


def clock_reference(stop=2.5e-9, frequency=4.25e9):
    """ci, cq and cib as rail-to-rail squares, cq a quarter and cib half a period late."""
    t = simulator_time(stop)
    period = 1.0 / frequency

    def square(delay):
        return 0.7 * ((((t - delay) / period) % 1.0) < 0.5)

    return {"time": t, "v(vdd)": numpy.full(t.size, 0.7), "v(ci)": square(0.05e-9),
            "v(cq)": square(0.05e-9 + period / 4), "v(cib)": square(0.05e-9 + period / 2)}


def test_vote_changes_fall_between_the_sampling_edges():
    period = 1.0 / 4.25e9
    changes, (up_edge, dn_edge), ui = ring.vote_changes(clock_reference())
    first_ci = 0.05e-9 + math.ceil((ring.VOTE_START - 0.05e-9) / period) * period
    assert ui == pytest.approx(period / 2, rel=1e-3)
    assert up_edge == pytest.approx(first_ci + period / 4, abs=2e-12)
    assert changes[0] == pytest.approx(first_ci + period / 8, abs=2e-12)
    dn_ci = first_ci + ring.VOTE_WORDS * period
    assert dn_edge == pytest.approx(dn_ci + period / 2, abs=2e-12)
    assert changes[1] == pytest.approx(dn_ci + 3 * period / 8, abs=2e-12)


def test_vote_changes_reject_a_short_reference():
    with pytest.raises(ring.RingError):
        ring.vote_changes(clock_reference(stop=0.9e-9))


def fake_clock_runs(monkeypatch, frequency=4.25e9):
    """loaded_run and measure_code replaced by a synthetic ring whose votes run
    carries known steps. Returns (stop, step) of each run, in call order."""
    stops = []
    peaks, settled = (1.7e-12, -2.1e-12), (1.25e-12, -1.5e-12)

    def wave(stop, advance=None):
        t = simulator_time(stop, 0.5e-12)
        cycles = frequency * t + 0.3
        if advance is not None:
            cycles = cycles + frequency * advance(t)
        clock = clock_reference(stop, frequency)
        clock = {name: numpy.interp(t, clock["time"], values) for name, values in clock.items()}
        return dict(taps(t, cycles, prefix="xclock"), **clock)

    def loaded_run(header, netlist, folder, band, code, stop, prop_en=False, changes=(),
                   demux=True):
        stops.append(stop)
        if not changes:
            return wave(stop)
        _, edges, _ = ring.vote_changes(wave(stop))
        return wave(stop, lambda t: advance_profile(t, edges, (0.78, 0.71), peaks, settled))

    monkeypatch.setattr(ring, "loaded_run", loaded_run)
    monkeypatch.setattr(ring, "measure_code", lambda *args: frequency)
    return stops


def test_proportional_steps_and_the_votes_run_stop(monkeypatch):
    stops = fake_clock_runs(monkeypatch)
    up, dn, latency = ring.proportional("header", "netlist", "folder", 4, 128)
    ui = 0.5 / 4.25e9
    assert up == pytest.approx(1.25e-12 / (2 * ui), rel=0.01)
    assert dn == pytest.approx(-1.5e-12 / (2 * ui), rel=0.01)
    assert latency == pytest.approx(0.745, abs=0.02)

    # the first ci edge after 0.6 ns is at 0.756 ns, so the DN vote's later
    # edge (cib, 3.5 periods on) is at 1.580 ns, its tail fit ends at 2.321 ns and
    # the votes run ends a UI later
    dn_edge = 0.05e-9 + 3 * 2 * ui + 3.5 * 2 * ui
    reference, votes = stops
    assert reference == pytest.approx(ring.VOTE_START + ring.VOTE_SPAN_UI * ui)
    assert votes == pytest.approx(dn_edge + (6.3 + 1.0) * ui, abs=1e-12)
    assert votes < reference - 0.5 * ui


def test_data_lines_alternate_levels():
    lines = ring.data_lines((1e-9, 2e-9))
    assert "pwl(0 {vdd-0.15} 9.9e-10 {vdd-0.15} 1.01e-09 {vdd-0.25} 1.99e-09 {vdd-0.25} " \
           "2.01e-09 {vdd-0.15})" in lines[0]
    assert lines[2].startswith("vinn") and "pwl(0 {vdd-0.25} 9.9e-10 {vdd-0.25}" in lines[2]


@pytest.mark.parametrize("changes", [(2e-9, 1e-9), (5e-12,), (numpy.nan,), (1e-9, 1.01e-9)])
def test_data_lines_reject_garbled_changes(changes):
    with pytest.raises(ring.RingError):
        ring.data_lines(changes)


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
                     "v(xrx.xclock.xdac.pbias_dac)={0.7*vdd} v(xrx.xclock.ri)={0*vdd} "
                     "v(xrx.xclock.rib)={0.6*vdd} "
                     "v(xrx.xclock.xring.s2p)={0.6*vdd} v(xrx.xclock.xring.s2n)={0*vdd}"]


def test_initial_conditions_at_the_top():
    lines = ring.initial_conditions("", {"ri": 0.62, "rib": 0.6, "xring.s4n": 0.0})
    assert lines == [".ic v(ri)={0.62*vdd} v(rib)={0.6*vdd} v(xring.s4n)={0*vdd}"]


def test_latched_start_splits_ri_and_rib():
    text = ring.initial_conditions("", ring.LATCHED_START)[0]
    assert "v(ri)={0.62*vdd}" in text
    assert "v(rib)={0.6*vdd}" in text
    assert text.count("v(") == len(ring.LATCHED_START)


def test_lane_start_holds_the_taps_and_coupled_inputs():
    text = ring.lane_start("xrx.xclock")[0]
    assert "v(xrx.xclock.ri)={0*vdd}" in text
    assert "v(xrx.xclock.xbi.g1)={0.2*vdd}" in text
    assert "v(xrx.xclock.xbq.g1)={0.8*vdd}" in text
    assert "vring" not in text and "pbias" not in text


def test_initial_conditions_reject_a_value_that_is_not_a_number():
    with pytest.raises(ValueError):
        ring.initial_conditions("", {"ri": "high"})
    with pytest.raises(ValueError):
        ring.initial_conditions("", {"ri": numpy.nan})


# ------------------------------------------------------------------------------
# Code search on a model ring
# ------------------------------------------------------------------------------
def model_frequency(band, dac, curve=0.0):
    ring._check_codes(band, dac)
    return F0 * (1 - BAND_STEP * band) * (1 + CODE_STEP * dac - curve * dac ** 2)


def model_table(curve=0.0):
    return RingTable({}, lambda band, dac: model_frequency(band, dac, curve))


def nearest_code(band, target_hz, curve=0.0):
    return min(range(ring.CODES), key=lambda code: abs(model_frequency(band, code, curve)
                                                        - target_hz))


def search(table, target_hz):
    band, dac, frequency = ring.find_codes("header", "netlist", "folder", target_hz,
                                           table=table)
    assert frequency == model_frequency(band, dac)
    return band, dac


@pytest.mark.parametrize("band, dac", [(0, 37), (3, 100), (5, 128), (7, 201)])
def test_search_inside_one_band(band, dac):
    assert search(model_table(), model_frequency(band, dac)) == (band, dac)


@pytest.mark.parametrize("lower", range(ring.BANDS - 1))
@pytest.mark.parametrize("fraction", [0.25, 0.75])
def test_band_search_keeps_the_nearer_bracket(lower, fraction):
    # The target lies between the code-128 frequencies of two adjacent bands,
    # a quarter of the way from one of them, and both bands can reach it.
    fast, slow = model_frequency(lower, 128), model_frequency(lower + 1, 128)
    target = fast * (slow / fast) ** fraction
    expected = lower if fraction < 0.5 else lower + 1

    assert ring._band_for(model_table(), target) == expected
    band, dac = search(model_table(), target)
    assert (band, dac) == (expected, nearest_code(expected, target))
    assert model_frequency(band, dac) == pytest.approx(target, rel=CODE_STEP / 2)


@pytest.mark.parametrize("target, expected", [
    (F0 * 1.1000, (0, 250)),
    (F0 * 1.1500, (0, 255)),
    (F0 * 0.51 * 1.002, (7, 5)),
    (F0 * 0.45, (7, 0)),
])
def test_search_near_both_ends(target, expected):
    assert search(model_table(), target) == expected


@pytest.mark.parametrize("target", [4.15e9, 4.25e9, 4.35e9, 2.9e9, 3.3e9])
def test_code_search_on_a_curved_dac(target):
    table = model_table(curve=6e-7)
    band = ring._band_for(table, target)
    assert ring._code_for(table, band, target) == nearest_code(band, target, curve=6e-7)


@pytest.mark.parametrize("target", [0.0, -4.25e9, numpy.nan, "4.25e9", None])
def test_search_rejects_a_garbled_target(target):
    with pytest.raises(ring.RingError):
        ring.find_codes("header", "netlist", "folder", target, table=model_table())


def test_search_needs_a_measure_callback():
    points = {(band, code): model_frequency(band, code) for band in range(8) for code in (0, 255)}
    with pytest.raises(ring.RingError):
        ring.find_codes("header", "netlist", "folder", 4.25e9, table=RingTable(points))


# ------------------------------------------------------------------------------
# Slope span
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("dac, span", [(80, (72, 88)), (3, (0, 16)), (250, (239, 255)),
                                       (0, (0, 16)), (255, (239, 255))])
def test_slope_span_is_sixteen_codes_inside_the_range(dac, span):
    assert ring.slope_span(dac) == span


def test_lock_pair_stays_inside_the_codes():
    assert ring.lock_pair(80) == (80, 81)
    assert ring.lock_pair(255) == (254, 255)
    with pytest.raises(ring.RingError):
        ring.lock_pair(256)


def test_late_mean_reads_the_end_of_the_window():
    t = numpy.linspace(0, 2e-9, 2001)
    wave = {"time": t, "v(vring)": numpy.where(t > 1.5e-9, 0.42, 0.30)}
    assert ring.late_mean(wave, "v(vring)", 2.0e-9, 0.3e-9) == pytest.approx(0.42)
    assert ring.late_mean(wave, "v(vring)", 1.2e-9, 0.3e-9) == pytest.approx(0.30)


@pytest.mark.parametrize("change", ["missing", "nan", "after"])
def test_late_mean_refuses_a_missing_supply(change):
    t = numpy.linspace(0, 2e-9, 2001)
    wave = {"time": t, "v(vring)": 0.42 + 0 * t}
    end = 2.0e-9
    if change == "missing":
        del wave["v(vring)"]
    elif change == "nan":
        wave["v(vring)"][-5] = math.nan
    else:
        end = 3.0e-9
    with pytest.raises((ring.RingError, KeyError)):
        ring.late_mean(wave, "v(vring)", end, 0.3e-9)


# ------------------------------------------------------------------------------
# Ring bench kicks, with the walks stood in
# ------------------------------------------------------------------------------
def ring_bench():
    from helpers import load_script
    return load_script("ring_bench", "benches/ring.py")


def fake_walks(monkeypatch, module, kicks):
    """dac.kick_walk replaced by typed-in kicks by band and crossing; returns the calls."""
    calls = []

    def kick_walk(header, netlist, folder, band, crossings, name=None, plan=None,
                  opening=None, closing=None):
        calls.append((band, tuple(crossings), opening, closing, plan))
        hertz = {code: 4e9 + 1e6 * band + 1e3 * code for code in (0, 128, 255)}
        return {low: kicks[band][low] for low in crossings}, hertz

    monkeypatch.setattr(module.dac, "kick_walk", kick_walk)
    return calls


def typed_kicks():
    table = {band: {low: (0.00001 * band, 0.0002) for low in dac.BOUNDARIES + (7,)}
             for band in range(ring.BANDS)}
    table[7][239] = (-0.0006, 0.0003)
    table[3][15] = (0.0001, 0.0005)
    table[0][127] = (0.0002, -0.0004)
    return table


def test_end_walks_give_their_kicks_and_every_table_point_of_both_end_bands(monkeypatch):
    module = ring_bench()
    calls = fake_walks(monkeypatch, module, typed_kicks())
    env = {"header": "h", "netlist": "n", "folder": "f"}
    kicks, points = module.end_band_walks(env)
    assert [call[:4] for call in calls] == [(0, (15, 127, 239), 0, 255), (7, (15, 127, 239), 0, 255)]
    assert all(call[4] is module.END_PLAN for call in calls)
    assert kicks[7][239] == (-0.0006, 0.0003) and kicks[0][127] == (0.0002, -0.0004)
    assert set(points) == {(band, code) for band in (0, 7) for code in (0, 128, 255)}
    assert points[(7, 128)] == 4e9 + 7e6 + 128e3
    assert not {band for band, _ in module.TABLE_CODES} & {0, 7}


@pytest.mark.parametrize("band, walked", [(3, (15, 31, 47, 63, 79, 95, 111, 127, 143, 159, 175,
                                                 191, 207, 223, 239, 7)),
                                          (7, (31, 47, 63, 79, 95, 111, 143, 159, 175, 191, 207,
                                               223, 7))])
def test_the_lock_band_walks_only_the_crossings_not_yet_read(monkeypatch, band, walked):
    module = ring_bench()
    typed = typed_kicks()
    calls = fake_walks(monkeypatch, module, typed)
    ends = {end: {low: typed[end][low] for low in module.END_CROSSINGS} for end in (0, 7)}
    kicks = module.lock_band_walk({"header": "h", "netlist": "n", "folder": "f"}, band, ends)
    assert [call[1] for call in calls] == [walked]
    assert set(kicks) == {0, 7, band}
    assert set(kicks[band]) == set(dac.BOUNDARIES + (7,))
    assert kicks[0] == ends[0]


@pytest.mark.parametrize("order", [1, -1])
def test_kick_figure_keeps_the_sign_and_names_the_worst_each_way(capsys, order):
    module = ring_bench()
    typed = typed_kicks()
    kicks = dict(list({band: typed[band] for band in (0, 3, 7)}.items())[::order])
    module.kick_figures(kicks)
    out = capsys.readouterr().out
    assert "dac_kick_ui = -0.0006\n" in out
    assert "worst kick up: -0.000600 UI at band 7, 239 to 240" in out
    assert "worst kick back: +0.000500 UI at band 3, 16 to 15" in out
    assert "kick at band 0, 127 to 128: up +0.000200 UI, back -0.000400 UI" in out
    assert out.count("kick at band") == 3 * 16


def test_a_run_counts_its_own_ngspice_process_only(tmp_path):
    """run_timed takes the CPU of the one ngspice process from its own rusage."""
    deck = "\n".join(["* cpu count test", "v1 a 0 dc 1", "r1 a 0 1k",
                      ".control", "tran 1n 20u", ".endc", ".end", ""])
    log, cpu = ring.spice.run_timed(deck, tmp_path, "cpu_count")
    assert cpu >= 0.0 and cpu < 60.0 and isinstance(log, str)
