# ==============================================================================
# vaskor/cosim.py   The logic in Icarus around the lane model
# ==============================================================================
import json
import math
import pathlib
import shutil
import subprocess
import sys

from vaskor import environment

PROJECT   = pathlib.Path(__file__).resolve().parent.parent
RTL       = PROJECT / "rtl"
BENCH     = PROJECT / "benches" / "logic"
TOPLEVEL  = "logic_bench"
MODULE    = "scenarios"
SCENARIOS = ("cold_lock", "wake")
OPTIONS   = ("data_ppm", "offsets", "lazy_ring", "mode")
HORIZON_S = 400e-6
LOG_TAIL  = 3000


class CosimError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
def sources():
    rtl = sorted(RTL.glob("*.sv"))
    if not rtl:
        raise CosimError(f"no SystemVerilog in {RTL}")
    return rtl + [BENCH / "dac_lines_check.sv", BENCH / "logic_bench.sv"]


def _runner():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise CosimError(f"{tool} is not on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise CosimError(f"cocotb is not installed: {error}") from None
    return get_runner("icarus")


def _tail(path):
    """The end of a log, from its last traceback where there is one."""
    try:
        text = path.read_text(errors="replace")
    except OSError:
        return "(no log)"
    start = text.rfind("Traceback")
    return text[start:start + LOG_TAIL] if start >= 0 else text[-LOG_TAIL:]


def build(folder):
    """Compile the RTL and the wrapper into folder/build, once a folder."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = _runner()
    log = folder / "build.log"
    try:
        runner.build(sources=sources(), hdl_toplevel=TOPLEVEL, build_dir=folder / "build",
                     build_args=["-g2012"], timescale=("1ps", "1fs"), log_file=log)
    except subprocess.CalledProcessError:
        raise CosimError(f"Icarus could not compile the logic:\n{_tail(log)}") from None
    return runner


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def _finite(value, where):
    if isinstance(value, float) and not math.isfinite(value):
        raise CosimError(f"{where} is not finite ({value})")
    if isinstance(value, dict):
        for key, item in value.items():
            _finite(item, f"{where}.{key}")
    if isinstance(value, list):
        for index, item in enumerate(value):
            _finite(item, f"{where}[{index}]")


def run_many(runs, folder):
    """Run a list of scenarios in one simulator process and return their results.

    Each run is {"name", "scenario", "case" (a case dict), "seed", "lane"
    (Lane options), "options" (scenario options)}.
    """
    folder = pathlib.Path(folder)
    runner = build(folder)

    cases, keys, request_runs = [], {}, []
    for run in runs:
        environment.check_case(run["case"], ring="lazy_ring" not in run.get("lane", {}))
        key = id(run["case"])
        if key not in keys:
            keys[key] = len(cases)
            cases.append(run["case"])
        request_runs.append(dict(run, case=keys[key]))
    results_path = folder / "results.json"
    request_path = folder / "request.json"
    results_path.unlink(missing_ok=True)
    request_path.write_text(json.dumps({"cases": cases, "runs": request_runs,
                                        "results": str(results_path)}))

    for path in (str(BENCH), str(PROJECT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    # The runner exits when a cocotb test fails under pytest or the simulator
    # fails, so both are caught here and judged from the results file.
    log = folder / "sim.log"
    try:
        runner.test(hdl_toplevel=TOPLEVEL, test_module=MODULE, build_dir=folder / "build",
                    test_dir=folder, results_xml=str(folder / "results.xml"),
                    extra_env={"VASKOR_REQUEST": str(request_path)}, log_file=log)
    except (subprocess.CalledProcessError, SystemExit):
        pass

    try:
        results = json.loads(results_path.read_text())
    except (OSError, ValueError):
        results = []
    if len(results) != len(runs):
        raise CosimError(f"the simulation stopped after {len(results)} of {len(runs)} runs:\n"
                         f"{_tail(log)}")
    for result in results:
        _finite(result, result.get("name", "result"))
    return results


def _request(case, scenario, seed, options):
    """One run of run_many from a scenario and run's options."""
    if scenario not in SCENARIOS:
        raise CosimError(f"scenario must be one of {', '.join(SCENARIOS)}, got {scenario!r}")
    unknown = sorted(set(options) - set(OPTIONS))
    if unknown:
        raise CosimError(f"unknown options: {', '.join(unknown)}")
    if not isinstance(case, dict):
        case = environment.read_case(case, ring=options.get("lazy_ring") is None)
    mode = options.get("mode", "long")
    if mode not in environment.MODES:
        raise CosimError(f"mode must be long or short, got {mode!r}")
    lazy = options.get("lazy_ring")
    if lazy is not None:
        missing = [key for key in ("header", "netlist", "folder") if key not in lazy]
        if missing:
            raise CosimError(f"lazy_ring lacks {', '.join(missing)}")
        lazy = dict(lazy, **{key: str(lazy[key]) for key in ("header", "netlist", "folder")})
    lane = {key: value for key, value in (("data_ppm", options.get("data_ppm")),
                                          ("offsets", options.get("offsets")),
                                          ("lazy_ring", lazy)) if value is not None}
    return {"name": f"{scenario}_{mode}", "scenario": scenario, "case": case, "seed": seed,
            "lane": lane, "options": {"horizon_s": HORIZON_S, "mode": mode}}


def run(case, scenario, folder, seed=1, **options):
    """Run one scenario of the logic around the model and return its figures.

    case is a case dict or the path of a case file. Options: data_ppm,
    offsets (d0, e0, d1, e1 in volts), mode ("long" or "short", written to
    CTRL after reset) and lazy_ring ({"header", "netlist", "folder"}). With
    lazy_ring each code that the logic visits is measured ring-only through
    vaskor.ring.measure_code and scaled by the case's ring_load_factor, and
    the case needs no ring table.

    Both scenarios return lock_s (None past HORIZON_S), band and dac at
    lock, trace ([time, state, band, dac, count] at each window end, the
    state entered and the codes measured), phase and phase_spread (UI, over
    the TRACK window that set lock). wake adds wake_data_s, wake_lock_s and
    lock_low_in_idle. Times are in seconds from reset release, or from the
    wake request for wake_data_s and wake_lock_s.
    """
    return run_many([_request(case, scenario, seed, options)], folder)[0]


def run_modes(case, scenario, folder, modes, seed=1, **options):
    """One scenario in each front-end mode, in one simulator process.

    A lazily measured ring is measured once a code for all of them. Returns
    the results keyed by mode.
    """
    runs = [_request(case, scenario, seed, dict(options, mode=mode)) for mode in modes]
    return dict(zip(modes, run_many(runs, folder)))
