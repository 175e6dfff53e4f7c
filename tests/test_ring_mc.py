# ==============================================================================
# tests/test_ring_mc.py   Measures and seeded netlists of the mismatch bench
# ==============================================================================
import json
import math
import pathlib
import re
import time

import numpy
import pytest

from helpers import load_script

from vaskor import bench, dac, mismatch, ring
from vaskor.ringtable import RingTable

PROJECT = pathlib.Path(__file__).resolve().parent.parent


mc = load_script("ring_mc_bench", "benches/ring_mc.py")

PERIOD = 235e-12


# ------------------------------------------------------------------------------
# Kick walk of a die, with the seeded run stood in
# ------------------------------------------------------------------------------
def test_die_walk_reads_each_crossing_and_the_carry_frequencies(monkeypatch):
    jumps = {15: (0.0002, 0.0003), 127: (-0.0001, 0.0004), 239: (0.0005, -0.0002)}
    seen = {}

    def ring_run(env, cells, ring_text, seed, name, segments):
        seen["name"], seen["segments"] = name, segments
        _, windows = ring.schedule([(duration, {}) for duration, _ in segments])
        codes = [code for _, (_, code) in segments]
        switches = [start + ring.EDGE / 2 for start, _ in windows[1:]]
        lows = sorted(mc.KICK_CROSSINGS)
        phase_jumps = []
        for index, low in enumerate(lows):
            up, back = jumps.get(low, (0.0, 0.0))
            phase_jumps += [up / 2, back / 2] + ([0.0] if index + 1 < len(lows) else [])
        t = numpy.arange(0.0, windows[-1][1] + 0.5e-12, 1e-12)
        cycles = numpy.zeros_like(t)
        bounds = [0.0] + switches + [math.inf]
        for index, code in enumerate(codes):
            period = PERIOD / (1 + 300e-6 * code)
            cycles += numpy.clip(t - bounds[index], 0.0, bounds[index + 1] - bounds[index]) / period
        for switch, jump in zip(switches, phase_jumps):
            cycles += jump * (t >= switch)
        wave = {"time": t, "v(ri)": numpy.sin(2 * math.pi * cycles),
                "v(rib)": -numpy.sin(2 * math.pi * cycles),
                "v(rq)": -numpy.cos(2 * math.pi * cycles), "v(rqb)": numpy.cos(2 * math.pi * cycles)}
        return wave, windows

    monkeypatch.setattr(mc, "ring_run", ring_run)
    kicks, carry = mc.die_walk({}, "", "", 4, 3)
    assert seen["name"] == "walk_s4_b3"
    assert {band for _, (band, _) in seen["segments"]} == {3}
    assert [code for _, (_, code) in seen["segments"]] == dac.walk_codes(mc.KICK_CROSSINGS)
    assert set(kicks) == set(mc.KICK_CROSSINGS)
    for low, pair in jumps.items():
        assert kicks[low] == pytest.approx(pair, abs=2e-6)
    assert kicks[7] == pytest.approx((0.0, 0.0), abs=2e-6)
    assert set(carry) == {(3, 127), (3, 128)}
    assert carry[(3, 128)] / carry[(3, 127)] - 1 == pytest.approx(300e-6 / (1 + 300e-6 * 127),
                                                                  rel=1e-3)


# ------------------------------------------------------------------------------
# DAC steps and worst values
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("values, expected", [
    ([1.0, -3.0, 2.0], -3.0),
    ([-3.0, 1.0, 2.0], -3.0),
    ([2.0, 1.0, -3.0], -3.0),
    ([3.0, -1.0], 3.0),
    ([-1.0, 3.0], 3.0),
])
def test_worst_keeps_the_sign_in_either_order(values, expected):
    assert mc.worst_signed(values) == expected


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf]])
def test_worst_refuses_missing_values(values):
    with pytest.raises(bench.BenchError):
        mc.worst_signed(values)


def test_sigma_percent():
    assert mc.sigma_percent([1.0, 2.0, 3.0], "x") == pytest.approx(50.0)
    with pytest.raises(mismatch.MismatchError):
        mc.sigma_percent([1.0], "x")
    with pytest.raises(mismatch.MismatchError):
        mc.sigma_percent([1.0, math.nan], "x")


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def table(scale=1.0, band_step=0.04, span=0.08, top=4.9e9):
    points = {}
    for band in range(ring.BANDS):
        low = scale * top / (1 + span) * (1 - band_step) ** band
        points[(band, 0)] = low
        points[(band, 255)] = low * (1 + span)
    return RingTable(points)


def test_shift_is_the_common_scale():
    nominal = table()
    assert mc.shift(table(1.02), nominal) == pytest.approx(1.02)
    assert mc.shift(table(0.97), nominal) == pytest.approx(0.97)


def test_lock_band_is_the_nearest_at_code_128():
    reference = table()
    middles = {band: reference(band, 128) for band in range(ring.BANDS)}
    nearest = min(middles, key=lambda band: abs(math.log(middles[band] / 4.25e9)))
    assert mc.lock_band(reference) == nearest
    assert mc.lock_band(reference, middles[6] * 1.001) == 6
    assert mc.lock_band(reference, middles[1] / 1.001) == 1


# ------------------------------------------------------------------------------
# Seeded netlists
# ------------------------------------------------------------------------------
CELLS = (PROJECT / "circuits" / "ring_stage.sp").read_text() \
    + (PROJECT / "circuits" / "ring_dac.sp").read_text() \
    + (PROJECT / "circuits" / "bias.sp").read_text() \
    + (PROJECT / "circuits" / "clk_buf.sp").read_text()
RING = (PROJECT / "circuits" / "ring.sp").read_text()


def draws(text):
    return [float(value) for value in re.findall(r"delvtrand=\{([-0-9.]+)\*", text)]


def test_every_instance_gets_its_own_draws():
    texts, names = mc.copies(CELLS, 5, mc.RING_CELLS)
    assert len(names["ring_stage"]) == 4 and len(set(names["ring_stage"])) == 4
    stages = [draws(text) for text in texts if text.startswith(".subckt ring_stage_s5_")]
    assert len(stages) == 4
    assert all(stages[0] != other for other in stages[1:])

    # the reference mirror's two halves lead their cells and must not share a draw
    bias = draws(next(text for text in texts if text.startswith(".subckt bias_s5_")))
    dac = draws(next(text for text in texts if text.startswith(".subckt ring_dac_s5_")))
    assert bias[0] != dac[0]


def test_nominal_die_keeps_the_cells():
    texts, names = mc.copies(CELLS, None, mc.RING_CELLS)
    assert texts == []
    assert names["ring_stage"] == ["ring_stage"] * 4 and names["bias"] == ["bias"]


def test_ring_parent_places_each_stage():
    text = mc.ring_parent(RING, ["a", "b", "c", "d"], "ring_s7")
    assert text.startswith(".subckt ring_s7 vring ")
    instances = [line.split()[-1] for line in text.splitlines() if line.startswith("x")]
    assert instances == ["a", "b", "c", "d"]
    with pytest.raises(bench.BenchError):
        mc.ring_parent(RING, ["a", "b", "c"], "ring_s7")
    with pytest.raises(bench.BenchError):
        mc.ring_parent(RING, ["a", "b", "c", "d", "e"], "ring_s7")


def test_placed_core_puts_each_buffer_on_its_copy():
    names = {"ring_dac": ["dac_x"], "clk_buf": ["b1", "b2", "b3", "b4"]}
    lines = mc.placed_core(names, "ring_x")
    last = {line.split()[0]: line.split()[-1] for line in lines if line.startswith("x")}
    assert last == {"xdac": "dac_x", "xring": "ring_x", "xbi": "b1", "xbib": "b2",
                    "xbq": "b3", "xbqb": "b4"}


# ------------------------------------------------------------------------------
# DC currents
# ------------------------------------------------------------------------------
def dc_plot(**changes):
    plot = {"i(vring)": numpy.array([8.5e-4]), "i(vctle1)": numpy.array([-1.7e-3]),
            "i(vctle2)": numpy.array([-1.6e-3]), "i(vla1)": numpy.array([-1.4e-3]),
            "i(vla2)": numpy.array([-1.3e-3])}
    plot.update(changes)
    return {name: value for name, value in plot.items() if value is not None}


def test_dc_currents_are_positive_into_the_circuit():
    currents = mc.dc_currents(dc_plot())
    assert currents == pytest.approx({"vring": 8.5e-4, "vctle1": 1.7e-3, "vctle2": 1.6e-3,
                                      "vla1": 1.4e-3, "vla2": 1.3e-3})


@pytest.mark.parametrize("changes", [
    {"i(vla2)": None},
    {"i(vring)": numpy.array([math.nan])},
    {"i(vctle1)": numpy.array([1.7e-3])},
    {"i(vring)": numpy.array([-8.5e-4])},
    {"i(vla1)": numpy.array([-1.4e-3, -1.4e-3])},
])
def test_dc_currents_refuse_missing_or_reversed_values(changes):
    with pytest.raises(bench.BenchError):
        mc.dc_currents(dc_plot(**changes))


# ------------------------------------------------------------------------------
# Ring supply and failed dies
# ------------------------------------------------------------------------------
def fake_die(scale, smallest, largest, kicks, carry=1.5, other=(15, 0.0, 0.0)):
    """A die whose steps are 1.5 counts but for the smallest at code 40, the
    largest at code 200 and the first carry, with kicks up and back at 127 to
    128 and at one other crossing."""
    steps = numpy.full(255, 1.5)
    steps[40], steps[200], steps[127] = smallest, largest, carry
    die_table = table(scale)
    points = dict(die_table.points)
    points.update({(3, 127): 4.2e9 * scale, (3, 128): 4.2e9 * scale * (1 + carry * mc.ring.COUNT)})
    walked = {low: (0.0, 0.0) for low in mc.KICK_CROSSINGS}
    walked[other[0]] = other[1:]
    walked[127] = kicks
    return {"table": die_table, "band": 3, "lock": 90, "steps": steps, "kicks": walked,
            "vring": 0.41, "slope": 3.5e6, "cover": 100.0, "points": points,
            "derived": {(3, 15): 4.1e9 * scale, (3, 16): 4.1e9 * scale * (1 + 1.5 * mc.ring.COUNT)}}


def printed(capsys):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in capsys.readouterr().out.splitlines() if " = " in line)}


@pytest.mark.parametrize("order", [1, -1])
def test_ring_figures_keep_the_worst_step_and_kick_in_either_order(monkeypatch, capsys, order,
                                                                  tmp_path):
    dies = {None: fake_die(1.0, 1.4, 1.6, (0.0, 0.0)),
            0: fake_die(1.02, -0.5, 2.0, (0.004, -0.002), carry=1.2, other=(15, -0.006, 0.0)),
            1: fake_die(0.98, 0.3, 2.6, (0.001, 0.010), carry=-0.3, other=(239, 0.0, 0.0008)),
            2: fake_die(1.00, 1.1, 1.9, (0.0, 0.001), carry=1.0, other=(7, 0.0002, -0.0003))}
    seeds = (0, 1, 2)[::order]
    monkeypatch.setattr(mc.mismatch, "SEEDS", seeds)
    monkeypatch.setattr(mc, "ring_die", lambda env, cells, text, seed: dies[seed])
    monkeypatch.setattr(mc.ring, "CIRCUITS", PROJECT / "circuits")
    mc.ring_part({"folder": tmp_path, "corner": "tt"}, "")
    out = capsys.readouterr().out
    found = {name.strip(): float(value) for name, value in
             (line.split("=") for line in out.splitlines() if " = " in line)}
    assert found["dac_step_min_counts"] == -0.5
    assert found["dac_step_max_counts"] == 2.6
    assert found["dac_step_carry_min_counts"] == -0.3
    assert found["seeds_not_monotonic"] == 2
    assert found["glitch_kick_ui"] == pytest.approx(0.010)
    assert found["kick_up_ui"] == pytest.approx(-0.006)
    assert found["kick_back_ui"] == pytest.approx(0.010)
    assert "worst kick up: -0.006000 UI (seed  0, 15 to 16)" in out
    assert "worst kick back: +0.010000 UI (seed  1, 128 to 127)" in out
    assert found["freq_sigma_pct"] == pytest.approx(100 * numpy.std([1.02, 0.98, 1.0], ddof=1),
                                                    rel=1e-4)
    assert found["f_high_min_ghz"] == pytest.approx(0.98 * 4.9)
    assert f"lowest smallest step: seed  0, table {tmp_path / 'tables' / 's0.json'}" in out
    assert "steps -0.500 at 40 to 41 and +2.000 at 200 to 201 counts" in out


@pytest.mark.parametrize("error", [ring.RingError("ends at 3.1 ns of 5.0 ns"),
                                   mc.spice.SpiceError("ngspice run failed"),
                                   KeyError("v(vring)")])
def test_a_failed_die_stops_the_ring_part(monkeypatch, capsys, error):
    started = []

    def die(env, cells, text, seed):
        started.append(seed)
        if seed == 2:
            raise error
        if seed is not None and seed > 2:
            time.sleep(0.05)
        return fake_die(1.0, 1.4, 1.6, (0.0, 0.0))

    monkeypatch.setattr(mc.mismatch, "SEEDS", tuple(range(12)))
    monkeypatch.setattr(mc, "ring_die", die)
    with pytest.raises(bench.BenchError, match="seed  2"):
        mc.ring_part({"folder": pathlib.Path("/nonexistent"), "corner": "tt"}, "")
    assert "=" not in capsys.readouterr().out
    assert len(started) < 8


def test_a_failed_operating_point_stops_the_dc_part(monkeypatch, capsys):
    def die(header, netlist, folder, cells, seed):
        if seed == 1:
            raise mc.spice.SpiceError("ngspice run failed, see dc_s1.log")
        return {"vring": 8.5e-4, "vctle1": 1.7e-3, "vctle2": 1.6e-3, "vla1": 1.4e-3,
                "vla2": 1.3e-3}

    monkeypatch.setattr(mc.mismatch, "SEEDS", (0, 1, 2))
    monkeypatch.setattr(mc, "dc_die", die)
    env = {"header": "h", "netlist": "n", "folder": pathlib.Path(".")}
    with pytest.raises(bench.BenchError, match="seed  1: ngspice"):
        mc.dc_part(env, "")
    assert "=" not in capsys.readouterr().out


def test_dc_figures_are_known_spreads(monkeypatch, capsys):
    reference = {None: 8.0e-4, 0: 8.4e-4, 1: 7.6e-4, 2: 8.0e-4}
    tails = {None: 1.0e-3, 0: 1.1e-3, 1: 1.0e-3, 2: 0.95e-3}

    def die(header, netlist, folder, cells, seed):
        return {"vring": reference[seed], "vctle1": tails[seed], "vctle2": tails[seed],
                "vla1": 1.3e-3, "vla2": 1.3e-3}

    monkeypatch.setattr(mc.mismatch, "SEEDS", (0, 1, 2))
    monkeypatch.setattr(mc, "dc_die", die)
    mc.dc_part({"header": "h", "netlist": "n", "folder": pathlib.Path(".")}, "")
    found = printed(capsys)
    assert found["ref_current_sigma_pct"] == pytest.approx(5.0)
    assert found["ref_current_low_pct"] == pytest.approx(-5.0)
    assert found["ref_current_high_pct"] == pytest.approx(5.0)
    assert found["tail_ctle_worst_pct"] == pytest.approx(10.0)
    assert found["tail_la_sigma_pct"] == 0.0


def test_seeded_copies_carry_the_stated_sigma():
    texts, _ = mc.copies(CELLS, 3, ("ring_dac",))
    assert texts[0].count(f"*{mc.SIGMA_VT:g}/sqrt(") == len(draws(texts[0])) > 10


def test_unknown_form_stops_before_any_run(monkeypatch):
    monkeypatch.setattr(mc.sys, "argv", ["ring_mc.py", "transient"])
    with pytest.raises(bench.BenchError, match="forms"):
        mc.main()


def test_each_die_writes_its_measured_and_derived_points(tmp_path):
    die = fake_die(1.0, 1.4, 1.6, (0.0, 0.0), carry=-2.0)
    path = mc.write_table(tmp_path, "ss_cold", 5, die)
    record = json.loads(path.read_text())
    assert path.name == "s5.json"
    assert record["corner"] == "ss_cold" and record["seed"] == 5 and record["band"] == 3
    assert record["lock"] == 90 and record["slope_counts_per_ua"] == pytest.approx(3.5)
    rows = {(band, code): hertz for band, code, hertz in record["ring"]}
    assert rows[(3, 128)] < rows[(3, 127)]
    assert rows[(3, 128)] / rows[(3, 127)] - 1 == pytest.approx(-2.0 * mc.ring.COUNT)
    assert record["steps"]["127-128"] == -2.0
    assert record["steps"]["90-91"] == 1.5
    assert len(record["steps"]) == 16
    assert record["derived"] == [[3, 15], [3, 16]]
    assert len(rows) == len(die["points"]) + 2


def test_a_written_die_loads_as_a_ring_table(tmp_path):
    from vaskor import ringtable

    die = fake_die(1.0, 1.4, 1.6, (0.0, 0.0), carry=-2.0)
    loaded = ringtable.read_die(mc.write_table(tmp_path, "tt", 3, die))
    assert loaded["steps"][(127, 128)] == -2.0
    assert loaded["table"](3, 16) == pytest.approx(4.1e9 * (1 + 1.5 * mc.ring.COUNT))


# ------------------------------------------------------------------------------
# Lock code and derived points
# ------------------------------------------------------------------------------
def test_lock_code_is_linear_between_the_ends():
    die_table = RingTable({**{(band, 0): 4.0e9 for band in range(ring.BANDS)},
                           **{(band, 255): 4.51e9 for band in range(ring.BANDS)}})
    assert mc.lock_code(die_table, 2, 4.25e9) == 125
    assert mc.lock_code(die_table, 2, 4.0e9) == 0
    assert mc.lock_code(die_table, 2, 3.0e9) == 0
    assert mc.lock_code(die_table, 2, 5.0e9) == 255


def test_derived_points_follow_the_current():
    # frequency 1e13 Hz per A plus a square term; the fit is exact through three codes
    currents = 8e-4 + 4.4e-7 * numpy.arange(256)
    currents[64:] += 1e-7

    def hertz(current):
        return 3.0e9 + 1e12 * current + 2e14 * current ** 2

    measured = {code: hertz(currents[code]) for code in (0, 90, 255)}
    derived = mc.derived_points(3, currents, measured, [63, 64])
    assert derived[(3, 63)] == pytest.approx(hertz(currents[63]), rel=1e-9)
    assert derived[(3, 64)] == pytest.approx(hertz(currents[64]), rel=1e-9)
    assert derived[(3, 64)] > derived[(3, 63)]


@pytest.mark.parametrize("measured", [{}, {0: 4.0e9}, {0: 4.0e9, 1: 4.1e9, 2: 4.2e9}])
def test_derived_points_refuse_too_few_or_coincident_codes(measured):
    currents = numpy.full(256, 8e-4)
    currents[3:] += numpy.arange(253) * 4.4e-7
    with pytest.raises(ring.RingError):
        mc.derived_points(3, currents, measured, [15, 16])


def test_boundaries_are_the_unary_carries():
    assert mc.BOUNDARIES[0] == (15, 16) and mc.BOUNDARIES[-1] == (239, 240)
    assert len(mc.BOUNDARIES) == 15 and mc.FIRST_CARRY in mc.BOUNDARIES


def test_dc_deck_drives_the_dac_lines_at_code_128():
    names = {"bias": ["bias"], "ring_dac": ["ring_dac"], "ctle_stage": ["c1", "c2"],
             "la_stage": ["l1", "l2"]}
    text = mc.dc_deck("h", "n", [], names, "dc.raw", None)
    xdac = [line for line in text.splitlines() if line.startswith("xdac")][0].split()
    assert xdac[1:39] == dac.DAC_NETS and xdac[-1] == "ring_dac"
    assert "vunit7n   unit7n   0      {vdd*0}" in text
    assert "vunit8n   unit8n   0      {vdd*1}" in text
    assert "vlsb0n    lsb0n    0      {vdd*1}" in text
    assert "vunit7    unit7    0      {vdd*1}" in text
    assert "vunit8    unit8    0      {vdd*0}" in text
