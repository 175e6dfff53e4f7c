# ==============================================================================
# tests/test_flow.py   Parsing of the flow script's reports
# ==============================================================================
import importlib.util
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_flow)

SLOW = """\
[INFO ORD-0030] Using 4 thread(s).
timing_result corner slow
timing_result time_unit_s 9.999999960041972e-13
timing_result setup_slack -67.12419535935447
timing_result hold_slack 21.380924893845766
timing_result setup_path integrator.step[0]$_DFF_PN0_/QN integrator.accumulator[15]$_DFFE_PN1P_/D
timing_result hold_path reg_addr[1] reg_rdata[1]
timing_result cells 3434
timing_result taps 263
timing_result flops 378
timing_result core_area_um2 808.3152
timing_result end
"""


def corner_text(corner, setup_ps, hold_ps):
    return (SLOW.replace("corner slow", f"corner {corner}")
                .replace("-67.12419535935447", str(setup_ps))
                .replace("21.380924893845766", str(hold_ps)))


# ------------------------------------------------------------------------------
# Timing lines
# ------------------------------------------------------------------------------
def test_timing_known_answer():
    result = run_flow.parse_timing(SLOW)
    assert result["corner"] == "slow"
    assert result["setup_ns"] == pytest.approx(-0.067124, abs=1e-6)
    assert result["hold_ns"] == pytest.approx(0.021381, abs=1e-6)
    assert result["setup_path"] == ("integrator.step[0]$_DFF_PN0_/QN",
                                    "integrator.accumulator[15]$_DFFE_PN1P_/D")
    assert result["hold_path"] == ("reg_addr[1]", "reg_rdata[1]")
    assert (result["cells"], result["taps"], result["flops"]) == (3434, 263, 378)
    assert result["core_area_um2"] == pytest.approx(808.3152)


def test_timing_in_nanoseconds():
    text = (SLOW.replace("9.999999960041972e-13", "1e-09")
                .replace("-67.12419535935447", "-0.5"))
    assert run_flow.parse_timing(text)["setup_ns"] == pytest.approx(-0.5)


@pytest.mark.parametrize("first, second", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners_in_either_order(first, second):
    slack = {"slow": (-30.0, 40.0), "fast": (120.0, 8.0)}
    results = [run_flow.parse_timing(corner_text(name, *slack[name])) for name in (first, second)]
    setup, setup_corner = run_flow.worst(results, "setup")
    hold, hold_corner = run_flow.worst(results, "hold")
    assert setup == pytest.approx(-0.030)
    assert setup_corner["corner"] == "slow"
    assert hold == pytest.approx(0.008)
    assert hold_corner["corner"] == "fast"


def test_worst_of_no_corner_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.worst([], "setup")


@pytest.mark.parametrize("broken", [
    SLOW.replace("timing_result end\n", ""),
    SLOW.replace("timing_result hold_slack 21.380924893845766\n", ""),
    SLOW.replace("-67.12419535935447", "-67.1ps"),
    SLOW.replace("-67.12419535935447", "nan"),
    SLOW.replace("-67.12419535935447", "1e+30"),
    SLOW.replace("reg_addr[1] reg_rdata[1]", "reg_addr[1]"),
    SLOW.replace("cells 3434", "cells 3434.5"),
    SLOW.replace("timing_result flops 378", "timing_result flops"),
    "",
])
def test_garbled_timing_fails(broken):
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_timing(broken)


# ------------------------------------------------------------------------------
# Router violations
# ------------------------------------------------------------------------------
VIOLATION = """\
violation type: Short
\tsrcs: net:_1234_ net:_1240_
\tbbox = ( 10.1, 4.2 ) - ( 10.2, 4.3 ) on Layer M2
"""


def metrics(count):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 685,
                       run_flow.ROUTE_METRIC: count})


def test_clean_route():
    assert run_flow.parse_route(metrics(0), "") == 0


def test_route_with_violations():
    assert run_flow.parse_route(metrics(3), VIOLATION * 3) == 3


@pytest.mark.parametrize("metrics_text, report", [
    (metrics(3), VIOLATION * 2),
    (metrics(0), VIOLATION),
    (json.dumps({"detailedroute__route__drc_errors__iter:0": 0}), ""),
    (metrics(-1), ""),
    (metrics("0"), ""),
    ("{not json", ""),
    ("", ""),
])
def test_garbled_route_fails(metrics_text, report):
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_route(metrics_text, report)


# ------------------------------------------------------------------------------
# Make variables
# ------------------------------------------------------------------------------
def test_make_variables():
    text = "RESULTS_DIR: /w/results\nSLOW_LIB_FILES: a.lib b.lib.gz\n"
    values = run_flow.parse_variables(text, ("RESULTS_DIR", "SLOW_LIB_FILES"))
    assert values == {"RESULTS_DIR": "/w/results", "SLOW_LIB_FILES": "a.lib b.lib.gz"}


def test_missing_make_variable_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_variables("RESULTS_DIR: /w/results\nFAST_LIB_FILES:\n",
                                 ("RESULTS_DIR", "FAST_LIB_FILES"))
