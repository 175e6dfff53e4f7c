# ==============================================================================
# tests/test_lane.py   Source alignment, phase and word sampling of the lane
# ==============================================================================
import json
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from vaskor import lane, spice  # noqa: E402

UI          = lane.UI
PERIOD      = 2 * UI
WORD_PERIOD = 8 * UI
EARLIEST    = 1e-9
VDD         = 0.7
STEP        = 1e-12


def wrapped(x):
    return x - numpy.round(x)


# ------------------------------------------------------------------------------
# Source alignment
# ------------------------------------------------------------------------------
def decision_phases(edges, t_source, aperture, delay_ui):
    return (edges + aperture - t_source) / UI - delay_ui


@pytest.mark.parametrize("phase", [0.05, 0.42, 0.93])
@pytest.mark.parametrize("aperture", [-12e-12, 0.0, 17e-12])
@pytest.mark.parametrize("delay_ui", [0.0, 3.0, 4.0])
def test_align_source_puts_the_decisions_at_the_phase(phase, aperture, delay_ui):
    edges = 37e-12 + numpy.arange(40) * PERIOD
    t_source = lane.align_source(edges, phase, aperture, delay_ui, EARLIEST)

    assert EARLIEST <= t_source < EARLIEST + UI
    positions = decision_phases(edges, t_source, aperture, delay_ui)
    assert numpy.abs(wrapped(positions - phase)).max() < 1e-6


def test_align_source_moves_with_the_aperture_sign():
    edges = 37e-12 + numpy.arange(40) * PERIOD
    early = lane.align_source(edges, 0.5, -10e-12, 3.0, EARLIEST)
    late = lane.align_source(edges, 0.5, +10e-12, 3.0, EARLIEST)
    assert wrapped((late - early) / UI - 20e-12 / UI) == pytest.approx(0.0, abs=1e-6)


def test_align_source_anchors_on_the_edge_that_meets_the_data():
    # At 300 ppm the grid drifts, so only the reference edge lands exactly:
    # the first ci edge at or after the data reaches the samplers.
    period = PERIOD * (1 + 300e-6)
    edges = 61e-12 + numpy.arange(40) * period
    delay_ui = 3.0
    t_source = lane.align_source(edges, 0.7, 0.0, delay_ui, EARLIEST)
    anchor = edges[edges >= EARLIEST + delay_ui * UI][0]
    assert abs(wrapped(decision_phases(anchor, t_source, 0.0, delay_ui) - 0.7)) < 1e-9
    far = edges[-1]
    assert abs(wrapped(decision_phases(far, t_source, 0.0, delay_ui) - 0.7)) > 1e-3


@pytest.mark.parametrize("edges, phase", [
    (numpy.array([]), 0.8),
    (numpy.array([0.3e-9]), 0.8),
    (37e-12 + numpy.arange(40) * PERIOD, numpy.nan),
    (numpy.array([0.3e-9, numpy.nan, 2e-9]), 0.8),
])
def test_align_source_rejects_missing_edges_or_phase(edges, phase):
    with pytest.raises(ValueError):
        lane.align_source(edges, phase, 0.0, 3.0, EARLIEST)


# ------------------------------------------------------------------------------
# Phase track and pull-in
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("error, expected", [
    (+0.1, +0.1),
    (-0.1, -0.1),
    (+0.3, +0.3),
    (-0.3, -0.3),
    (+0.45, +0.45),
    (-0.45, -0.45),
    (+0.55, -0.45),
    (-0.55, +0.45),
    (+0.9, -0.1),
])
def test_phase_track_known_error(error, expected):
    t_source, lock, aperture, delay_ui = 1.03e-9, 0.21, 8e-12, 3.0
    edges = t_source - aperture + (lock + delay_ui + error + 2 * numpy.arange(20)) * UI
    track = lane.phase_track(edges, t_source, lock, aperture, delay_ui)
    assert track == pytest.approx(numpy.full(20, expected), abs=1e-9)


def test_phase_track_follows_a_moving_phase():
    t_source, lock = 0.98e-9, 0.62
    errors = numpy.linspace(-0.12, 0.08, 30)
    edges = t_source + (lock + errors + 2 * numpy.arange(30)) * UI
    assert lane.phase_track(edges, t_source, lock, 0.0, 0.0) == pytest.approx(errors, abs=1e-9)


@pytest.mark.parametrize("edges, lock", [
    (numpy.array([]), 0.62),
    (1e-9 + numpy.arange(5) * PERIOD, numpy.nan),
])
def test_phase_track_rejects_missing_edges_or_lock(edges, lock):
    with pytest.raises(ValueError):
        lane.phase_track(edges, 1e-9, lock, 0.0, 0.0)


def pull_in_track(start, end, count=100):
    times = EARLIEST + numpy.arange(count) * PERIOD
    track = numpy.linspace(start, end, count)
    track[-40:] = end
    return track, times


@pytest.mark.parametrize("offset, start, end, expected", [
    (-0.1, -0.1, -0.02, +0.08),
    (-0.1, -0.02, -0.1, -0.08),
    (+0.1, +0.1, +0.03, +0.07),
    (+0.1, +0.03, +0.1, -0.07),
])
def test_pull_in_known_move(offset, start, end, expected):
    track, times = pull_in_track(start, end)
    first, last, moved = lane.pull_in(track, times, times[0], times[-1] + PERIOD, offset)
    assert first == pytest.approx(start, abs=0.01)
    assert last == pytest.approx(end, abs=1e-9)
    assert moved == pytest.approx(expected, abs=0.01)


def test_pull_in_end_is_taken_while_data_is_present():
    # After the data stops the ring drifts, so edges past data_end are not used.
    track, times = pull_in_track(-0.1, -0.02)
    drifted = numpy.concatenate([track, numpy.full(30, 0.3)])
    later = numpy.concatenate([times, times[-1] + (1 + numpy.arange(30)) * PERIOD])
    _, last, _ = lane.pull_in(drifted, later, times[0], times[-1] + PERIOD, -0.1)
    assert last == pytest.approx(-0.02, abs=1e-9)


def test_pull_in_rejects_too_few_edges():
    track, times = pull_in_track(-0.1, -0.02, count=6)
    with pytest.raises(ValueError):
        lane.pull_in(track, times, times[0], times[-1] + PERIOD, -0.1)


@pytest.mark.parametrize("offset", [0.0, numpy.nan, "early"])
def test_pull_in_rejects_an_offset_without_a_side(offset):
    track, times = pull_in_track(-0.1, -0.02)
    with pytest.raises(ValueError):
        lane.pull_in(track, times, times[0], times[-1] + PERIOD, offset)


# ------------------------------------------------------------------------------
# Start side against the ring's drift
# ------------------------------------------------------------------------------
FAST = lane.HALF_RATE_HZ * (1 + 900e-6)
SLOW = lane.HALF_RATE_HZ * (1 - 400e-6)


@pytest.mark.parametrize("rings, sides", [
    ((FAST, SLOW), (-0.1, +0.1)),
    ((SLOW, FAST), (+0.1, -0.1)),
])
def test_start_offset_opposes_the_drift_in_either_order(rings, sides):
    assert tuple(lane.start_offset(ring) for ring in rings) == sides


@pytest.mark.parametrize("ring, expected", [(FAST, -0.1143), (SLOW, +0.0508)])
def test_drift_known_answer_on_the_phase_axis(ring, expected):
    assert lane.drift_ui(ring) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("ring", [FAST, SLOW])
def test_drift_from_the_start_side_moves_away_from_lock(ring):
    # The drift must never count as pull-in: its sign is the start offset's.
    assert numpy.sign(lane.drift_ui(ring)) == numpy.sign(lane.start_offset(ring))


def test_start_offset_of_a_ring_exactly_on_frequency_is_early():
    assert lane.drift_ui(lane.HALF_RATE_HZ) == 0
    assert lane.start_offset(lane.HALF_RATE_HZ) == -0.1


@pytest.mark.parametrize("ring", [0.0, -4.25e9, numpy.nan, numpy.inf, None, "4.25e9 Hz"])
def test_start_offset_rejects_a_garbled_frequency(ring):
    with pytest.raises(ValueError):
        lane.start_offset(ring)


def test_side_names():
    assert (lane.side(-0.1), lane.side(+0.1)) == ("early", "late")


# ------------------------------------------------------------------------------
# Raw files that end early
# ------------------------------------------------------------------------------
def ascii_raw(path, stop):
    times = numpy.linspace(0.0, stop, 5)
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: 2", f"No. Points: {times.size}", "Variables:",
             "\t0\ttime\ttime", "\t1\tv(a)\tvoltage", "Values:"]
    for index, value in enumerate(times):
        lines += [f" {index}\t{value:.6e}", f"\t{0.1 * index:.6e}"]
    path.write_text("\n".join(lines) + "\n")


def test_read_whole_accepts_a_run_to_its_stop(tmp_path):
    ascii_raw(tmp_path / "run.raw", 25.4e-9)
    waves = lane.read_whole(tmp_path / "run.raw", 25.4e-9)
    assert waves["time"][-1] == pytest.approx(25.4e-9)


def test_read_whole_refuses_a_run_that_ended_early(tmp_path):
    ascii_raw(tmp_path / "run.raw", 4.9e-9)
    with pytest.raises(spice.SpiceError):
        lane.read_whole(tmp_path / "run.raw", 25.4e-9)


# ------------------------------------------------------------------------------
# Lead-in
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("bits, expected", [(10.3, 10), (0.7, 0), (7.95, 7), (23.5, 23)])
def test_lead_in_known_count(bits, expected):
    t_source = lane.LEAD_IN_START + bits * UI
    count, start = lane.lead_in(t_source)
    assert count == expected
    assert start + count * UI == pytest.approx(t_source, abs=1e-18)
    assert lane.LEAD_IN_START <= start < lane.LEAD_IN_START + UI


@pytest.mark.parametrize("t_source", [0.4e-9, 1e-9, 1.0312e-9, 3.7e-9])
def test_lead_in_reaches_the_source_time(t_source):
    count, start = lane.lead_in(t_source)
    assert isinstance(count, int)
    assert start + count * UI == pytest.approx(t_source, abs=1e-18)
    assert lane.LEAD_IN_START <= start < lane.LEAD_IN_START + UI


def test_lead_in_rejects_a_garbled_time():
    with pytest.raises(ValueError):
        lane.lead_in(numpy.nan)


@pytest.mark.parametrize("t_source", [0.0, -1e-9])
def test_lead_in_rejects_a_source_before_the_lead_in(t_source):
    with pytest.raises(ValueError):
        lane.lead_in(t_source)


# ------------------------------------------------------------------------------
# Proportional path held off while the line is idle
# ------------------------------------------------------------------------------
def pwl_points(line):
    body = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return [float(value.rstrip("p")) * 1e-12 if value.endswith("p") else value
            for value in body]


@pytest.mark.parametrize("t_source, delay_ui", [(0.52e-9, 2.25), (0.61e-9, 0.89)])
def test_prop_enable_is_low_until_one_ui_before_the_pattern_reaches_the_samplers(t_source,
                                                                                   delay_ui):
    [line] = lane.prop_enable(t_source, delay_ui)
    points = pwl_points(line)
    assert line.startswith("vprop prop_en 0 pwl(")
    times, levels = points[0::2], points[1::2]
    assert levels == ["{vdd}", "0", "0", "{vdd}"]
    assert times[0] == "0" and times[1] < 100e-12
    assert times[2] == pytest.approx(t_source + (delay_ui - 1) * UI, abs=0.06e-12)
    assert times[3] > times[2]


def test_prop_enable_follows_the_delay():
    early = pwl_points(lane.prop_enable(0.55e-9, 0.9)[0])[4]
    late = pwl_points(lane.prop_enable(0.55e-9, 2.3)[0])[4]
    assert late - early == pytest.approx(1.4 * UI, abs=0.1e-12)


@pytest.mark.parametrize("t_source, delay_ui", [
    (lane.LEAD_IN_START + 2.5 * UI, 2.25),
    (numpy.nan, 2.25),
    (0.52e-9, numpy.nan),
])
def test_prop_enable_rejects_a_short_lead_in_or_garbled_input(t_source, delay_ui):
    with pytest.raises(ValueError):
        lane.prop_enable(t_source, delay_ui)


def test_receiver_lines_take_prop_en_from_its_own_net():
    [line] = [line for line in lane.receiver_lines(3, 82, True) if line.startswith("xrx ")]
    ports = line.split()[1:]
    assert ports[4:7] == ["hi", "prop_en", "hi"]


@pytest.mark.parametrize("code, lsb, units", [
    (82, ["hi", "0", "hi", "hi"], 5),
    (127, ["0", "0", "0", "0"], 7),
    (128, ["hi", "hi", "hi", "hi"], 8),
    (0, ["hi", "hi", "hi", "hi"], 0),
    (255, ["0", "0", "0", "0"], 15),
])
def test_receiver_lines_drive_both_dac_line_groups(code, lsb, units):
    [line] = [line for line in lane.receiver_lines(3, code, True) if line.startswith("xrx ")]
    ports = line.split()[1:]
    assert ports[7:10] == ["hi", "hi", "0"]
    assert ports[10:14] == lsb
    assert ports[14:29] == ["0"] * units + ["hi"] * (15 - units)
    assert ports[29:33] == ["0" if level == "hi" else "hi" for level in lsb]
    assert ports[33:48] == ["hi"] * units + ["0"] * (15 - units)
    assert ports[48] == "data0" and ports[-3:] == ["vdd", "0", "vaskor_rx"]


# ------------------------------------------------------------------------------
# Clock against the loaded run
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("offset", [+2e-12, -3e-12])
def test_clock_drift_known_offset_before_the_arrival(offset):
    loaded = 116e-12 + numpy.arange(12) * PERIOD
    edges = loaded + offset
    edges[5:] += 40e-12
    arrival = loaded[4] + 10e-12
    assert lane.clock_drift(edges, loaded, arrival) == pytest.approx(offset, abs=1e-18)


def test_clock_drift_matches_edges_by_count_across_the_arrival():
    loaded = 116e-12 + numpy.arange(12) * PERIOD
    edges = loaded + 5e-12
    arrival = loaded[4] + 2e-12
    assert lane.clock_drift(edges, loaded, arrival) == pytest.approx(5e-12, abs=1e-18)


@pytest.mark.parametrize("edges, arrival", [
    (numpy.array([]), 1e-9),
    (1e-9 + numpy.arange(5) * PERIOD, 0.5e-9),
    (numpy.array([0.1e-9, numpy.nan]), 1e-9),
    (0.1e-9 + numpy.arange(5) * PERIOD, numpy.nan),
])
def test_clock_drift_rejects_missing_edges(edges, arrival):
    loaded = 0.1e-9 + numpy.arange(5) * PERIOD
    with pytest.raises(ValueError):
        lane.clock_drift(edges, loaded, arrival)


# ------------------------------------------------------------------------------
# Word sampling
# ------------------------------------------------------------------------------
WORDS        = 6
CLOCK_PHASE  = 300e-12
CHANGE_DELAY = 45e-12
RAMP         = 20e-12


def ramp_wave(t, change_times, levels):
    """Levels held between changes, with a linear ramp at each change."""
    corners_t, corners_v = [], []
    for change, before, after in zip(change_times, levels[:-1], levels[1:]):
        corners_t += [change, change + RAMP]
        corners_v += [before, after]
    return numpy.interp(t, corners_t, corners_v)


def demux_waves(data_bits, edge_bits, low=0.0, high=VDD):
    """ck_hw and the 16 outputs, with word k stable at the k-th rising edge of ck_hw."""
    t = numpy.arange(0.0, CLOCK_PHASE + (WORDS - 0.7) * WORD_PERIOD, STEP)
    rises = CLOCK_PHASE + numpy.arange(-1, WORDS + 1) * WORD_PERIOD
    clock_t = numpy.concatenate([rises - RAMP / 2, rises + RAMP / 2,
                                 rises + WORD_PERIOD / 2 - RAMP / 2,
                                 rises + WORD_PERIOD / 2 + RAMP / 2])
    clock_v = numpy.concatenate([numpy.zeros(rises.size), numpy.full(rises.size, VDD),
                                 numpy.full(rises.size, VDD), numpy.zeros(rises.size)])
    order = numpy.argsort(clock_t)
    waves = {"time": t, "v(ck_hw)": numpy.interp(t, clock_t[order], clock_v[order])}

    # Outputs change after each falling edge of ck_hw
    changes = CLOCK_PHASE + (numpy.arange(WORDS) - 0.5) * WORD_PERIOD + CHANGE_DELAY
    for name, bits in (("data", data_bits), ("edge", edge_bits)):
        words = numpy.asarray(bits).reshape(WORDS, 8)
        for position in range(8):
            levels = numpy.where(words[:, position] == 1, high, low)
            levels = numpy.concatenate([[low], levels])
            waves[f"v({name}{position})"] = ramp_wave(t, changes, levels)
    return waves


def random_bits(seed):
    return numpy.random.default_rng(seed).integers(0, 2, 8 * WORDS)


def test_sample_words_in_chronological_order():
    data_bits, edge_bits = random_bits(3), random_bits(4)
    waves = demux_waves(data_bits, edge_bits)
    times, data, edge = lane.sample_words(waves["time"], waves, VDD)

    expected_times = CLOCK_PHASE + numpy.arange(WORDS) * WORD_PERIOD - 0.1 * WORD_PERIOD
    assert times == pytest.approx(expected_times, abs=0.5e-12)
    assert data.tolist() == data_bits.tolist()
    assert edge.tolist() == edge_bits.tolist()


def test_sample_words_threshold_is_half_vdd():
    data_bits, edge_bits = random_bits(5), random_bits(6)
    waves = demux_waves(data_bits, edge_bits, low=0.3 * VDD, high=0.7 * VDD)
    _, data, edge = lane.sample_words(waves["time"], waves, VDD)
    assert data.tolist() == data_bits.tolist()
    assert edge.tolist() == edge_bits.tolist()


@pytest.mark.parametrize("first, second", [(2, 3), (3, 2), (0, 7)])
def test_sample_words_see_a_swapped_pair(first, second):
    data_bits, edge_bits = random_bits(8), random_bits(9)
    waves = demux_waves(data_bits, edge_bits)
    a, b = f"v(data{first})", f"v(data{second})"
    waves[a], waves[b] = waves[b], waves[a]
    _, data, _ = lane.sample_words(waves["time"], waves, VDD)

    expected = data_bits.reshape(WORDS, 8).copy()
    expected[:, [first, second]] = expected[:, [second, first]]
    assert data.tolist() == expected.reshape(-1).tolist()
    assert data.tolist() != data_bits.tolist()


@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_sample_words_reject_a_dead_clock_or_missing_output():
    data_bits, edge_bits = random_bits(10), random_bits(11)
    waves = demux_waves(data_bits, edge_bits)
    t = waves["time"]

    with pytest.raises(ValueError):
        lane.sample_words(t, dict(waves, **{"v(ck_hw)": numpy.zeros(t.size)}), VDD)
    with pytest.raises(ValueError):
        lane.sample_words(t, dict(waves, **{"v(data5)": waves["v(data5)"][:-1]}), VDD)
    with pytest.raises(KeyError):
        lane.sample_words(t, {key: value for key, value in waves.items()
                              if key != "v(edge6)"}, VDD)


# ------------------------------------------------------------------------------
# Solver
# ------------------------------------------------------------------------------
def fake_runs(monkeypatch, logs):
    """spice.run that writes each log in turn and fails where the log holds an error."""
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        log = logs[len(decks) - 1]
        (folder / f"{name}.log").write_text(log)
        if "Error" in log:
            raise spice.SpiceError(f"ngspice run failed, see {folder / name}.log")
        return log

    monkeypatch.setattr(lane.spice, "run", run)
    return decks


def test_simulate_runs_klu_first(tmp_path, monkeypatch):
    decks = fake_runs(monkeypatch, ["done"])
    assert lane.simulate(["lane"], 2e-9, ["v(ck_hw)"], tmp_path, "lane_long") == ("klu", "done")
    assert len(decks) == 1
    assert ".options rshunt=1e9 klu" in decks[0].splitlines()


def test_simulate_repeats_under_sparse_without_an_operating_point(tmp_path, monkeypatch):
    decks = fake_runs(monkeypatch, ["Error: Transient op failed, timestep too small", "done"])
    assert lane.simulate(["lane"], 2e-9, ["v(ck_hw)"], tmp_path, "lane_long") == ("sparse", "done")
    assert ".options rshunt=1e9 sparse" in decks[1].splitlines()
    assert decks[0].replace(" klu", " sparse") == decks[1]


@pytest.mark.parametrize("logs", [
    ["Error: timestep too small; time = 4.9e-09"],
    ["Error: Transient op failed, timestep too small", "Error: Transient op failed"],
])
def test_simulate_raises_on_any_other_failure(tmp_path, monkeypatch, logs):
    decks = fake_runs(monkeypatch, logs)
    with pytest.raises(spice.SpiceError):
        lane.simulate(["lane"], 2e-9, ["v(ck_hw)"], tmp_path, "lane_long")
    assert len(decks) == len(logs)


@pytest.mark.parametrize("step, expected", [(1e-12, "tran 1p 20000.0p 0 1p"),
                                             (2e-12, "tran 1p 20000.0p 0 2p")])
def test_transient_takes_the_maximum_step(step, expected):
    lines = lane.transient(20e-9, ["v(ck_hw)"], "lane.raw", step=step)
    [line] = [line for line in lines if line.startswith("tran ")]
    assert line == expected
    assert lines.index(spice.RUSAGE_COMMAND) == lines.index(line) + 1


def test_simulate_passes_the_step_to_the_deck(tmp_path, monkeypatch):
    decks = fake_runs(monkeypatch, ["done"])
    lane.simulate(["lane"], 2e-9, ["v(ck_hw)"], tmp_path, "lane_long", 2e-12)
    assert "tran 1p 2000.0p 0 2p" in decks[0].splitlines()


# ------------------------------------------------------------------------------
# Maximum step by corner
# ------------------------------------------------------------------------------
def test_every_locked_corner_has_a_step_of_one_or_two_picoseconds():
    assert set(lane.MAX_STEP) == {"tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"}
    assert all(lane.max_step(corner) in (1e-12, 2e-12) for corner in lane.MAX_STEP)


@pytest.mark.parametrize("corner", ["nokit_tt", "TT", ""])
def test_max_step_refuses_a_corner_not_in_the_table(corner):
    with pytest.raises(ValueError):
        lane.max_step(corner)


# ------------------------------------------------------------------------------
# Settling bits and stop time
# ------------------------------------------------------------------------------
def test_the_lane_sends_32_settling_bits_before_127_compared():
    assert (lane.SETTLE_BITS, lane.COMPARED_BITS) == (32, 127)
    assert lane.SENT_BITS == 32 + 127 + lane.TRAILING_BITS


def test_stop_time_covers_settling_compared_latency_and_a_word():
    t_source = 0.61e-9
    assert (lane.stop_time(t_source) - t_source) / UI == pytest.approx(32 + 127 + 11 + 8)


# ------------------------------------------------------------------------------
# Counts of a lane run
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("counters, uis, expected", [
    ({"points": 37000, "iterations": 129500}, 185.0, (200.0, 700.0)),
    ({"points": 18500, "iterations": 74000}, 92.5, (200.0, 800.0)),
])
def test_rates_a_ui(counters, uis, expected):
    assert lane.rates(counters, uis) == pytest.approx(expected)


# ------------------------------------------------------------------------------
# One lane run on stand-ins for ngspice
# ------------------------------------------------------------------------------
COUNTED_LOG = "Transient timepoints = 21944\nTransient iterations = 78085\n"


def stand_in_run(monkeypatch, tmp_path, log, end=None):
    """lane.run with the deck, ngspice, raw file and evaluation replaced."""
    t_source = 0.5057e-9
    tstop = lane.stop_time(t_source)
    waves = {"time": numpy.array([0.0, tstop if end is None else end])}
    waves.update({f"v(xrx.{node})": numpy.zeros(2) for node in ("ctlep", "ctlen", "lap", "lan")})

    def read_raw(path):
        return waves

    def evaluate(waves, vdd, setup):
        return {"errors": 0, "edge_errors": 0, "compared": 127, "delay": 44,
                "ci_edges": numpy.array([0.1e-9]), "track": numpy.zeros(1),
                "start_phase": -0.089, "end_phase": 0.023, "moved": 0.112, "latency": 15.2,
                "energy": 0.6}

    monkeypatch.setattr(lane, "receiver_finfets", lambda lines, folder: (868, "xpd 266"))
    monkeypatch.setattr(lane, "simulate", lambda *args: ("klu", log))
    monkeypatch.setattr(lane.spice, "read_raw", read_raw)
    monkeypatch.setattr(lane, "evaluate", evaluate)
    monkeypatch.setattr(lane, "clock_drift", lambda *args: 0.0)
    monkeypatch.setattr(lane.numpy, "savez", lambda *args, **kwargs: None)
    env = {"header": "h", "netlist": "n", "folder": tmp_path, "corner": "tt", "vdd": 0.7}
    bits = [1, 0] * 80
    return lane.run(env, "long", 3, 82, bits, t_source, 0.502, 2.2e-12, 2.24, -0.1, [],
                    numpy.array([0.1e-9]))


def test_run_reports_counts_a_ui_and_writes_its_record(monkeypatch, tmp_path, capsys):
    result = stand_in_run(monkeypatch, tmp_path, COUNTED_LOG)
    uis = 32 + 127 + 11 + 8 + 0.5057e-9 / UI
    assert result["uis"] == pytest.approx(uis)
    assert result["points_per_ui"] == pytest.approx(21944 / uis)
    assert result["iterations_per_ui"] == pytest.approx(78085 / uis)
    assert (result["finfets"], result["step"], result["errors"]) == (868, lane.MAX_STEP["tt"], 0)
    record = json.loads((tmp_path / "lane_long.json").read_text())
    assert record["setup"]["bits"] == [1, 0] * 80 and record["setup"]["offset"] == -0.1
    assert record["points"] == 21944 and record["bits"] == 127
    assert "868 FinFETs in the receiver" in capsys.readouterr().out


def test_run_fails_on_a_log_without_counters_after_writing_its_setup(monkeypatch, tmp_path):
    with pytest.raises(spice.SpiceError, match="rusage"):
        stand_in_run(monkeypatch, tmp_path, "No. of Data Rows : 21944\n")
    record = json.loads((tmp_path / "lane_long.json").read_text())
    assert "errors" not in record and record["setup"]["channel"] == "long"


def test_run_fails_on_a_deck_that_stopped_early(monkeypatch, tmp_path):
    with pytest.raises(spice.SpiceError, match="ends at"):
        stand_in_run(monkeypatch, tmp_path, COUNTED_LOG, end=4.9e-9)


def test_run_counts_a_short_pull_in_as_an_error(monkeypatch, tmp_path):
    monkeypatch.setattr(lane, "PULL_IN_MIN", 0.2)
    assert stand_in_run(monkeypatch, tmp_path, COUNTED_LOG)["errors"] == 1


def test_receiver_finfets_of_a_lane_deck(tmp_path):
    # The demultiplexers' parent sits in circuits/, its latch in the cell netlist.
    (tmp_path / "header.spice").write_text("* corner\n.model nmos_lvt bsimcmg_va type = 1\n"
                                           ".model pmos_lvt bsimcmg_va type = -1\n")
    (tmp_path / "cells.spice").write_text(
        ".subckt half a y vdd vss\nNp y a vdd vdd pmos_lvt nfin=2\nNn y a vss vss nmos_lvt "
        "nfin=2\n.ends half\n.subckt vaskor_rx a y vdd vss\nx1 a m vdd vss half\n"
        "x2 m y vdd vss half\n.ends vaskor_rx\n")
    lines = ["vaskor lane long", f".include {tmp_path / 'header.spice'}",
             f".include {tmp_path / 'cells.spice'}", "xrx in out vdd 0 vaskor_rx"]
    assert lane.receiver_finfets(lines, tmp_path) == (4, "x1 2, x2 2")
    with pytest.raises(spice.SpiceError, match="unknown subcircuit"):
        lane.receiver_finfets(lines[:2] + lines[3:], tmp_path)
