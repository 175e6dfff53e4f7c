# ==============================================================================
# tests/test_logic_bench.py   Case plan, checks and case generator of the logic bench
# ==============================================================================
import collections
import copy
import json
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from helpers import load_script
from test_environment import ring_rows, synthetic_case
from vaskor import environment

PROJECT = pathlib.Path(__file__).resolve().parent.parent


logic = load_script("logic_bench_script", "benches/logic.py")
generate = load_script("case_generator", "tests/cases/generate.py")
TABLE = environment.ring_table(synthetic_case())
TOP = ring_rows()[2][2] / 1.08


# ------------------------------------------------------------------------------
# Case plan
# ------------------------------------------------------------------------------
def test_sweep_covers_the_span_in_steps_and_one_beyond_each_side():
    low, high = logic.span(TABLE)
    assert low == pytest.approx(4.25e9 / (TOP * 1.08))
    assert high == pytest.approx(4.25e9 / (TOP * 0.72))
    inside, beyond = logic.sweep_scales(TABLE)
    assert inside == [round(0.85 + 0.025 * k, 6) for k in range(17)]
    assert beyond == [0.825, 1.275]


def test_midway_scale_puts_4_25_ghz_between_two_codes():
    scale, band, code = logic.midway_scale(TABLE)
    assert (band, code) == (3, 127)
    below, above = TABLE(band, code) * scale, TABLE(band, code + 1) * scale
    assert below < 4.25e9 < above
    assert 4.25e9 - below == pytest.approx(above - 4.25e9, rel=1e-9)


def test_band_zero_scale_leaves_bands_4_2_1_slow():
    scale = logic.band_zero_scale(TABLE)
    assert TABLE(0, 128) * scale == pytest.approx(4.25e9 * 1.005)
    for band in (4, 2, 1):
        assert TABLE(band, 128) * scale < 4.25e9


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
def locked(**changes):
    result = {"lock_s": 50e-6, "cal_fail_s": None, "lock_before_window": False,
              "track_band": 3, "track_dac": 127}
    result.update(changes)
    return result


def test_lock_checks_pass_a_good_lock():
    misses, summary = logic.lock_checks(locked(), TABLE, 1.0)
    assert misses == []
    assert "50.0 us" in summary


@pytest.mark.parametrize("changes, text", [
    ({"lock_s": 120e-6}, "over 100 us"),
    ({"lock_s": None}, "no lock"),
    ({"lock_before_window": True}, "before the first complete TRACK window"),
    ({"track_dac": 140}, "FREQ left the ring"),
    ({"track_band": 2}, "FREQ left the ring"),
])
def test_lock_checks_catch_each_miss(changes, text):
    misses, _ = logic.lock_checks(locked(**changes), TABLE, 1.0)
    assert any(text in miss for miss in misses)


def failed(**changes):
    result = {"lock_s": None, "cal_fail_s": 90e-6, "lock_before_window": False,
              "fail_outputs": {"state": "FAIL", "band": 4, "dac": 128, "rx_en": 0, "prop_en": 0,
                               "lock": 0, "cal_fail": 1}}
    result.update(changes)
    return result


def test_fail_checks():
    assert logic.fail_checks(failed())[0] == []
    assert logic.fail_checks(failed(cal_fail_s=None))[0] == ["no cal_fail"]
    late = logic.FAIL_DEADLINE + 1e-6
    assert "after 10 windows" in logic.fail_checks(failed(cal_fail_s=late))[0][0]
    outputs = dict(failed()["fail_outputs"], dac=200)
    assert logic.fail_checks(failed(fail_outputs=outputs))[0] == ["in FAIL dac is 200, not 128"]


def frequency_result():
    def window(lock, state, error):
        return {"lock": lock, "state": state, "count": 5120 + error}
    nominal = window(1, "TRACK", 1)
    steps = [
        {"errors": [5, 5], "before": nominal,
         "after": [window(1, "TRACK", 5), window(1, "TRACK", 5)], "next": nominal},
        {"errors": [-6, 5], "before": nominal,
         "after": [window(0, "TRACK", -6), window(1, "TRACK", 5)], "next": nominal},
        {"errors": [7], "before": nominal, "after": [window(0, "TRACK", 7)], "next": nominal},
        {"errors": [6, 6], "before": nominal,
         "after": [window(0, "TRACK", 6), window(0, "SEARCH", 6)], "next": nominal},
        {"errors": [-7, -7], "before": nominal,
         "after": [window(0, "TRACK", -7), window(0, "SEARCH", -7)], "next": nominal},
        {"errors": [-8], "before": nominal, "after": [window(0, "SEARCH", -8)]},
    ]
    return {"steps": steps}


def misses_of(result):
    return {name: misses for name, misses, _ in logic.fd_lines(result)}


def test_frequency_detector_lines_pass_the_rules():
    lines = misses_of(frequency_result())
    assert list(lines) == ["fd_5_once", "fd_5_twice", "fd_6_once", "fd_5_sets_lock",
                           "fd_7_once", "fd_6_twice", "fd_7_twice", "fd_8_once"]
    assert all(misses == [] for misses in lines.values())


@pytest.mark.parametrize("step, window, key, value, line", [
    (0, 0, "count", 5124, "fd_5_once"),
    (0, 1, "lock", 0, "fd_5_twice"),
    (1, 0, "lock", 1, "fd_6_once"),
    (1, 1, "lock", 0, "fd_5_sets_lock"),
    (2, 0, "state", "SEARCH", "fd_7_once"),
    (3, 1, "state", "TRACK", "fd_6_twice"),
    (4, 1, "state", "TRACK", "fd_7_twice"),
    (5, 0, "state", "TRACK", "fd_8_once"),
])
def test_frequency_detector_lines_catch_a_wrong_reaction(step, window, key, value, line):
    result = copy.deepcopy(frequency_result())
    result["steps"][step]["after"][window][key] = value
    lines = misses_of(result)
    assert lines[line], line
    assert sum(bool(misses) for misses in lines.values()) <= 2


def test_frequency_detector_lines_need_every_step():
    result = frequency_result()
    result["steps"] = result["steps"][:3]
    lines = misses_of(result)
    assert lines["fd_8_once"] == ["step not reached"]
    assert lines["fd_7_once"] == []


def test_wake_checks():
    result = {"lock_s": 50e-6, "lock_low_in_idle": True, "lock_at_wake": 0,
              "idle_state": "IDLE", "idle_rx_en": 0, "idle_prop_en": 0, "codes_held": True,
              "wake_data_s": 0.55e-6, "wake_lock_s": 10.2e-6, "run_past_lock_s": 9.7e-6}
    assert logic.wake_checks(result)[0] == []
    assert "lock was high" in logic.wake_checks(dict(result, lock_low_in_idle=False))[0][0]
    assert "over 2 us" in logic.wake_checks(dict(result, wake_data_s=2.5e-6))[0][0]
    assert "over 15 us" in logic.wake_checks(dict(result, wake_lock_s=None))[0][0]


# ------------------------------------------------------------------------------
# Case files
# ------------------------------------------------------------------------------
def write_cases(folder, corners=logic.CORNERS):
    folder.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        case = dict(synthetic_case(), corner=corner)
        (folder / f"{corner}.json").write_text(json.dumps(case))


def test_load_cases_reads_every_corner(tmp_path):
    write_cases(tmp_path)
    assert sorted(logic.load_cases(tmp_path)) == sorted(logic.CORNERS)


def test_load_cases_fails_on_a_missing_corner(tmp_path):
    write_cases(tmp_path, logic.CORNERS[:4])
    with pytest.raises(environment.CaseError, match="ff_cold.json is missing"):
        logic.load_cases(tmp_path)


def test_load_cases_fails_on_a_garbled_file(tmp_path):
    write_cases(tmp_path)
    (tmp_path / "ss_hot.json").write_text("{garbled")
    with pytest.raises(environment.CaseError, match="ss_hot"):
        logic.load_cases(tmp_path)


def test_the_bench_stops_with_exit_1_without_cases(tmp_path):
    result = subprocess.run([sys.executable, str(PROJECT / "benches" / "logic.py"),
                             "--cases", str(tmp_path / "none"), "--folder", str(tmp_path / "run")],
                            capture_output=True, text=True, cwd=PROJECT)
    assert result.returncode == 1
    assert "tt.json is missing" in result.stderr
    assert "failures =" not in result.stdout
    assert "logic CPU" in result.stdout


def model_run(folder, corners=logic.CORNERS):
    for corner in corners:
        place = folder / "spec" / "model" / corner
        place.mkdir(parents=True)
        case = dict(synthetic_case(), corner=corner, note=f"model bench at {corner}")
        (place / "case.json").write_text(json.dumps(case))


def test_generator_writes_every_corner_with_its_source(tmp_path):
    model_run(tmp_path / "run")
    written = generate.generate(tmp_path / "run", output=tmp_path)
    assert sorted(path.name for path in written) == sorted(f"{c}.json" for c in logic.CORNERS)
    case = environment.read_case(tmp_path / "ss_cold.json")
    assert case["corner"] == "ss_cold"
    assert case["note"].startswith("generated by tests/cases/generate.py from ")
    assert "spec/model/ss_cold/case.json" in case["note"]
    assert "model bench at ss_cold" in case["note"]


def test_generator_writes_nothing_when_a_corner_is_missing(tmp_path):
    model_run(tmp_path / "run", logic.CORNERS[:3])
    with pytest.raises(environment.CaseError, match="ff_hot"):
        generate.generate(tmp_path / "run", output=tmp_path)
    assert not list(tmp_path.glob("*.json"))


def test_generator_refuses_a_case_of_another_corner(tmp_path):
    model_run(tmp_path / "run")
    path = tmp_path / "run" / "spec" / "model" / "ff_hot" / "case.json"
    path.write_text(json.dumps(dict(synthetic_case(), corner="tt")))
    with pytest.raises(environment.CaseError, match="not 'ff_hot'"):
        generate.generate(tmp_path / "run", output=tmp_path)


def test_generator_refuses_a_garbled_case(tmp_path):
    model_run(tmp_path / "run")
    path = tmp_path / "run" / "spec" / "model" / "tt" / "case.json"
    case = dict(synthetic_case(), up_step=float("nan"))
    path.write_text(json.dumps(case))
    assert generate.main([str(tmp_path / "run"), "--output", str(tmp_path)]) == 1
    assert not list(tmp_path.glob("*.json"))


# ------------------------------------------------------------------------------
# Lazy ring of the lane bench
# ------------------------------------------------------------------------------
def test_lazy_measure_takes_known_codes_and_runs_only_the_others(tmp_path, monkeypatch):
    monkeypatch.syspath_prepend(str(pathlib.Path(__file__).resolve().parent.parent
                                    / "benches" / "logic"))
    scenarios = load_script("logic_scenarios", "benches/logic/scenarios.py")
    runs = []

    def measure_code(header, netlist, folder, band, code):
        runs.append((band, code))
        return 4.0e9 + band * 1e6 + code

    monkeypatch.setattr("vaskor.ring.measure_code", measure_code)
    lazy = {"header": "h", "netlist": "n", "folder": str(tmp_path),
            "known": {"4,128": 4.25e9}}
    measure = scenarios.lazy_measure(lazy, 0.5)
    assert measure(4, 128) == pytest.approx(2.125e9)
    assert measure(3, 82) == pytest.approx(0.5 * (4.0e9 + 3e6 + 82))
    assert runs == [(3, 82)]


# ------------------------------------------------------------------------------
# Codes at IDLE entry
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_idle_entry_takes_the_codes_settled_at_its_edge(monkeypatch, order):
    monkeypatch.syspath_prepend(str(pathlib.Path(__file__).resolve().parent.parent
                                    / "benches" / "logic"))
    scenarios = load_script("logic_scenarios", "benches/logic/scenarios.py")
    controls = collections.namedtuple("controls", "band dac rx_en")
    at_edge = [controls(3, 92, 0), controls(3, 91, 0)][::order]
    events = [(1.0e-6, controls(3, 91, 1)), (2.0e-6, controls(3, 92, 1))]
    events += [(3.0e-6, entry) for entry in at_edge] + [(4.0e-6, controls(3, 93, 0))]
    entry, entered = scenarios.idle_entry_controls(events, 1.5e-6)
    assert entry == 3.0e-6
    assert entered == at_edge[-1]
    assert scenarios.idle_entry_controls(events, 4.0e-6) == (None, None)


# ------------------------------------------------------------------------------
# DAC lines against the code
# ------------------------------------------------------------------------------
LINES_TOP = """
`timescale 1ps/1fs
module lines_top;
    logic              clk = 1'b0, rst_n = 1'b0, load = 1'b0, enable = 1'b0;
    logic [7:0]        load_code = '0;
    logic signed [5:0] vote = '0;
    logic [1:0]        shift = '0;
    logic [7:0]        code;
    logic [3:0]        lsb_n;
    logic [14:0]       unit_n;
    int                seed = 7;
    int                seen [256];
    int                visited = 0;

    vaskor_integrator dut (.*);
    dac_lines_check lines (.clk(clk), .enable(rst_n), .dac(code), .lsb_n(lsb_n),
                           .unit_n(unit_n));

    always #500 clk = ~clk;

    task automatic step(input logic do_load, input logic do_enable, input int value);
        @(negedge clk);
        load = do_load;
        enable = do_enable;
        vote = value;
        if (!seen[code]) visited++;
        seen[code] = 1;
    endtask

    initial begin
        void'($urandom(seed));
        #2200 rst_n = 1'b1;
        repeat (6000) begin
            load_code = $urandom;
            shift = $urandom % 3;
            step(($urandom % 64) == 0, ($urandom % 8) != 0, int'($urandom % 33) - 16);
        end
        shift = 2'd2;
        repeat (1200) step(1'b0, 1'b1, 16);
        repeat (1200) step(1'b0, 1'b1, -16);
        $display("checks %0d mismatches %0d visited %0d", lines.checks, lines.mismatches, visited);
        $finish;
    end
endmodule
"""

# Each planted fault of the integrator, as (found, replaced by)
PLANTED = {
    "units_a_word_late": ("unit_n      <= ~sum_units;", "unit_n      <= ~units_on(high[7:4]);"),
    "lsb_a_word_late": ("lsb_n       <= ~sum[11:8];", "lsb_n       <= ~high[3:0];"),
    "one_unit_off": ("units_on[k] = upper > 4'(k);", "units_on[k] = k == 7 ? upper > 4'd8 : upper > 4'(k);"),
    "carry_shift_reversed": ("{high_units[13:0], 1'b1}", "{1'b0, high_units[14:1]}"),
    "load_not_decoded": ("unit_n      <= ~units_on(load_code[7:4]);", ""),
}


def run_lines(folder, integrator_text):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus (iverilog, vvp) is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lines_top.sv").write_text(LINES_TOP)
    (folder / "vaskor_integrator.sv").write_text(integrator_text)
    sources = [folder / "lines_top.sv", folder / "vaskor_integrator.sv",
               PROJECT / "benches" / "logic" / "dac_lines_check.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "lines.vvp"), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(folder / "lines.vvp")], check=True,
                            capture_output=True, text=True).stdout
    match = re.search(r"checks (\d+) mismatches (\d+) visited (\d+)", output)
    assert match, output
    return tuple(int(value) for value in match.groups())


def test_dac_lines_follow_the_code_on_every_word(tmp_path):
    text = (PROJECT / "rtl" / "vaskor_integrator.sv").read_text()
    checks, mismatches, visited = run_lines(tmp_path, text)
    assert checks >= 8000
    assert mismatches == 0
    assert visited == 256


@pytest.mark.parametrize("fault", sorted(PLANTED))
def test_dac_line_check_catches_a_planted_fault(tmp_path, fault):
    text = (PROJECT / "rtl" / "vaskor_integrator.sv").read_text()
    found, replaced = PLANTED[fault]
    assert found in text, f"the integrator no longer holds {found!r}"
    checks, mismatches, _ = run_lines(tmp_path, text.replace(found, replaced))
    assert checks >= 8000
    assert mismatches > 0


@pytest.mark.parametrize("code, lsb_n, unit_n", [
    (0x00, 0b1111, 0x7FFF), (0x80, 0b1111, 0x7F00), (0x7F, 0b0000, 0x7F80),
    (0x15, 0b1010, 0x7FFE), (0xFF, 0b0000, 0x0000), (0xF0, 0b1111, 0x0000),
])
def test_dac_lines_known_answers(code, lsb_n, unit_n):
    assert logic.dac_lines(code) == (lsb_n, unit_n)


def reset_result(**lines):
    held = {"known": True, "state": "RESET", "band": 4, "dac": 128, "prop_en": 0, "rx_en": 0,
            "lock": 0, "cal_fail": 0, "dac_lsb_n": 0b1111, "dac_unit_n": 0x7F00}
    held.update(lines)
    return dict(locked(), state_before="SEARCH", in_reset=held)


@pytest.mark.parametrize("lines, text", [
    ({"dac_unit_n": 0x7F80}, "dac_unit_n is 32640, not 32512"),
    ({"dac_unit_n": 0x7E00}, "dac_unit_n is 32256, not 32512"),
    ({"dac_lsb_n": 0b0111}, "dac_lsb_n is 7, not 15"),
])
def test_reset_check_needs_the_lines_of_code_128(lines, text):
    assert logic.reset_search_checks(reset_result(), TABLE)[0] == []
    misses, _ = logic.reset_search_checks(reset_result(**lines), TABLE)
    assert misses == [f"in reset {text}"]


def test_line_check_counts_misses_and_needs_checks():
    clean = [{"name": "a", "dac_checks": 100, "dac_mismatches": 0},
             {"name": "b", "dac_checks": 50, "dac_mismatches": 0}]
    assert logic.line_checks(clean)[0] == []
    bad = clean + [{"name": "c", "dac_checks": 10, "dac_mismatches": 2, "dac_bad": ["10000000", "1111", "111111110000000"]}]
    misses, _ = logic.line_checks(bad)
    assert len(misses) == 1 and "c: 2 of 10" in misses[0]
    idle = clean + [{"name": "d", "dac_checks": 0, "dac_mismatches": 0}]
    assert logic.line_checks(idle)[0] == ["d: no word_clk edge checked"]
    assert logic.line_checks(clean + [{"name": "e"}])[0] == ["e: no line check recorded"]


# ------------------------------------------------------------------------------
# Die tables
# ------------------------------------------------------------------------------
def write_die(folder, name="old_dac_tt_s7", corner="tt", fall=3.0):
    """A die table of the synthetic ring, band 3 falling by fall counts at 127 to 128."""
    rows = [row for row in ring_rows() if row[1] != 128]
    top = TABLE(3, 127)
    rows += [[3, 127, top], [3, 128, top * (1 - fall / 5120)]]
    record = {"corner": corner, "seed": 7, "sigma_vt": 0.008, "band": 3,
              "steps": {"63-64": 1.5, "127-128": -fall, "191-192": 1.4}, "ring": rows}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.json").write_text(json.dumps(record))


def test_die_tables_load_on_their_corner_case_with_the_load_factor(tmp_path):
    write_die(tmp_path)
    case = dict(synthetic_case(), ring_load_factor=0.995)
    dies = logic.load_mismatch(tmp_path, {"tt": case})
    assert [die["name"] for die in dies] == ["old_dac_tt_s7"]
    die = dies[0]
    assert die["worst"] == (-3.0, (127, 128))
    assert die["messages"] == ["ring table: band 3 falls at code 128 by 3.0 counts "
                               "(from code 127)"]
    table = logic.table_of(die["case"])
    assert table(3, 127) == pytest.approx(0.995 * TABLE(3, 127), rel=1e-12)
    assert table(5, 128) == pytest.approx(0.995 * TABLE(5, 128), rel=1e-12)
    assert die["case"]["waves"] == case["waves"]


def test_adding_a_die_file_adds_a_case(tmp_path):
    write_die(tmp_path)
    write_die(tmp_path, "new_dac_tt_s3", fall=-0.5)
    cases = {corner: dict(synthetic_case(), corner=corner) for corner in logic.CORNERS}
    dies = logic.load_mismatch(tmp_path, cases)
    runs, figures = logic.plan(cases, dies)
    holds = [run["name"] for run in runs if run["scenario"] == "hold"]
    assert holds == ["new_dac_tt_s3", "new_dac_tt_s3_at_worst_step", "old_dac_tt_s7",
                     "old_dac_tt_s7_at_worst_step"]
    assert all(run["options"] == {"windows": logic.HOLD_WINDOWS} for run in runs
               if run["scenario"] == "hold")
    assert [run["lane"] for run in runs if run["name"] == "old_dac_tt_s7"] == [{}]
    assert figures["dies"] == holds


@pytest.mark.parametrize("fall", [3.0, 9.0])
def test_step_scale_puts_the_target_midway_inside_the_worst_step(tmp_path, fall):
    write_die(tmp_path, fall=fall)
    die = logic.load_mismatch(tmp_path, {"tt": synthetic_case()})[0]
    scale = logic.step_scale(die)
    table = logic.table_of(die["case"])
    below, above = table(3, 127) * scale, table(3, 128) * scale
    assert above < 4.25e9 < below
    assert below - 4.25e9 == pytest.approx(4.25e9 - above, rel=1e-9)
    assert (below / above - 1) * 5120 == pytest.approx(fall / (1 - fall / 5120), rel=1e-6)


@pytest.mark.parametrize("setup, message", [
    (lambda folder: folder.mkdir(), "no die table"),
    (lambda folder: write_die(folder, corner="ss_hot"), "no stored case"),
    (lambda folder: (folder.mkdir(), (folder / "x.json").write_text("{garbled")), "cannot read"),
])
def test_missing_or_garbled_die_tables_fail(tmp_path, setup, message):
    folder = tmp_path / "mismatch"
    setup(folder)
    with pytest.raises(environment.CaseError, match=message):
        logic.load_mismatch(folder, {"tt": synthetic_case()})


def held(**changes):
    result = dict(locked(), name="old_dac_tt_s7", hold_windows=16, held_windows=16,
                  search_returns=0, prop_en_falls=0, lock_falls=[], end_state="TRACK",
                  end_lock=1, hold_counts=[5118, 5123], hold_dac=[125, 131])
    result.update(changes)
    return result


def test_hold_lines_pass_a_held_lock():
    lines = logic.hold_lines(held(), TABLE)
    assert [name for name, _, _ in lines] == ["old_dac_tt_s7_cold_lock", "old_dac_tt_s7_track_held",
                                              "old_dac_tt_s7_lock_held"]
    assert all(misses == [] for _, misses, _ in lines)
    assert "16 of 16 windows, counts 5118 to 5123, dac 125 to 131" in lines[1][2]


@pytest.mark.parametrize("changes, line, text", [
    ({"search_returns": 1, "prop_en_falls": 1}, 1, "left TRACK"),
    ({"held_windows": 12}, 1, "12 TRACK windows of 16"),
    ({"end_state": "FREQ"}, 1, "state FREQ"),
    ({"lock_falls": [30e-6, 40e-6]}, 2, "lock fell 2 times, first 30.0 us"),
    ({"end_lock": 0}, 2, "lock low at the end"),
])
def test_hold_lines_catch_each_miss(changes, line, text):
    lines = logic.hold_lines(held(**changes), TABLE)
    assert any(text in miss for miss in lines[line][1])
    assert sum(bool(misses) for _, misses, _ in lines) == 1


def test_hold_lines_judge_the_reach_at_the_run_scale():
    result = held(track_band=3, track_dac=127)
    assert logic.hold_lines(result, TABLE, 1.0)[0][1] == []
    misses = logic.hold_lines(result, TABLE, 1.02)[0][1]
    assert any("FREQ left the ring" in miss for miss in misses)


def test_hold_lines_without_lock_miss_all_three():
    lines = logic.hold_lines(held(lock_s=None), TABLE)
    assert all(misses for _, misses, _ in lines)


def test_search_band_takes_a_band_that_reaches_the_target_only_through_a_fall():
    rows = [list(row) for row in ring_rows()]
    for row in rows:
        if row[0] == 5 and row[1] == 128:
            row[2] = 4.2501e9
    table = environment.ring_table(dict(synthetic_case(), ring=rows))
    assert table(5, 255) < 4.25e9 < table(5, 128)
    assert 5 in [band for band in range(8) if min(table.grid()[band]) <= 4.25e9]
    assert logic.search_band(table) == 5
