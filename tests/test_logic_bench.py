# ==============================================================================
# tests/test_logic_bench.py   Case plan, checks and case generator of the logic bench
# ==============================================================================
import collections
import copy
import json
import math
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
        case = dict(synthetic_case(), corner=corner, note=f"model bench at {corner}",
                    digest="c0" * 32)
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


@pytest.mark.parametrize("corner, stored, message", [
    ("ff_hot", "tt", "not 'ff_hot'"),
    ("ss_hot", "ss_hot", "ss_hot.*no digest"),
], ids=["another_corner", "no_digest"])
def test_generator_refuses_a_case_it_cannot_store(tmp_path, corner, stored, message):
    model_run(tmp_path / "run")
    path = tmp_path / "run" / "spec" / "model" / corner / "case.json"
    path.write_text(json.dumps(dict(synthetic_case(), corner=stored)))
    with pytest.raises(environment.CaseError, match=message):
        generate.generate(tmp_path / "run", output=tmp_path)
    assert not list(tmp_path.glob("*.json"))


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
    logic [3:0]        lsb;
    logic [14:0]       unit;
    logic              full, empty;
    int                seed = 7;
    int                seen [256];
    int                visited = 0;

    vaskor_integrator dut (.*);
    dac_lines_check lines (.clk(clk), .enable(rst_n), .dac(code), .lsb_n(lsb_n),
                           .unit_n(unit_n), .lsb(lsb), .unit(unit));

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

# Each planted fault of the DAC lines, as (file, found, replaced by)
PLANTED = {
    "units_a_word_late": ("vaskor_integrator.sv", "units_on(load_code[7:4]) : sum_units;",
                          "units_on(load_code[7:4]) : units_on(high[7:4]);"),
    "lsb_a_word_late": ("vaskor_integrator.sv", "load_code[3:0] : sum[11:8];",
                        "load_code[3:0] : high[3:0];"),
    "one_unit_off": ("vaskor_integrator.sv", "units_on[k] = upper > 4'(k);",
                     "units_on[k] = k == 7 ? upper > 4'd8 : upper > 4'(k);"),
    "carry_shift_reversed": ("vaskor_integrator.sv", "{high_units[13:0], 1'b1}",
                             "{1'b0, high_units[14:1]}"),
    "load_not_decoded": ("vaskor_integrator.sv", "load ? units_on(load_code[7:4]) : sum_units",
                         "sum_units"),
    "lines_not_loaded": ("vaskor_integrator.sv", "lines_update = load || (",
                         "lines_update = ("),
    "lines_held_on_a_carry": ("vaskor_integrator.sv", "(enable && carry != step_negative)",
                              "(enable && carry && !step_negative)"),
    "complement_not_inverted": ("vaskor_dac_lines.sv", "lsb    <= lsb_next;",
                                "lsb    <= ~lsb_next;"),
    "complement_held": ("vaskor_dac_lines.sv", "unit   <= unit_next;", ""),
    "complement_reset_undefined": ("vaskor_dac_lines.sv", "unit   <= RESET_UNIT;", ""),
}
LINE_FILES = ("vaskor_integrator.sv", "vaskor_dac_lines.sv")


def run_lines(folder, texts):
    """Checks, mismatches and codes visited of the random integrator run, on
    the given text of each file of LINE_FILES."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus (iverilog, vvp) is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lines_top.sv").write_text(LINES_TOP)
    for name in LINE_FILES:
        (folder / name).write_text(texts[name])
    sources = [folder / "lines_top.sv", *(folder / name for name in LINE_FILES),
               PROJECT / "benches" / "logic" / "dac_lines_check.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "lines.vvp"), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(folder / "lines.vvp")], check=True,
                            capture_output=True, text=True).stdout
    match = re.search(r"checks (\d+) mismatches (\d+) visited (\d+)", output)
    assert match, output
    return tuple(int(value) for value in match.groups())


def line_texts():
    return {name: (PROJECT / "rtl" / name).read_text() for name in LINE_FILES}


def test_dac_lines_follow_the_code_on_every_word(tmp_path):
    checks, mismatches, visited = run_lines(tmp_path, line_texts())
    assert checks >= 8000
    assert mismatches == 0
    assert visited == 256


@pytest.mark.parametrize("fault", sorted(PLANTED))
def test_dac_line_check_catches_a_planted_fault(tmp_path, fault):
    texts = line_texts()
    name, found, replaced = PLANTED[fault]
    assert found in texts[name], f"{name} no longer holds {found!r}"
    texts[name] = texts[name].replace(found, replaced)
    checks, mismatches, _ = run_lines(tmp_path, texts)
    assert checks >= 8000
    assert mismatches > 0


@pytest.mark.parametrize("code, lsb_n, unit_n, lsb, unit", [
    (0x00, 0b1111, 0x7FFF, 0b0000, 0x0000), (0x80, 0b1111, 0x7F00, 0b0000, 0x00FF),
    (0x7F, 0b0000, 0x7F80, 0b1111, 0x007F), (0x15, 0b1010, 0x7FFE, 0b0101, 0x0001),
    (0xFF, 0b0000, 0x0000, 0b1111, 0x7FFF), (0xF0, 0b1111, 0x0000, 0b0000, 0x7FFF),
])
def test_dac_lines_known_answers(code, lsb_n, unit_n, lsb, unit):
    assert logic.dac_lines(code) == (lsb_n, unit_n, lsb, unit)


def reset_result(**lines):
    held = {"known": True, "state": "RESET", "band": 4, "dac": 128, "prop_en": 0, "rx_en": 0,
            "lock": 0, "cal_fail": 0, "dac_lsb_n": 0b1111, "dac_unit_n": 0x7F00,
            "dac_lsb": 0b0000, "dac_unit": 0x00FF}
    held.update(lines)
    return dict(locked(), state_before="SEARCH", in_reset=held)


@pytest.mark.parametrize("lines, text", [
    ({"dac_unit_n": 0x7F80}, "dac_unit_n is 32640, not 32512"),
    ({"dac_unit_n": 0x7E00}, "dac_unit_n is 32256, not 32512"),
    ({"dac_lsb_n": 0b0111}, "dac_lsb_n is 7, not 15"),
    ({"dac_unit": 0x7F00}, "dac_unit is 32512, not 255"),
    ({"dac_lsb": 0b1111}, "dac_lsb is 15, not 0"),
])
def test_reset_check_needs_the_lines_of_code_128(lines, text):
    assert logic.reset_search_checks(reset_result(), TABLE)[0] == []
    misses, _ = logic.reset_search_checks(reset_result(**lines), TABLE)
    assert misses == [f"in reset {text}"]


def test_line_check_counts_misses_and_needs_checks():
    clean = [{"name": "a", "dac_checks": 100, "dac_mismatches": 0},
             {"name": "b", "dac_checks": 50, "dac_mismatches": 0}]
    assert logic.line_checks(clean)[0] == []
    bad = clean + [{"name": "c", "dac_checks": 10, "dac_mismatches": 2,
                    "dac_bad": ["10000000", "1111", "111111100000000", "0000", "000000011111111"]}]
    misses, _ = logic.line_checks(bad)
    assert len(misses) == 1 and "c: 2 of 10" in misses[0]
    assert "dac_unit_n 111111100000000, dac_lsb 0000, dac_unit 000000011111111" in misses[0]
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
    holds = [run["name"] for run in runs
             if run["scenario"] == "hold" and run["name"] not in figures["boundaries"]]
    assert holds == ["new_dac_tt_s3", "new_dac_tt_s3_at_worst_step", "old_dac_tt_s7",
                     "old_dac_tt_s7_at_worst_step"]
    assert all(run["options"] == {"windows": logic.HOLD_WINDOWS} for run in runs
               if run["name"] in holds)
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


# ------------------------------------------------------------------------------
# Boundary and band step cases
# ------------------------------------------------------------------------------
def test_boundary_scale_puts_4_25_ghz_midway_across_the_crossing():
    for code in (127, 119):
        scale = logic.boundary_scale(TABLE, code)
        below, above = TABLE(3, code) * scale, TABLE(3, code + 1) * scale
        assert below < 4.25e9 < above
        assert 4.25e9 - below == pytest.approx(above - 4.25e9, rel=1e-9)


@pytest.mark.parametrize("end, neighbour", [("top", 2), ("bottom", 4)])
def test_band_step_scale_keeps_the_search_band_a_quarter_of_the_way_out(end, neighbour):
    scale, band, adjacent = logic.band_step_scale(TABLE, end)
    assert (band, adjacent) == (3, neighbour)
    own, other = TABLE(3, 128) * scale, TABLE(neighbour, 128) * scale
    assert (own - 4.25e9) / (other - 4.25e9) == pytest.approx(-1 / 3, rel=1e-9)
    assert min(TABLE.grid()[3]) * scale < 4.25e9 < max(TABLE.grid()[3]) * scale


def test_band_step_scale_needs_a_band_beyond_the_end():
    table = environment.ring_table(dict(synthetic_case(), ring=ring_rows(top=4.25e9 / 1.04)))
    assert logic.search_band(table) == 0
    with pytest.raises(environment.CaseError, match="no band beyond its top"):
        logic.band_step_scale(table, "top")
    assert logic.band_step_scale(table, "bottom")[1:] == (0, 1)
    with pytest.raises(ValueError, match="top or bottom"):
        logic.band_step_scale(TABLE, "side")


def test_plan_holds_six_boundary_runs_and_two_band_steps():
    cases = {corner: dict(synthetic_case(), corner=corner) for corner in logic.CORNERS}
    runs, figures = logic.plan(cases)
    by_name = {run["name"]: run for run in runs}
    assert sorted(figures["boundaries"]) == sorted(
        f"boundary_{code}_{code + 1}_shift{shift}" for code in (127, 119) for shift in (0, 1, 2))
    run = by_name["boundary_119_120_shift2"]
    assert run["options"] == {"windows": 16, "shift": 2, "crossing": 119}
    assert run["lane"] == {"scale": logic.boundary_scale(TABLE, 119)}
    assert by_name["band_step_bottom"]["options"] == {"end": "bottom", "windows": 16}
    assert figures["band_steps"] == {"band_step_top": (3, 2), "band_step_bottom": (3, 4)}


TRACE = [[10.7e-6, "SEARCH", 4, 128, 4550], [20.3e-6, "SEARCH", 2, 128, 5000],
         [29.96e-6, "FREQ", 1, 128, 5259], [29.97e-6, "FREQ", 2, 128, 5259],
         [39.62e-6, "FREQ", 2, 201, 5108], [49.28e-6, "FREQ", 2, 208, 5117],
         [58.93e-6, "TRACK", 2, 210, 5120], [68.6e-6, "TRACK", 2, 210, 5121]]


def test_freq_windows_counts_window_ends_from_search_to_track():
    assert logic.freq_windows(TRACE) == 3
    assert logic.freq_windows(TRACE[:3] + TRACE[6:]) == 1
    assert logic.freq_windows(TRACE[:3] + [[29.98e-6, "TRACK", 1, 128, 5120]]) == 0
    assert logic.freq_windows(TRACE[:6]) is None
    assert logic.freq_windows(TRACE[:2]) is None


def boundary_result(**changes):
    result = held(name="boundary_127_128_shift0", ctrl=0x01, hold_dac=[127, 128],
                  dac_spread=0.48, phase_spread_ui=0.019, phase_peak_ui=0.13,
                  equilibrium_code=129.4)
    result.update(changes)
    return result


def test_boundary_line_passes_a_held_dither_across_the_crossing():
    misses, summary = logic.boundary_line(boundary_result(), TABLE, 1.0, 127, 0)
    assert misses == []
    assert ("shift 0" in summary and "centred from dac 129.4" in summary
            and "dac 127 to 128 (sd 0.48), phase sd 0.0190 UI, 0.130 UIpp" in summary)


@pytest.mark.parametrize("changes, shift, text", [
    ({}, 2, "CTRL read 1 after the shift write, not 0x21"),
    ({"hold_dac": [128, 130]}, 0, "not across 127 to 128"),
    ({"hold_dac": [125, 127]}, 0, "not across 127 to 128"),
    ({"search_returns": 1, "prop_en_falls": 1}, 0, "left TRACK"),
    ({"lock_falls": [20e-6]}, 0, "lock fell 1 times"),
    ({"lock_s": None}, 0, "no lock"),
])
def test_boundary_line_catches_each_miss(changes, shift, text):
    misses, _ = logic.boundary_line(boundary_result(**changes), TABLE, 1.0, 127, shift)
    assert any(text in miss for miss in misses), misses


def step_result(**changes):
    result = held(name="band_step_top", track_band=3, track_dac=166, end_code=255,
                  ramp_lock_falls=0, ramp_end_s=97.4e-6, park_s=97.3e-6, step_s=107.1e-6,
                  step_state="FREQ", step_band=2, step_dac=128, relock_s=136.0e-6,
                  retrack_band=2, retrack_dac=124, hold_dac=[124, 126])
    result.update(changes)
    return result


def test_band_step_line_passes_a_step_to_the_adjacent_band():
    scale, _, _ = logic.band_step_scale(TABLE, "top")
    misses, summary = logic.band_step_line(step_result(), TABLE, scale, 3, 2)
    assert misses == []
    assert ("parked at 255 for 1.0 windows, lock 28.9 us after the step, TRACK from band 2 "
            "dac 124" in summary)


@pytest.mark.parametrize("changes, text", [
    ({"step_s": None}, "no band step"),
    ({"step_band": 4}, "band 4, dac 128, not FREQ, band 2"),
    ({"step_state": "SEARCH"}, "state SEARCH"),
    ({"park_s": None}, "not at 255 when the band stepped"),
    ({"relock_s": None}, "lock none after the band step"),
    ({"relock_s": 230e-6}, "lock 122.9 us after the band step"),
    ({"retrack_dac": 255}, "not inside band 2"),
    ({"retrack_band": 3}, "not inside band 2"),
    ({"hold_dac": [0, 3]}, "at an end of the range"),
    ({"ramp_lock_falls": 2}, "lock fell 2 times while the ring moved"),
    ({"search_returns": 1}, "left TRACK"),
    ({"end_lock": 0}, "lock low at the end"),
])
def test_band_step_line_catches_each_miss(changes, text):
    scale, _, _ = logic.band_step_scale(TABLE, "top")
    misses, _ = logic.band_step_line(step_result(**changes), TABLE, scale, 3, 2)
    assert any(text in miss for miss in misses), misses


# ------------------------------------------------------------------------------
# Dither figures of the scenarios
# ------------------------------------------------------------------------------
@pytest.fixture
def scenarios(monkeypatch):
    monkeypatch.syspath_prepend(str(PROJECT / "benches" / "logic"))
    return load_script("logic_scenarios", "benches/logic/scenarios.py")


CODE = collections.namedtuple("controls", "band dac prop_en")


def test_code_dither_weights_each_code_by_its_time(scenarios):
    events = [(-1.0, CODE(3, 100, 1)), (2.0, CODE(3, 101, 1)), (6.0, CODE(3, 99, 1)),
              (12.0, CODE(3, 140, 1))]
    low, high, mean, spread = scenarios.code_dither(events, 0.0, 10.0)
    assert (low, high) == (99, 101)
    assert mean == pytest.approx(100.0)
    assert spread == pytest.approx(math.sqrt(0.8))
    # The later code held longer moves the mean towards it
    _, _, mean, _ = scenarios.code_dither(events, 0.0, 4.0)
    assert mean == pytest.approx(100.5)


def test_code_dither_needs_a_code_and_a_span(scenarios):
    events = [(2.0, CODE(3, 101, 1))]
    with pytest.raises(ValueError, match="no DAC code"):
        scenarios.code_dither(events, 0.0, 10.0)
    with pytest.raises(ValueError, match="empty"):
        scenarios.code_dither(events, 5.0, 5.0)


def test_phase_dither_known_answer(scenarios):
    spread, peak = scenarios.phase_dither([0.1, 0.3, 0.2, 0.4])
    assert spread == pytest.approx(math.sqrt(0.0125))
    assert peak == pytest.approx(0.3)
    with pytest.raises(ValueError, match="fewer than two"):
        scenarios.phase_dither([0.1])


def test_ring_between_interpolates_between_neighbouring_codes(scenarios):
    class Lane:
        def ring_hz(self, band, code):
            return 4.0e9 + band * 1e8 + code * 1e6 + (code > 127) * 5e5

    lane = Lane()
    assert scenarios.ring_between(lane, 3, 127.25) == pytest.approx(4.3e9 + 127.375e6)
    assert scenarios.ring_between(lane, 3, 40.0) == pytest.approx(4.34e9)
    assert scenarios.ring_between(lane, 2, 255.0) == pytest.approx(4.4555e9)


@pytest.mark.parametrize("end, other", [(255, 254), (0, 1)])
def test_end_arrival_takes_the_last_arrival_at_the_end(scenarios, end, other):
    events = [(1.0, CODE(3, other, 1)), (2.0, CODE(3, end, 1)), (3.0, CODE(3, other, 1)),
              (4.0, CODE(3, end, 1)), (5.0, CODE(3, end, 0))]
    assert scenarios.end_arrival(events, end, 6.0) == 4.0
    assert scenarios.end_arrival(events, end, 2.5) == 2.0
    assert scenarios.end_arrival(events, end, 3.5) is None
    assert scenarios.end_arrival(events, 128, 6.0) is None


# ------------------------------------------------------------------------------
# Band step of the sequencer
# ------------------------------------------------------------------------------
# A ring of 1.5 counts a code whose bands lie a set number of counts apart, and
# an integral that moves an eighth of a code a word towards the target. The
# target is ramped one count every 8 words from its start to where it moves.
STEP_TOP = """
`timescale 1ns/1ps
module step_top;
    localparam int WINDOW = 256;

    logic        clk = 1'b0, rst_n = 1'b0, ref_tick = 1'b0, window_done = 1'b0;
    logic [13:0] window_count = '0;
    logic [15:0] accumulator = 16'h8080;
    logic [7:0]  dac, load_code;
    logic [2:0]  state, band, last_state = '0;
    logic        dac_full, dac_empty, lock, cal_fail, rx_en, prop_en, integrate, code_load;
    logic        window_restart;
    int          target, moved, spacing, cycles = 0, position = 0, steps = 0, searches = 0;

    vaskor_sequencer dut (.clk, .rst_n, .ref_tick, .ref_lost(1'b0), .window_done, .window_count,
                          .restart_request(1'b0), .idle_request(1'b0), .dac, .dac_full,
                          .dac_empty, .state, .band, .lock, .cal_fail, .rx_en, .prop_en,
                          .integrate, .code_load, .load_code, .window_restart);

    function automatic int twice_ring(input logic [2:0] b, input logic [7:0] c);
        return 2 * 5120 + 2 * (4 - int'(b)) * spacing + 3 * (int'(c) - 128);
    endfunction

    assign dac       = accumulator[15:8];
    assign dac_full  = accumulator == 16'hFFFF;
    assign dac_empty = accumulator == 16'h0000;

    always #1 clk = ~clk;

    always @(posedge clk) begin
        if (code_load)
            accumulator <= {load_code, 8'h80};
        else if (integrate && twice_ring(band, dac) < 2 * target)
            accumulator <= accumulator > 16'hFFDF ? 16'hFFFF : accumulator + 16'd32;
        else if (integrate)
            accumulator <= accumulator < 16'd32 ? 16'h0000 : accumulator - 16'd32;
    end

    always @(posedge clk) begin
        cycles      <= cycles + 1;
        ref_tick    <= cycles % 4 == 0;
        window_done <= 1'b0;
        if (window_restart) begin
            position <= 0;
        end else if (position == WINDOW - 1) begin
            position     <= 0;
            window_done  <= 1'b1;
            window_count <= 14'((twice_ring(band, dac) - 2 * target) / 2 + 5120);
        end else begin
            position <= position + 1;
        end
        last_state <= state;
        if (last_state == 3'd3 && state == 3'd2)
            steps <= steps + 1;
        if (last_state == 3'd3 && state == 3'd1)
            searches <= searches + 1;
    end

    initial begin
        if (!$value$plusargs("spacing=%d", spacing) || !$value$plusargs("start=%d", target)
            || !$value$plusargs("moved=%d", moved))
            $fatal(1, "spacing, start and moved are needed");
        #10 rst_n = 1'b1;
        repeat (WINDOW * 12) @(posedge clk);
        $display("locked state %0d band %0d dac %0d lock %0d", state, band, dac, lock);
        while (target != moved) begin
            target += moved > target ? 1 : -1;
            repeat (8) @(posedge clk);
        end
        repeat (WINDOW * 30) @(posedge clk);
        $display("moved steps %0d searches %0d state %0d band %0d dac %0d lock %0d",
                 steps, searches, state, band, dac, lock);
        $finish;
    end
endmodule
"""

# Band spacing, start and moved target (counts), then the figures expected
# after the move: band steps, returns to SEARCH, state, band, dac (None when
# free) and lock
STEP_CASES = {
    "inside":        (100, 5270, 5272, (0, 0, 3, 3, None, 1)),
    "near_top":      (100, 5270, 5410, (0, 0, 3, 3, None, 1)),
    "past_top":      (100, 5270, 5412, (1, 0, 3, 2, None, 1)),
    "past_bottom":   (100, 5190, 5026, (1, 0, 3, 4, None, 1)),
    "gap":           (385, 5555, 5697, (1, 0, 3, 2, 0, 1)),
    "band_0_top":    (100, 5600, 5712, (0, 0, 3, 0, 255, 1)),
}


def run_steps(folder, sequencer_text, spacing, start, moved):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus (iverilog, vvp) is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "step_top.sv").write_text(STEP_TOP)
    (folder / "vaskor_sequencer.sv").write_text(sequencer_text)
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "step.vvp"),
                    str(folder / "step_top.sv"), str(folder / "vaskor_sequencer.sv")],
                   check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(folder / "step.vvp"), f"+spacing={spacing}",
                             f"+start={start}", f"+moved={moved}"],
                            check=True, capture_output=True, text=True).stdout
    locked = re.search(r"locked state 3 band (\d+) dac (\d+) lock 1", output)
    match = re.search(r"moved steps (\d+) searches (\d+) state (\d+) band (\d+) dac (\d+) "
                      r"lock (\d+)", output)
    assert locked and match, output
    return tuple(int(value) for value in match.groups())


@pytest.mark.parametrize("case", sorted(STEP_CASES))
def test_band_step_of_a_parked_integral(tmp_path, case):
    spacing, start, moved, expected = STEP_CASES[case]
    text = (PROJECT / "rtl" / "vaskor_sequencer.sv").read_text()
    figures = run_steps(tmp_path, text, spacing, start, moved)
    steps, searches, state, band, dac, lock = figures
    assert (steps, searches, state, band, lock) == expected[:4] + expected[5:], figures
    if expected[4] is not None:
        assert dac == expected[4], figures
    else:
        assert 0 < dac < 255, figures


# Each planted fault of the band step, as (found, replaced by, case that catches it)
STEP_PLANTED = {
    "no_rearm_guard": (" && !band_stepped;", ";", "gap"),
    "no_end_band_check": ("band != 3'd0 && ", "", "band_0_top"),
    "wrong_direction": ("band - 3'd1 : band + 3'd1", "band + 3'd1 : band - 3'd1", "past_top"),
}


@pytest.mark.parametrize("fault", sorted(STEP_PLANTED))
def test_band_step_cases_catch_a_planted_fault(tmp_path, fault):
    found, replaced, case = STEP_PLANTED[fault]
    text = (PROJECT / "rtl" / "vaskor_sequencer.sv").read_text()
    assert found in text, f"the sequencer no longer holds {found!r}"
    spacing, start, moved, expected = STEP_CASES[case]
    figures = run_steps(tmp_path, text.replace(found, replaced), spacing, start, moved)
    assert figures[:4] != expected[:4] or (expected[4] is not None and figures[4] != expected[4])


# ------------------------------------------------------------------------------
# Codes of the vote cases against the clean run
# ------------------------------------------------------------------------------
def acquired(track_dac, codes, last_count):
    trace = [[10.7e-6, "SEARCH", 4, 128, 4970], [20.3e-6, "SEARCH", 2, 128, 5375],
             [29.97e-6, "FREQ", 3, 128, last_count], [39.6e-6, "TRACK", 3, track_dac, 5120],
             [49.3e-6, "TRACK", 3, track_dac, 5121]]
    return {"track_band": 3, "track_dac": track_dac, "dac_before_track": codes, "trace": trace}


CLEAN = acquired(89, [128, 89], 5180)


@pytest.mark.parametrize("result, missed", [
    (acquired(89, [128, 89], 5180), False),
    (acquired(90, [128, 90], 5180), True),
    (acquired(90, [128, 90], 5179), False),
    (acquired(91, [128, 91], 5179), True),
    (acquired(90, [128, 92, 90], 5179), True),
    (dict(acquired(89, [128, 89], 5179), track_band=2), True),
])
def test_same_codes_allows_one_code_only_where_a_window_read_otherwise(result, missed):
    misses = logic.same_codes(result, CLEAN)
    assert bool(misses) == missed, misses
    assert bool(logic.same_codes(CLEAN, result)) == missed
