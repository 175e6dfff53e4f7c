# ==============================================================================
# tests/test_cosim.py   The logic in Icarus around the model
# ==============================================================================
import sys
import textwrap

import pytest

from test_environment import ring_rows, synthetic_case
from vaskor import cosim, environment


STUB = textwrap.dedent("""
    import pathlib

    ROWS = {rows!r}
    MODE = {mode!r}

    def _log(folder, text):
        with open(pathlib.Path(folder) / "stub.log", "a") as log:
            log.write(text + "\\n")

    def measure_code(header, netlist, folder, band, code):
        _log(folder, f"code {{band}} {{code}}")
        if MODE == "raise":
            raise RuntimeError("stub ring failure")
        if MODE == "nan":
            return float("nan")
        low = next(h for b, c, h in ROWS if b == band and c == 0)
        middle = next(h for b, c, h in ROWS if b == band and c == 128)
        high = next(h for b, c, h in ROWS if b == band and c == 255)
        if code <= 128:
            return low + (middle - low) * code / 128
        return middle + (high - middle) * (code - 128) / 127

""")


def stub_ring(tmp_path, monkeypatch, mode="normal"):
    name = f"stub_ring_{mode}"
    (tmp_path / f"{name}.py").write_text(STUB.format(rows=ring_rows(), mode=mode))
    monkeypatch.syspath_prepend(str(tmp_path))
    folder = tmp_path / "ring"
    return name, {"header": "header.spice", "netlist": "cells.spice", "folder": folder,
                  "module": name}


# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------
def test_an_unknown_scenario_fails(tmp_path):
    with pytest.raises(cosim.CosimError, match="scenario"):
        cosim.run(synthetic_case(), "warm_lock", tmp_path)


def test_an_unknown_option_fails(tmp_path):
    with pytest.raises(cosim.CosimError, match="data_rate"):
        cosim.run(synthetic_case(), "cold_lock", tmp_path, data_rate=100)


def test_a_lazy_ring_needs_its_paths(tmp_path):
    with pytest.raises(cosim.CosimError, match="netlist"):
        cosim.run(synthetic_case(), "cold_lock", tmp_path,
                  lazy_ring={"header": "h", "folder": "f"})


def test_a_missing_case_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        cosim.run(tmp_path / "absent.json", "cold_lock", tmp_path)


def test_a_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(cosim.shutil, "which", lambda tool: None)
    with pytest.raises(cosim.CosimError, match="iverilog"):
        cosim.run(synthetic_case(), "cold_lock", tmp_path)


def test_missing_cocotb_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "cocotb_tools.runner", None)
    with pytest.raises(cosim.CosimError, match="cocotb is not installed"):
        cosim.run(synthetic_case(), "cold_lock", tmp_path)


def test_non_finite_results_fail():
    with pytest.raises(cosim.CosimError, match="lock_s"):
        cosim._finite({"lock_s": float("nan")}, "cold_lock")
    with pytest.raises(cosim.CosimError, match=r"trace\[1\]"):
        cosim._finite({"trace": [1.0, float("inf")]}, "cold_lock")
    cosim._finite({"lock_s": None, "trace": [[1e-6, "TRACK", 3, 81, 5120]]}, "cold_lock")


# ------------------------------------------------------------------------------
# Simulations
# ------------------------------------------------------------------------------
def test_cold_lock_on_the_synthetic_ring(tmp_path):
    result = cosim.run(synthetic_case(), "cold_lock", tmp_path / "sim")
    assert result["lock_s"] is not None and 20e-6 < result["lock_s"] < 100e-6
    assert result["track_band"] == 3
    assert abs(result["ring_error_ppm"]) < 1000
    assert not result["lock_before_window"]
    assert [row[1] for row in result["trace"]][-1] == "TRACK"
    assert 0.0 <= result["phase"] < 1.0 and result["phase_spread"] < 0.1


def test_cold_lock_in_short_mode_tracks_the_short_wave(tmp_path):
    case = synthetic_case()
    case["waves"]["long"]["wave"] = [[-value for value in row] for row in case["waves"]["long"]["wave"]]
    result = cosim.run(case, "cold_lock", tmp_path / "sim", mode="short")
    assert result["lock_s"] is not None
    assert result["phase"] == pytest.approx(0.5, abs=0.15)


def test_a_bad_mode_fails(tmp_path):
    with pytest.raises(cosim.CosimError, match="mode"):
        cosim.run(synthetic_case(), "cold_lock", tmp_path, mode="medium")


def test_a_lazy_ring_measures_only_the_codes_visited(tmp_path, monkeypatch):
    name, lazy = stub_ring(tmp_path, monkeypatch)
    case = synthetic_case()
    del case["ring"]
    case["ring_load_factor"] = 0.999
    result = cosim.run(case, "cold_lock", tmp_path / "sim", lazy_ring=lazy)
    assert result["lock_s"] is not None
    codes = (lazy["folder"] / "stub.log").read_text().split()
    codes = [tuple(map(int, codes[i + 1:i + 3])) for i in range(0, len(codes), 3)]
    assert codes[0] == (4, 128)
    assert len(codes) == len(set(codes)) and len(codes) < 40
    assert (result["band"], result["dac"]) in codes
    stub = environment.ring_table(synthetic_case())(result["band"], result["dac"])
    assert result["ring_hz"] == pytest.approx(stub * 0.999, rel=1e-9)


@pytest.mark.parametrize("mode, message", [("raise", "stub ring failure"), ("nan", "not finite")])
def test_a_crashed_simulation_fails(tmp_path, monkeypatch, mode, message):
    name, lazy = stub_ring(tmp_path, monkeypatch, mode)
    with pytest.raises(cosim.CosimError, match="stopped after 0 of 1") as error:
        cosim.run(synthetic_case(), "cold_lock", tmp_path / "sim", lazy_ring=lazy)
    assert message in str(error.value)
