# ==============================================================================
# tests/test_receiver_bench.py   Failures of the model and lane benches
# ==============================================================================
import importlib.util
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("receiver", ROOT / "benches" / "receiver.py")
receiver = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(receiver)


# ------------------------------------------------------------------------------
# Reported failures
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("error", [receiver.frontend.FrontEndError("no operating point"),
                                   receiver.cosim.CosimError("Icarus stopped")])
def test_a_front_end_or_cosim_failure_exits_1_with_its_cause_and_cpu(monkeypatch, capsys, error):
    def failing():
        raise error

    monkeypatch.setattr(receiver, "main", failing)
    monkeypatch.setattr(sys, "argv", ["receiver.py", "model"])
    with pytest.raises(SystemExit) as stop:
        receiver.bench.run(receiver.main, "model", errors=receiver.REPORTED)
    assert stop.value.code == 1
    out, err = capsys.readouterr()
    assert f"model failed: {error}" in err
    assert "model CPU" in out


def test_the_bench_script_reports_a_missing_environment():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "receiver.py"), "model"],
                          cwd=ROOT, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode == 1
    assert "model failed:" in done.stderr and "SIGNOFF_HEADER" in done.stderr
    assert "model CPU" in done.stdout


# ------------------------------------------------------------------------------
# Lane bench: codes, loaded clock and start side of each channel
# ------------------------------------------------------------------------------
FAST = receiver.lane.HALF_RATE_HZ * (1 + 600e-6)
SLOW = receiver.lane.HALF_RATE_HZ * (1 - 300e-6)


DIGEST = "d1" * 32


def fake_lane(monkeypatch, tmp_path, codes, rings, cases=None):
    """lane_bench on stand-ins for every run; returns the clock, case and lane calls.

    cases is the folder of stored cases, an empty one by default, and the
    run's own digest is DIGEST.
    """
    calls = {"loaded": [], "lane": [], "pieces": []}

    def clock_pieces(env, band, code, parts):
        calls["pieces"].append((band, code))
        return 1.0, 0.005, -0.006, 0.8

    def measure_case(env, table, factor, up_step, dn_step, latency, kicks, kicks_note,
                     clock_code):
        calls["kicks"] = (kicks, kicks_note)
        calls["clock_code"] = clock_code
        return {"aperture_s": 1.4e-12,
                "waves": {"long": {"delay_ui": 2.2}, "short": {"delay_ui": 1.3}}}

    def measure_code(header, netlist, folder, band, code):
        return 4.2e9

    def run_modes(case, scenario, folder, modes, **options):
        calls["case"] = case
        calls["known"] = options["lazy_ring"]["known"]
        return {mode: {"lock_s": 50e-6, "band": codes[mode][0], "dac": codes[mode][1],
                       "phase": {"long": 0.5, "short": 0.3}[mode], "ring_hz": 4.25e9}
                for mode in modes}

    def loaded_clock(header, netlist, folder, band, dac, stop):
        calls["loaded"].append((band, dac))
        return rings[(band, dac)], 0.6e-9 + numpy.arange(20) * 2 * receiver.lane.UI

    def run(env, channel, band, dac, bits, t_source, lock, aperture, delay_ui, offset,
            initial, edges):
        calls["lane"].append({"channel": channel, "codes": (band, dac), "lock": lock,
                              "offset": offset})
        return {"errors": 0, "bits": 127, "pull_in": 0.1, "phase_offset": 0.02,
                "energy": 0.6, "cpu": 1.0, "uis": 185.0, "finfets": 1212,
                "points_per_ui": 100.0, "iterations_per_ui": 350.0}

    monkeypatch.setattr(receiver, "clock_pieces", clock_pieces)
    monkeypatch.setattr(receiver.model, "measure_case", measure_case)
    monkeypatch.setattr(receiver.cosim, "run_modes", run_modes)
    monkeypatch.setattr(receiver.ring, "loaded_clock", loaded_clock)
    monkeypatch.setattr(receiver.ring, "measure_code", measure_code)
    monkeypatch.setattr(receiver.lane, "run", run)
    monkeypatch.setattr(receiver.model, "circuit_digest", lambda header, netlist: DIGEST)
    if cases is None:
        cases = tmp_path / "cases"
        cases.mkdir()
    monkeypatch.setattr(receiver, "CASES", cases)
    folder = tmp_path / "run"
    folder.mkdir(parents=True)
    env = {"header": "h", "netlist": "n", "folder": folder, "corner": "tt", "vdd": 0.7}
    receiver.lane_bench(env)
    return calls


@pytest.mark.parametrize("rings, offsets", [
    ({(3, 82): FAST, (3, 90): SLOW}, {"long": -0.1, "short": +0.1}),
    ({(3, 82): SLOW, (3, 90): FAST}, {"long": +0.1, "short": -0.1}),
])
def test_lane_runs_each_channel_at_its_own_codes_from_the_side_its_drift_opposes(
        monkeypatch, tmp_path, capsys, rings, offsets):
    calls = fake_lane(monkeypatch, tmp_path, {"long": (3, 82), "short": (3, 90)}, rings)
    assert calls["loaded"] == [(3, 82), (3, 90)]
    assert [(call["channel"], call["codes"], call["lock"], call["offset"])
            for call in calls["lane"]] == [("long", (3, 82), 0.5, offsets["long"]),
                                           ("short", (3, 90), 0.3, offsets["short"])]
    out = capsys.readouterr().out
    for channel, offset in offsets.items():
        side = "early" if offset < 0 else "late"
        assert f"sampling starts {side}, 0.10 UI" in out
        assert f"start_offset_{channel}_ui = {offset:g}" in out
    assert "settle_bits = 32" in out


def test_lane_measures_the_loaded_clock_once_when_both_modes_share_codes(monkeypatch, tmp_path,
                                                                          capsys):
    calls = fake_lane(monkeypatch, tmp_path, {"long": (6, 156), "short": (6, 156)},
                      {(6, 156): FAST})
    assert calls["loaded"] == [(6, 156)]
    assert calls["known"] == {"4,128": 4.2e9}
    assert calls["kicks"] == (None, receiver.LANE_KICK_NOTE)
    assert calls["pieces"] == [(4, 128)] and calls["clock_code"] == (4, 128)
    assert [call["offset"] for call in calls["lane"]] == [-0.1, -0.1]
    out = capsys.readouterr().out
    assert "drift_long_ui = -0.0762" in out and "drift_short_ui = -0.0762" in out


# ------------------------------------------------------------------------------
# Lane bench: the corner's stored case or its own measurements
# ------------------------------------------------------------------------------
def stored_file(folder, **changes):
    """tests/cases/tt.json as make cases writes it, with kicks, in folder."""
    from test_model import synthetic_case, typed_kicks
    case = dict(synthetic_case(), digest=DIGEST, clock_code=[4, 224],
                kicks=typed_kicks({127: (0.0002, -0.0003)}), up_step=0.00547, dn_step=-0.00648,
                note="generated by tests/cases/generate.py from a model run")
    del case["kicks_note"]
    case.update(changes)
    case = {key: value for key, value in case.items() if value is not None}
    folder.mkdir(exist_ok=True)
    (folder / "tt.json").write_text(receiver.json.dumps(case))
    return case


def test_lane_takes_a_stored_case_of_its_own_digest_and_measures_none_of_it(
        monkeypatch, tmp_path, capsys):
    stored = stored_file(tmp_path / "cases")
    calls = fake_lane(monkeypatch, tmp_path, {"long": (3, 82), "short": (3, 90)},
                      {(3, 82): FAST, (3, 90): SLOW}, cases=tmp_path / "cases")
    assert calls["pieces"] == [] and "kicks" not in calls
    case = calls["case"]
    for key in ("ring_load_factor", "up_step", "dn_step", "latency_ui", "bias_settle_s",
                "noise_v", "offset_sigma_v", "jitter_ui", "aperture_s", "waves", "kicks",
                "clock_code"):
        assert case[key] == stored[key]
    assert case["ring"] == [] and case["digest"] == DIGEST and "kicks_note" not in case
    receiver.model.check_case(case, need_ring=False)
    receiver.environment.check_case(case, ring=False)
    assert calls["known"] == {"4,128": 4.2e9}
    assert calls["loaded"] == [(3, 82), (3, 90)]
    out = capsys.readouterr().out
    used = [line for line in out.splitlines() if line.startswith("stored case")]
    assert len(used) == 1 and used[0].startswith("stored case used: ")
    assert "tt.json" in used[0] and "band 4 code 224" in used[0]
    assert "UP +0.547%, DN -0.648%" in used[0] and "kicks of 5 crossings at band 3" in used[0]
    parts = [line for line in out.splitlines() if line.startswith("lane CPU by part: ")]
    assert parts[0].startswith("lane CPU by part: stored case 0 s, logic and ring codes")
    assert "front end" not in parts[0] and "load factor" not in parts[0]


@pytest.mark.parametrize("changes, reason", [
    ({"digest": "e7" * 32}, "has digest e7e7e7e7e7e7e7e7, this run d1d1d1d1d1d1d1d1"),
    ({"digest": None}, "holds no digest"),
    (None, "does not exist"),
])
def test_lane_measures_its_own_case_where_the_stored_one_does_not_match(
        monkeypatch, tmp_path, capsys, changes, reason):
    if changes is not None:
        stored_file(tmp_path / "cases", **changes)
    else:
        (tmp_path / "cases").mkdir()
    calls = fake_lane(monkeypatch, tmp_path, {"long": (3, 82), "short": (3, 90)},
                      {(3, 82): FAST, (3, 90): SLOW}, cases=tmp_path / "cases")
    assert calls["pieces"] == [(4, 128)]
    assert calls["kicks"] == (None, receiver.LANE_KICK_NOTE)
    assert calls["loaded"] == [(3, 82), (3, 90)]
    out = capsys.readouterr().out
    lines = [line for line in out.splitlines() if line.startswith("stored case")]
    assert len(lines) == 1 and lines[0].startswith("stored case not used: ")
    assert reason in lines[0] and "tt.json" in lines[0]


def test_a_measured_lane_case_passes_the_case_checks(monkeypatch, tmp_path):
    from test_model import clean_wave
    wave = {"phases": 16, "delay_ui": 2.3, "wave": clean_wave().tolist()}
    front = {"bias_settle_s": 1.1e-9, "aperture_s": 3.6e-12, "offset_sigma_v": 6.5e-3,
             "channels": {}}
    monkeypatch.setattr(receiver.model, "front_end", lambda env: front)
    monkeypatch.setattr(receiver.model, "circuit_digest", lambda header, netlist: DIGEST)

    class Front:
        def wave(self, bits, node):
            return numpy.array(wave["wave"]), wave["delay_ui"]

    for channel in ("long", "short"):
        front["channels"][channel] = {"model": Front(), "noise": {"la_v": 0.012}}
    env = {"header": "h", "netlist": "n", "folder": tmp_path, "corner": "tt", "vdd": 0.7}
    case = receiver.model.measure_case(env, None, 1.0, 0.005, -0.006, 0.8, kicks=None,
                                       kicks_note=receiver.LANE_KICK_NOTE,
                                       clock_code=receiver.CORRECTION)
    assert case["digest"] == DIGEST and case["clock_code"] == [4, 128]
    receiver.environment.check_case(receiver.json.loads(receiver.json.dumps(case)), ring=False)


def test_lane_stops_on_a_garbled_stored_case_or_one_of_another_corner(monkeypatch, tmp_path):
    stored_file(tmp_path / "cases", up_step="big")
    with pytest.raises(receiver.environment.CaseError, match="up_step"):
        fake_lane(monkeypatch, tmp_path / "a", {"long": (3, 82), "short": (3, 90)},
                  {(3, 82): FAST, (3, 90): SLOW}, cases=tmp_path / "cases")
    stored_file(tmp_path / "cases", corner="ss_hot")
    with pytest.raises(receiver.bench.BenchError, match="ss_hot"):
        fake_lane(monkeypatch, tmp_path / "b", {"long": (3, 82), "short": (3, 90)},
                  {(3, 82): FAST, (3, 90): SLOW}, cases=tmp_path / "cases")


def test_lane_refuses_a_corner_without_a_step_before_any_run(monkeypatch, tmp_path):
    def untouched(*args, **kwargs):
        raise AssertionError("a run started")

    monkeypatch.setattr(receiver, "clock_pieces", untouched)
    env = {"header": "h", "netlist": "n", "folder": tmp_path, "corner": "nokit_tt", "vdd": 0.7}
    with pytest.raises(ValueError, match="no maximum step"):
        receiver.lane_bench(env)


# ------------------------------------------------------------------------------
# Model bench: jtol on the worst seed's table
# ------------------------------------------------------------------------------
def die_file(folder, name, steps, corner="tt"):
    rows = [[band, code, 4.0e9 * (1 - 0.04 * band) * (1 + 0.08 * code / 255)]
            for band in range(8) for code in (0, 255)]
    rows += [[3, 127, 3.76e9 * (1 + 0.08 * 127 / 255)], [3, 128, 3.76e9 * (1 + 0.08 * 126 / 255)]]
    record = {"corner": corner, "seed": int(name.rsplit("_s", 1)[1]), "sigma_vt": 0.008,
              "band": 3, "steps": steps, "ring": rows}
    path = folder / f"{name}.json"
    path.write_text(receiver.json.dumps(record))
    return path


@pytest.mark.parametrize("first, second", [(-3.0, -1.0), (-1.0, -3.0)])
def test_worst_die_is_the_most_negative_step_in_either_order(tmp_path, first, second):
    die_file(tmp_path, "old_dac_tt_s4", {"127-128": first, "63-64": 1.2})
    die_file(tmp_path, "old_dac_tt_s9", {"127-128": second, "63-64": 1.2})
    die_file(tmp_path, "old_dac_ss_cold_s2", {"127-128": -9.0})
    die = receiver.worst_die("tt", tmp_path)
    assert die["name"] == ("old_dac_tt_s4" if first < second else "old_dac_tt_s9")


def test_worst_die_prefers_the_mended_dac_and_none_without_tables(tmp_path):
    assert receiver.worst_die("tt", tmp_path) is None
    die_file(tmp_path, "old_dac_tt_s4", {"127-128": -3.0})
    assert receiver.worst_die("tt", tmp_path)["name"] == "old_dac_tt_s4"
    die_file(tmp_path, "new_dac_tt_s11", {"127-128": 0.6})
    assert receiver.worst_die("tt", tmp_path)["name"] == "new_dac_tt_s11"


def test_worst_seed_jtol_names_its_table_and_prints_the_figure(tmp_path, monkeypatch, capsys):
    die_file(tmp_path, "old_dac_tt_s4", {"127-128": -2.2, "63-64": 1.5})
    seen = {}

    def jitter_tolerance(case):
        seen["case"] = case
        return 0.5125

    monkeypatch.setattr(receiver.model, "jitter_tolerance", jitter_tolerance)
    case = {"corner": "tt", "note": "model bench at tt", "ring_load_factor": 0.98}
    receiver.worst_seed_jtol(case, tmp_path)
    out = capsys.readouterr().out
    assert "old_dac_tt_s4" in out and "-2.20 counts at codes 127 to 128" in out
    assert "ring table: band 3 falls at code 128" in out
    assert "jtol_worst_seed_uipp = 0.5125" in out
    table = receiver.RingTable.from_list(seen["case"]["ring"])
    assert table(3, 127) == pytest.approx(0.98 * 3.76e9 * (1 + 0.08 * 127 / 255), rel=1e-12)


def test_worst_seed_jtol_without_a_table_says_so(tmp_path, capsys):
    receiver.worst_seed_jtol({"corner": "tt", "ring_load_factor": 1.0}, tmp_path)
    assert "jtol_worst_seed_uipp not measured" in capsys.readouterr().out


def test_worst_seed_jtol_fails_on_a_garbled_table(tmp_path):
    (tmp_path / "old_dac_tt_s4.json").write_text("{garbled")
    with pytest.raises(receiver.ringtable.TableError, match="cannot read"):
        receiver.worst_seed_jtol({"corner": "tt", "ring_load_factor": 1.0}, tmp_path)


def test_worst_seed_jtol_names_a_loop_failure_and_prints_no_figure(tmp_path, monkeypatch, capsys):
    die_file(tmp_path, "old_dac_tt_s4", {"127-128": -2.2})

    def jitter_tolerance(case):
        raise receiver.model.ModelError("the loop misses an estimated 1e-12 with no SJ at all")

    monkeypatch.setattr(receiver.model, "jitter_tolerance", jitter_tolerance)
    receiver.worst_seed_jtol({"corner": "tt", "note": "n", "ring_load_factor": 1.0}, tmp_path)
    out = capsys.readouterr().out
    assert "jtol_worst_seed_uipp not measured on old_dac_tt_s4: the loop misses" in out
    assert "jtol_worst_seed_uipp =" not in out


# ------------------------------------------------------------------------------
# Model bench: kicks at the lock band
# ------------------------------------------------------------------------------
def stub_kicks(monkeypatch, drop=None):
    """dac.ramp_kicks replaced by distinct typed-in pairs; returns the calls it saw."""
    calls = []

    def ramp_kicks(header, netlist, folder, band, first, last, plan=None):
        calls.append((header, netlist, str(folder), band, first, last, plan))
        pairs = {low: (0.001 * low / 100, -0.002) for low in range(first, last)}
        pairs.pop(drop, None)
        return pairs

    monkeypatch.setattr(receiver.dac, "ramp_kicks", ramp_kicks)
    return calls


def test_the_kicks_are_measured_over_the_ramp_of_the_lock_band(tmp_path, monkeypatch, capsys):
    calls = stub_kicks(monkeypatch)
    env = {"header": "h", "netlist": "n", "folder": tmp_path, "corner": "tt"}
    parts = receiver.Parts()
    kicks, note = receiver.lock_band_kicks(env, 5, parts)
    assert calls == [("h", "n", str(tmp_path / "kicks"), 5, 119, 128, receiver.dac.QUIET)]
    assert note is None and kicks["band"] == 5 and "model bench at tt" in kicks["source"]
    assert [low for low, _, _ in kicks["crossings"]] == list(range(119, 128))
    assert kicks["crossings"][-1] == [127, pytest.approx(0.00127), -0.002]
    assert "kicks" in parts.seconds
    assert "kick at band 5, 127 to 128: up +0.00127 UI, back -0.00200 UI" in capsys.readouterr().out


def test_a_kick_measurement_that_misses_every_crossing_of_a_depth_fails(tmp_path, monkeypatch):
    stub_kicks(monkeypatch, drop=123)
    env = {"header": "h", "netlist": "n", "folder": tmp_path, "corner": "tt"}
    with pytest.raises(receiver.model.ModelError, match="carry depth 2"):
        receiver.lock_band_kicks(env, 3, receiver.Parts())


def test_the_model_bench_writes_the_kicks_into_its_case(tmp_path, monkeypatch):
    calls = stub_kicks(monkeypatch)

    def measure_table(header, netlist, folder, codes):
        return {(band, code): 4.25e9 * (1.2 - 0.05 * band) * (1 + code / 3000)
                for band, code in codes}

    def measure_case(env, table, factor, up_step, dn_step, latency, kicks, kicks_note,
                     clock_code):
        return {"corner": env["corner"], "kicks": kicks, "kicks_note": kicks_note,
                "clock_code": clock_code, "digest": DIGEST}

    monkeypatch.setattr(receiver.ring, "measure_table", measure_table)
    monkeypatch.setattr(receiver, "clock_pieces", lambda env, band, code, parts:
                        (1.0, 0.005, -0.006, 0.8))
    monkeypatch.setattr(receiver.model, "measure_case", measure_case)
    monkeypatch.setattr(receiver.cosim, "run", lambda case, scenario, folder: {"lock_s": None})
    env = {"header": "h", "netlist": "n", "folder": tmp_path, "corner": "ss_hot", "vdd": 0.7}
    receiver.model_bench(env)
    case = receiver.json.loads((tmp_path / "case.json").read_text())
    assert case["kicks_note"] is None and case["kicks"]["band"] == 5
    assert [low for low, _, _ in case["kicks"]["crossings"]] == list(range(119, 128))
    bands = [call[3] for call in calls]
    # band 5's code 128 lies 0.9% slow of 4.25 GHz, band 4's 4.3% fast
    assert bands == [5]
    assert case["clock_code"] == list(receiver.model.nearest_code(
        receiver.RingTable(measure_table("h", "n", tmp_path, receiver.TABLE_CODES)),
        receiver.TARGET_HZ))


# ------------------------------------------------------------------------------
# Model bench: boundary runs
# ------------------------------------------------------------------------------
NAMES = ["b127_s0", "b127_s1", "b127_s2", "b119_s0", "b119_s1", "b119_s2"]


@pytest.mark.parametrize("order", [1, -1])
def test_boundary_runs_print_every_figure_and_the_lowest_jtol(monkeypatch, capsys, order):
    from test_model import synthetic_case
    values = [0.61, 0.55, 0.58, 0.60, 0.52, 0.57][::order]
    tolerances = iter(values)
    calls = []

    def loop_bandwidth(case, data_ppm, shift, band):
        calls.append(("bandwidth", data_ppm, shift, band))
        return 150e6 if data_ppm > 0 else 160e6

    def jitter_tolerance(case, verbose, bandwidth_hz, shift, band):
        calls.append(("jtol", bandwidth_hz, shift, band))
        return next(tolerances)

    monkeypatch.setattr(receiver.model, "loop_bandwidth", loop_bandwidth)
    monkeypatch.setattr(receiver.model, "jitter_tolerance", jitter_tolerance)
    receiver.boundary_runs(synthetic_case(), words=300)
    out = capsys.readouterr().out
    for low in (127, 119):
        assert f"midway between codes {low} and {low + 1} of band 3" in out
        for shift in (0, 1, 2):
            for name in ("code_low", "code_high", "code_std", "phase_std_ui", "phase_pp_ui"):
                assert f"b{low}_s{shift}_{name} = " in out
            assert f"jtol_b{low}_s{shift}_uipp = " in out
    assert "b127_s1_code_low = 127" in out and "b119_s2_code_high = 120" in out
    assert f"jtol_{NAMES[values.index(0.52)]}_uipp = 0.52\n" in out
    assert "boundary_held_runs = 6" in out
    assert "jtol_boundary_uipp = 0.52\n" in out
    assert calls[2] == ("jtol", 150e6, 0, 3) and calls[-1] == ("jtol", 150e6, 2, 3)


def test_boundary_runs_give_no_lowest_jtol_when_one_fails(monkeypatch, capsys):
    from test_model import synthetic_case

    def jitter_tolerance(case, verbose, bandwidth_hz, shift, band):
        if shift == 2:
            raise receiver.model.ModelError("the loop misses an estimated 1e-12 with no SJ at all")
        return 0.6

    monkeypatch.setattr(receiver.model, "loop_bandwidth", lambda case, **options: 150e6)
    monkeypatch.setattr(receiver.model, "jitter_tolerance", jitter_tolerance)
    receiver.boundary_runs(synthetic_case(), words=300)
    out = capsys.readouterr().out
    assert "jtol_b127_s2_uipp not measured: the loop misses" in out
    assert "jtol_boundary_uipp not measured: 2 of 6 boundary runs gave no jtol" in out
    assert "jtol_boundary_uipp =" not in out
