#!/usr/bin/env python3
# ==============================================================================
# logic.py   Self-checking bench of the logic around the model
# ==============================================================================
import argparse
import math
import os
import pathlib
import sys

PROJECT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(PROJECT))

from vaskor import bench, cosim, dac, environment, model, ringtable  # noqa: E402

# ------------------------------------------------------------------------------
# Limits and constants
# ------------------------------------------------------------------------------
CORNERS        = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
CASES          = PROJECT / "tests" / "cases"
MISMATCH       = CASES / "mismatch"
HOLD_WINDOWS   = 16
LOCK_LIMIT     = 100e-6
WAKE_DATA      = 2e-6
WAKE_LOCK      = 15e-6
SCALE_STEP     = 0.025
REF_HZ         = 106.25e6
WINDOW_S       = 1024 / REF_HZ
STARTUP_S      = 107 / REF_HZ
COUNT_PPM      = 1e6 / 5120
WORD_S         = 8 / environment.TARGET_HZ
FAIL_WINDOWS   = 4 + 6          # SEARCH at most, then FREQ
BOUNDARIES     = (127, 119)     # unit boundary, lower-segment carry
SHIFTS         = (0, 1, 2)
BAND_STEPS     = ("top", "bottom")
TARGET         = environment.TARGET_HZ
LINE_NAMES     = ("dac", "dac_lsb_n", "dac_unit_n", "dac_lsb", "dac_unit")

# Window restarts at code changes cost up to two reference periods each
FAIL_DEADLINE  = STARTUP_S + FAIL_WINDOWS * (WINDOW_S + 2 / REF_HZ)

# Count errors of the frequency detector cases, one a window. The steps run in
# this order in one simulation, each after one nominal window. The 5 after a
# 6 must set lock again, which a lock bound of 4 would not.
FD_STEPS = [[5, 5], [-6, 5], [7], [6, 6], [-7, -7], [-8]]

# Line, step, then (window, lock, state) after each window checked, and the
# state and lock after the following nominal window (None when not checked)
FD_LINES = (
    ("fd_5_once",      0, [(0, 1, "TRACK")],                    None),
    ("fd_5_twice",     0, [(0, 1, "TRACK"), (1, 1, "TRACK")],   ("TRACK", 1)),
    ("fd_6_once",      1, [(0, 0, "TRACK")],                    None),
    ("fd_5_sets_lock", 1, [(1, 1, "TRACK")],                    ("TRACK", 1)),
    ("fd_7_once",      2, [(0, 0, "TRACK")],                    ("TRACK", 1)),
    ("fd_6_twice",     3, [(0, 0, "TRACK"), (1, 0, "SEARCH")],  None),
    ("fd_7_twice",     4, [(0, 0, "TRACK"), (1, 0, "SEARCH")],  None),
    ("fd_8_once",      5, [(0, 0, "SEARCH")],                   None),
)


# ------------------------------------------------------------------------------
# Ring table figures
# ------------------------------------------------------------------------------
def table_of(case):
    return environment.ring_table(case)


def full_table(table):
    """Every band and code of a table, Hz."""
    return {(band, code): table(band, code) for band in range(8) for code in range(256)}


def span(table):
    """Scale factors over which some band and code reach 4.25 GHz."""
    values = full_table(table).values()
    return TARGET / max(values), TARGET / min(values)


def reach_ppm(table, scale):
    """Closest approach of any code to 4.25 GHz, ppm."""
    return min(abs(hertz * scale / TARGET - 1) for hertz in full_table(table).values()) * 1e6


def sweep_scales(table):
    """Scales in 2.5% steps about 1 inside the span, and the first step beyond each side."""
    low, high = span(table)
    first = math.ceil((low - 1) / SCALE_STEP - 1e-9)
    last = math.floor((high - 1) / SCALE_STEP + 1e-9)
    inside = [round(1 + k * SCALE_STEP, 6) for k in range(first, last + 1)]
    beyond = [round(1 + (first - 1) * SCALE_STEP, 6), round(1 + (last + 1) * SCALE_STEP, 6)]
    return inside, beyond


def search_band(table):
    """The band whose code 128 is nearest 4.25 GHz among bands that reach it."""
    grid = table.grid()
    bands = [band for band in range(8) if min(grid[band]) <= TARGET <= max(grid[band])]
    if not bands:
        raise environment.CaseError("no band of the tt table reaches 4.25 GHz")
    return min(bands, key=lambda band: abs(table(band, 128) - TARGET))


def midway_scale(table):
    """Scale that puts 4.25 GHz midway between two codes, and those codes."""
    band = search_band(table)
    code = max(c for c in range(255) if table(band, c) <= TARGET)
    middle = 0.5 * (table(band, code) + table(band, code + 1))
    return TARGET / middle, band, code


def boundary_scale(table, code):
    """Scale that puts 4.25 GHz midway between code and code + 1 of the search band."""
    band = search_band(table)
    return TARGET / (0.5 * (table(band, code) + table(band, code + 1)))


def band_step_scale(table, end):
    """Lock scale of a band step case, with the lock band and the band that the
    step must reach.

    The scale puts 4.25 GHz a quarter of the way from the search band's code
    128 to the adjacent band's beyond its top or bottom end, which SEARCH still
    keeps on the search band. The case moves the ring from there in TRACK.
    """
    band = search_band(table)
    if end == "top":
        neighbour = band - 1
    elif end == "bottom":
        neighbour = band + 1
    else:
        raise ValueError(f"end must be top or bottom, got {end!r}")
    if not 0 <= neighbour <= 7:
        raise environment.CaseError(f"search band {band} has no band beyond its {end}")
    lock_hz = 0.75 * table(band, 128) + 0.25 * table(neighbour, 128)
    return TARGET / lock_hz, band, neighbour


def band_zero_scale(table):
    """Scale that puts band 0 at code 128 0.5% above 4.25 GHz, so bands 4, 2 and 1 read slow."""
    scale = 1.005 * TARGET / table(0, 128)
    if table(1, 128) * scale >= TARGET:
        raise environment.CaseError("band 1 at code 128 is within 0.5% of band 0 in the tt table")
    return scale


# ------------------------------------------------------------------------------
# DAC lines
# ------------------------------------------------------------------------------
def dac_lines(code):
    """(dac_lsb_n, dac_unit_n, dac_lsb, dac_unit) that the logic must drive for a
    DAC code, from the levels that the DAC's benches put on its lines."""
    levels = dac.line_levels(code)

    def word(prefix, count, suffix):
        return sum(levels[f"{prefix}{index}{suffix}"] << index for index in range(count))

    return (word("lsb", dac.LOW_BITS, "n"), word("unit", dac.UNITS, "n"),
            word("lsb", dac.LOW_BITS, ""), word("unit", dac.UNITS, ""))


def line_checks(results):
    """Every run must have checked the DAC lines against dac, with no mismatch."""
    misses = []
    checks = 0
    for result in results:
        if "dac_checks" not in result:
            misses.append(f"{result['name']}: no line check recorded")
        elif result["dac_checks"] <= 0:
            misses.append(f"{result['name']}: no word_clk edge checked")
        elif result["dac_mismatches"]:
            misses.append(f"{result['name']}: {result['dac_mismatches']} of "
                          f"{result['dac_checks']} words with lines that do not decode to dac "
                          f"or do not complement their partners, the last "
                          + ", ".join(f"{name} {value}" for name, value in
                                      zip(LINE_NAMES, result["dac_bad"])))
        checks += result.get("dac_checks", 0)
    return misses, f"{checks} word_clk edges over {len(results)} runs"


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
def microseconds(seconds):
    return "none" if seconds is None else f"{seconds * 1e6:.1f} us"


def freq_windows(trace):
    """FREQ windows from the end of SEARCH to the first entry to TRACK, from a
    run's trace ([time, state entered, band, dac, count] at each change), or
    None when the trace reaches no TRACK after FREQ."""
    start = next((index for index, entry in enumerate(trace) if entry[1] == "FREQ"), None)
    if start is None:
        return None
    end = next((index for index, entry in enumerate(trace)
                if index > start and entry[1] == "TRACK"), None)
    if end is None:
        return None
    # Entries less than half a window apart belong to one window end
    ends = [trace[start][0]]
    for entry in trace[start + 1:end + 1]:
        if entry[0] - ends[-1] > WINDOW_S / 2:
            ends.append(entry[0])
    return len(ends) - 1


def lock_checks(result, table, scale):
    misses = []
    if result["lock_s"] is None:
        misses.append("no lock" + (f", cal_fail at {microseconds(result['cal_fail_s'])}"
                                   if result["cal_fail_s"] is not None else ""))
    elif result["lock_s"] > LOCK_LIMIT:
        misses.append(f"lock at {microseconds(result['lock_s'])}, over 100 us")
    if result["lock_before_window"]:
        misses.append("lock rose before the first complete TRACK window")
    # FREQ may stop 2 counts off, and a window reads to within one more
    if result.get("track_band") is not None:
        hertz = table(result["track_band"], result["track_dac"]) * scale
        error = (hertz / TARGET - 1) * 1e6
        allowed = reach_ppm(table, scale) + 3 * COUNT_PPM
        if abs(error) > allowed:
            misses.append(f"FREQ left the ring {error:+.0f} ppm from 4.25 GHz "
                          f"(reach {allowed:.0f} ppm)")
    summary = (f"lock {microseconds(result['lock_s'])}, TRACK from band "
               f"{result.get('track_band')} dac {result.get('track_dac')}")
    windows = freq_windows(result.get("trace", []))
    if windows is not None:
        summary += f" after {windows} FREQ windows"
    return misses, summary


def fail_checks(result):
    misses = []
    if result["cal_fail_s"] is None:
        misses.append("no cal_fail")
    elif result["cal_fail_s"] > FAIL_DEADLINE:
        misses.append(f"cal_fail at {microseconds(result['cal_fail_s'])}, after "
                      f"{FAIL_WINDOWS} windows ({microseconds(FAIL_DEADLINE)})")
    if result["lock_s"] is not None or result["lock_before_window"]:
        misses.append("lock rose")
    outputs = result.get("fail_outputs")
    expected = {"state": "FAIL", "band": 4, "dac": 128, "rx_en": 0, "prop_en": 0, "lock": 0,
                "cal_fail": 1}
    if outputs is not None:
        for key, value in expected.items():
            if outputs[key] != value:
                misses.append(f"in FAIL {key} is {outputs[key]}, not {value}")
    return misses, f"cal_fail at {microseconds(result['cal_fail_s'])}"


def acquisition_counts(trace):
    """Counts of the windows up to the first entry to TRACK."""
    counts = []
    for entry in trace:
        counts.append(entry[4])
        if entry[1] == "TRACK":
            break
    return counts


def same_codes(result, reference):
    """Codes before TRACK against the clean run's.

    A window reads to within one count by its phase against word_clk, which
    differs from run to run, and one count can move a FREQ step by one code.
    Where the windows before TRACK read the clean run's counts, the codes must
    be the same. Otherwise the band and the number of DAC moves must be, and
    each code within one of the clean run's.
    """
    misses = []
    codes, clean = result["dac_before_track"], reference["dac_before_track"]
    exact = (acquisition_counts(result.get("trace", []))
             == acquisition_counts(reference.get("trace", [])))
    track, clean_track = result.get("track_dac"), reference.get("track_dac")
    if exact:
        close = track == clean_track and codes == clean
    else:
        close = (track is not None and clean_track is not None and abs(track - clean_track) <= 1
                 and len(codes) == len(clean)
                 and all(abs(code - other) <= 1 for code, other in zip(codes, clean)))
    if result.get("track_band") != reference.get("track_band") or not close:
        misses.append(f"TRACK from band {result.get('track_band')} dac {track}, DAC before "
                      f"TRACK {codes}, clean run band {reference.get('track_band')} dac "
                      f"{clean_track}, {clean}"
                      + ("" if exact else ", windows read other counts"))
    return misses


def expect(record, key, value, where, misses):
    """Add a miss unless record[key] is value."""
    if record is None:
        misses.append(f"{where}: not observed")
    elif record[key] != value:
        misses.append(f"{where}: {key} {record[key]}, not {value}")


def fd_lines(result):
    """One line a frequency detector case, from the steps run in one simulation."""
    lines = []
    for name, index, windows, following in FD_LINES:
        misses = []
        step = result["steps"][index] if index < len(result["steps"]) else None
        if step is None or "no_track" in step or step["errors"] != FD_STEPS[index]:
            lines.append((name, ["step not reached"], ""))
            continue
        expect(step.get("before"), "lock", 1, "before", misses)
        for window, lock, state in windows:
            after = step["after"][window] if window < len(step["after"]) else None
            where = f"window {window + 1}"
            expect(after, "state", state, where, misses)
            if state == "TRACK":
                expect(after, "lock", lock, where, misses)
            if after is not None and after["count"] != 5120 + step["errors"][window]:
                misses.append(f"{where} read {after['count']}, not "
                              f"{5120 + step['errors'][window]}")
        if following is not None:
            expect(step.get("next"), "state", following[0], "next window", misses)
            expect(step.get("next"), "lock", following[1], "next window", misses)
        last = max(window for window, _, _ in windows)
        errors = ", ".join(f"{error:+d}" for error in step["errors"][:last + 1])
        lines.append((name, misses, f"{errors} counts"))
    return lines


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
def load_mismatch(folder, cases):
    """Every die table in folder, on its corner's stored case, as a list of
    {"name", "case", "messages", "worst"}."""
    paths = sorted(pathlib.Path(folder).glob("*.json"))
    if not paths:
        raise environment.CaseError(f"no die table in {folder}")
    dies = []
    for path in paths:
        try:
            die = ringtable.read_die(path)
        except ringtable.TableError as error:
            raise environment.CaseError(str(error)) from None
        if die["corner"] not in cases:
            raise environment.CaseError(f"{path} holds corner {die['corner']!r}, which has no "
                                        "stored case")
        try:
            case = model.die_case(cases[die["corner"]], die)
        except model.ModelError as error:
            raise environment.CaseError(f"{path}: {error}") from None
        dies.append({"name": die["name"], "seed": die["seed"], "band": die["band"], "case": case,
                     "messages": die["table"].messages(), "worst": ringtable.worst_step(die)})
    return dies


def step_scale(die):
    """Scale that puts 4.25 GHz midway inside the die's worst DAC step (its deepest
    fall where it has one), on its lock band."""
    table = table_of(die["case"])
    _, (low, high) = die["worst"]
    return TARGET / (0.5 * (table(die["band"], low) + table(die["band"], high)))


def hold_lines(result, table, scale=1.0):
    """Cold lock, TRACK held and lock held on a die table, as three lines."""
    name = result["name"]
    misses, summary = lock_checks(result, table, scale)
    lines = [(f"{name}_cold_lock", misses, summary)]
    if result["lock_s"] is None:
        return lines + [(f"{name}_track_held", ["no lock"], ""),
                        (f"{name}_lock_held", ["no lock"], "")]

    windows = result["hold_windows"]
    counts = result["hold_counts"]
    spread = f"counts {min(counts)} to {max(counts)}, " if counts else ""
    summary = (f"{result['held_windows']} of {windows} windows, {spread}dac "
               f"{result['hold_dac'][0]} to {result['hold_dac'][1]}")
    track_misses, lock_misses = held_misses(result)
    lines.append((f"{name}_track_held", track_misses, summary))
    lines.append((f"{name}_lock_held", lock_misses, f"{windows} windows after lock"))
    return lines


def held_misses(result):
    """Misses of the held windows after a lock: (TRACK held, lock held)."""
    windows = result["hold_windows"]
    track = []
    if result["search_returns"] or result["prop_en_falls"]:
        track.append(f"left TRACK ({result['search_returns']} SEARCH windows, prop_en fell "
                     f"{result['prop_en_falls']} times)")
    if result["held_windows"] < windows:
        track.append(f"{result['held_windows']} TRACK windows of {windows}")
    if result["end_state"] != "TRACK":
        track.append(f"state {result['end_state']} at the end")
    lock = []
    if result["lock_falls"]:
        lock.append(f"lock fell {len(result['lock_falls'])} times, first "
                    f"{microseconds(result['lock_falls'][0])} after lock")
    if result["end_lock"] != 1:
        lock.append("lock low at the end")
    return track, lock


def dither_summary(result):
    return (f"dac {result['hold_dac'][0]} to {result['hold_dac'][1]} "
            f"(sd {result['dac_spread']:.2f}), phase sd {result['phase_spread_ui']:.4f} UI, "
            f"{result['phase_peak_ui']:.3f} UIpp")


def boundary_line(result, table, scale, crossing, shift):
    """Cold lock and held windows at a DAC crossing and one integral shift."""
    misses, summary = lock_checks(result, table, scale)
    summary = f"shift {shift}, {summary}"
    expected = 0x01 | (shift << 4)
    if result.get("ctrl") != expected:
        misses.append(f"CTRL read {result.get('ctrl')} after the shift write, not {expected:#04x}")
    if result["lock_s"] is None:
        return misses, summary
    track, lock = held_misses(result)
    low, high = result["hold_dac"]
    if not low <= crossing < high:
        track.append(f"dac {low} to {high} while held, not across {crossing} to {crossing + 1}")
    summary += (f", centred from dac {result['equilibrium_code']:.1f}, {result['held_windows']} "
                f"of {result['hold_windows']} windows, " + dither_summary(result))
    return misses + track + lock, summary


def band_step_line(result, table, scale, band, neighbour):
    """Cold lock, the band step from a parked integral, the lock after it and
    the held windows."""
    misses, summary = lock_checks(result, table, scale)
    if result["lock_s"] is None:
        return misses, summary
    end = result["end_code"]
    if result["ramp_lock_falls"]:
        misses.append(f"lock fell {result['ramp_lock_falls']} times while the ring moved")
    if result.get("step_s") is None:
        misses.append(f"no band step within the windows after the ring moved past code {end}")
        return misses, summary
    if (result["step_state"], result["step_band"], result["step_dac"]) != ("FREQ", neighbour, 128):
        misses.append(f"after the step: state {result['step_state']}, band "
                      f"{result['step_band']}, dac {result['step_dac']}, not FREQ, band "
                      f"{neighbour}, dac 128")
    if result["park_s"] is None:
        misses.append(f"the code was not at {end} when the band stepped")
        parked = "none"
    else:
        parked = f"{(result['step_s'] - result['park_s']) / WINDOW_S:.1f}"
    relock = None if result["relock_s"] is None else result["relock_s"] - result["step_s"]
    summary = (f"band {band}, parked at {end} for {parked} windows, lock {microseconds(relock)} "
               f"after the step, TRACK from band {result.get('retrack_band')} dac "
               f"{result.get('retrack_dac')}")
    if relock is None or relock > LOCK_LIMIT:
        misses.append(f"lock {microseconds(relock)} after the band step")
        return misses, summary
    if result.get("retrack_band") != neighbour or result.get("retrack_dac") in (0, 255):
        misses.append(f"TRACK from band {result.get('retrack_band')} dac "
                      f"{result.get('retrack_dac')}, not inside band {neighbour}")
    track, lock = held_misses(result)
    low, high = result["hold_dac"]
    if low == 0 or high == 255:
        track.append(f"dac {low} to {high} while held, at an end of the range")
    summary += f", {result['held_windows']} of {result['hold_windows']} windows, dac {low} to {high}"
    return misses + track + lock, summary


def load_cases(folder):
    cases = {}
    for corner in CORNERS:
        path = pathlib.Path(folder) / f"{corner}.json"
        if not path.is_file():
            raise environment.CaseError(f"case file {path} is missing (tests/cases/generate.py "
                                        "writes it from the model bench)")
        cases[corner] = environment.read_case(path)
        if cases[corner]["corner"] != corner:
            raise environment.CaseError(f"{path} holds corner {cases[corner]['corner']!r}")
    return cases


def plan(cases, dies=()):
    """Runs of the bench, as cosim.run_many takes them, and the tt table figures."""
    tt = cases["tt"]
    table = table_of(tt)
    inside, beyond = sweep_scales(table)
    midway, mid_band, mid_code = midway_scale(table)
    offset = max(4 * tt["offset_sigma_v"], 1e-3)
    runs = []

    def add(name, scenario, case, lane=None, options=None):
        runs.append({"name": name, "scenario": scenario, "case": case, "seed": 1,
                     "lane": lane or {}, "options": options or {}})

    add("reset_test", "reset_test", tt)
    for corner in CORNERS:
        add(f"cold_lock_{corner}", "cold_lock", cases[corner])
    for scale in inside + beyond:
        add(f"scale_{scale:.3f}", "cold_lock", tt, {"scale": scale})
    add("midway", "cold_lock", tt, {"scale": midway})
    add("stuck_up", "cold_lock", tt, {"stuck": "up"})
    add("stuck_down", "cold_lock", tt, {"stuck": "down"})
    add("band_zero", "cold_lock", tt, {"scale": band_zero_scale(table)})
    add("offset_votes", "cold_lock", tt, {"offsets": [-offset, offset, offset, -offset]})
    add("frequency_errors", "frequency_errors", tt, options={"steps": FD_STEPS})
    add("idle_wake", "wake", tt)
    add("cal_fail_restart", "cold_lock", tt, {"scale": 0.95 * span(table)[0]},
        {"restart_scale": 1.0})
    add("dead_reference", "dead_reference", tt)
    add("long_to_short", "mode_change", tt)
    add("reset_in_search", "reset_in_search", tt)
    add("registers", "registers", tt)
    add("prbs_checker", "prbs_checker", tt)
    boundaries = {}
    for code in BOUNDARIES:
        scale = boundary_scale(table, code)
        for shift in SHIFTS:
            name = f"boundary_{code}_{code + 1}_shift{shift}"
            boundaries[name] = (code, shift)
            add(name, "hold", tt, {"scale": scale},
                {"windows": HOLD_WINDOWS, "shift": shift, "crossing": code})
    band_steps = {}
    for end in BAND_STEPS:
        scale, band, neighbour = band_step_scale(table, end)
        band_steps[f"band_step_{end}"] = (band, neighbour)
        add(f"band_step_{end}", "band_step", tt, {"scale": scale},
            {"end": end, "windows": HOLD_WINDOWS})
    # Each die table as measured, and scaled so that the data rate lies inside
    # its worst DAC step, which the first run need not reach
    for die in dies:
        add(die["name"], "hold", die["case"], options={"windows": HOLD_WINDOWS})
        add(f"{die['name']}_at_worst_step", "hold", die["case"], {"scale": step_scale(die)},
            {"windows": HOLD_WINDOWS})
    figures = {"table": table, "inside": inside, "beyond": beyond, "midway": (mid_band, mid_code),
               "boundaries": boundaries, "band_steps": band_steps,
               "dies": [run for die in dies for run in (die["name"], f"{die['name']}_at_worst_step")]}
    return runs, figures


def judge(results, figures):
    """(name, misses, summary) for every case, in run order."""
    table = figures["table"]
    by_name = {result["name"]: result for result in results}
    clean = by_name["cold_lock_tt"]
    lines = []

    for result in results:
        name = result["name"]
        options = result.get("lane_options", {})
        if name == "reset_test":
            unknown = result["unknown_outputs"]
            misses = [f"unknown: {', '.join(unknown)}"] if unknown else []
            lines.append((name, misses, f"{result['samples']} samples after reset asserts"))
        elif name.startswith("cold_lock_"):
            corner_table = table_of(result["case"])
            lines.append((name, *lock_checks(result, corner_table, 1.0)))
        elif name.startswith("scale_"):
            scale = options["scale"]
            if scale in figures["beyond"]:
                lines.append((name, *fail_checks(result)))
            else:
                lines.append((name, *lock_checks(result, table, scale)))
        elif name == "midway":
            misses, summary = lock_checks(result, table, options["scale"])
            band, code = figures["midway"]
            if (result.get("track_band"), result.get("track_dac")) not in \
                    ((band, code), (band, code + 1)):
                misses.append(f"TRACK from band {result.get('track_band')} dac "
                              f"{result.get('track_dac')}, not band {band} dac {code} or {code + 1}")
            lines.append((name, misses, summary))
        elif name in ("stuck_up", "stuck_down", "offset_votes"):
            misses, summary = lock_checks(result, table, 1.0)
            misses += same_codes(result, clean)
            lines.append((name, misses, summary))
        elif name == "band_zero":
            misses, summary = lock_checks(result, table, options["scale"])
            if result["search_bands"] != [4, 2, 1, 0]:
                misses.append(f"SEARCH visited bands {result['search_bands']}, not 4, 2, 1, 0")
            if result.get("track_band") != 0:
                misses.append(f"TRACK from band {result.get('track_band')}, not 0")
            lines.append((name, misses, summary))
        elif name == "frequency_errors":
            misses = [] if result["steps"] else ["no lock"]
            lines += fd_lines(result) if result["steps"] else [(name, misses, "")]
        elif name == "idle_wake":
            lines.append((name, *wake_checks(result)))
        elif name == "cal_fail_restart":
            misses, summary = fail_checks(result)
            if result.get("restart_cal_fail") != 0:
                misses.append("cal_fail still set after the restart bit")
            if result.get("restart_lock_s") is None or result["restart_lock_s"] > LOCK_LIMIT:
                misses.append(f"lock {microseconds(result.get('restart_lock_s'))} after restart")
            lines.append((name, misses, summary + f", lock {microseconds(result.get('restart_lock_s'))} "
                                                 "after restart"))
        elif name == "dead_reference":
            lines.append((name, *dead_checks(result)))
        elif name == "long_to_short":
            lines.append((name, *mode_checks(result)))
        elif name == "reset_in_search":
            lines.append((name, *reset_search_checks(result, table)))
        elif name == "registers":
            lines.append((name, *register_checks(result)))
        elif name == "prbs_checker":
            lines.append((name, *prbs_checks(result)))
        elif name in figures["boundaries"]:
            lines.append((name, *boundary_line(result, table, options["scale"],
                                               *figures["boundaries"][name])))
        elif name in figures["band_steps"]:
            lines.append((name, *band_step_line(result, table, options["scale"],
                                                *figures["band_steps"][name])))
        elif name in figures.get("dies", ()):
            lines += hold_lines(result, table_of(result["case"]), options.get("scale", 1.0))
    lines.append(("dac_lines", *line_checks(results)))
    return lines


def wake_checks(result):
    misses = []
    if result["lock_s"] is None:
        return ["no cold lock"], ""
    if not result["lock_low_in_idle"]:
        misses.append("lock was high in IDLE or WAKE")
    if result["lock_at_wake"] != 0:
        misses.append("lock high at the wake request")
    if result["idle_state"] != "IDLE" or result["idle_rx_en"] or result["idle_prop_en"]:
        misses.append(f"idle: state {result['idle_state']}, rx_en {result['idle_rx_en']}, "
                      f"prop_en {result['idle_prop_en']}")
    if not result["codes_held"]:
        misses.append("codes moved in IDLE")
    if result["wake_data_s"] is None or result["wake_data_s"] > WAKE_DATA:
        misses.append(f"data clean {microseconds(result['wake_data_s'])} after wake, over 2 us")
    if result["wake_lock_s"] is None or result["wake_lock_s"] > WAKE_LOCK:
        misses.append(f"lock {microseconds(result['wake_lock_s'])} after wake, over 15 us")
    elif result["run_past_lock_s"] < WINDOW_S:
        misses.append("run ended less than one window past lock")
    return misses, (f"data {microseconds(result['wake_data_s'])}, lock "
                    f"{microseconds(result['wake_lock_s'])} after wake")


def dead_checks(result):
    if result["lock_s"] is None:
        return ["no cold lock"], ""
    misses = []
    limit = 64 * 2 * WORD_S + 2 / REF_HZ
    if result["lock_fall_s"] is None or result["lock_fall_s"] > limit:
        misses.append(f"lock fell {microseconds(result['lock_fall_s'])} after the last edge")
    if result["dead_ref_lost"] != 1:
        misses.append("ref_lost not set")
    if result["dead_state"] != "TRACK" or result["dead_lock"] != 0:
        misses.append(f"dead: state {result['dead_state']}, lock {result['dead_lock']}")
    if not result["band_held"] or not result["enables_held"]:
        misses.append("band or enables moved while the reference was dead")
    if abs(result["dac_move"]) > 2:
        misses.append(f"DAC moved {result['dac_move']} codes while the reference was dead")
    if result["back_ref_lost"] != 0:
        misses.append("ref_lost still set after the reference returned")
    if result["relock_s"] is None or result["relock_s"] > WINDOW_S + 4 / REF_HZ:
        misses.append(f"lock {microseconds(result['relock_s'])} after the reference returned")
    return misses, (f"lock fell {microseconds(result['lock_fall_s'])} after the last edge, "
                    f"back {microseconds(result['relock_s'])} after it returned")


def mode_checks(result):
    if result["lock_s"] is None:
        return ["no cold lock"], ""
    misses = []
    if result["long_after"] != 0 or result["mode"] != "short":
        misses.append(f"long is {result['long_after']} after the write")
    if result["state"] != "TRACK" or result["lock"] != 1 or result["lock_fell"]:
        misses.append(f"state {result['state']}, lock {result['lock']}, "
                      f"lock fell {result['lock_fell']}")
    if result["errors_second_window"]:
        misses.append(f"{result['errors_second_window']} errored half words in the second window")
    return misses, f"short mode, phase {result['phase']:.3f} UI"


def reset_search_checks(result, table):
    misses = []
    if result["state_before"] != "SEARCH":
        misses.append(f"state {result['state_before']} at the reset, not SEARCH")
    held = result["in_reset"]
    expected = {"known": True, "state": "RESET", "band": 4, "dac": 128, "prop_en": 0, "rx_en": 0,
                "lock": 0, "cal_fail": 0, **dict(zip(LINE_NAMES[1:], dac_lines(128)))}
    for key, value in expected.items():
        if held[key] != value:
            misses.append(f"in reset {key} is {held[key]}, not {value}")
    lock_misses, summary = lock_checks(result, table, 1.0)
    return misses + lock_misses, summary


def register_checks(result):
    misses = []
    if result["ctrl_reset"] != 0x11:
        misses.append(f"CTRL resets to {result['ctrl_reset']:#04x}, not 0x11")
    for written, read in result["scratch"]:
        if written != read:
            misses.append(f"SCRATCH wrote {written:#04x} read {read:#04x}")
    if result["ctrl_shift_3"] != 0x21:
        misses.append(f"CTRL shift 3 reads {result['ctrl_shift_3']:#04x}, not 0x21")
    if abs(result["count_read"] - result["count_expected"]) > 1:
        misses.append(f"FD count {result['count_read']}, expected {result['count_expected']:.1f}")
    for key in ("band_register", "dac_register"):
        if result[key][0] != result[key][1]:
            misses.append(f"{key} {result[key][0]}, port {result[key][1]}")
    for address, before, after in result["read_only"]:
        if before != after:
            misses.append(f"register {address} changed from {before} to {after} on a write")
    if result["ctrl_after_restart"] != 0x11 or result["state_after_restart"] != "SEARCH":
        misses.append(f"restart: CTRL {result['ctrl_after_restart']:#04x}, "
                      f"state {result['state_after_restart']}")
    return misses, f"FD count {result['count_read']} against {result['count_expected']:.1f}"


def prbs_checks(result):
    misses = []
    for record in result["alignments"]:
        where = f"alignment {record['alignment']}"
        if not record["lost_on_fill"]:
            misses.append(f"{where}: sync held through the fill")
        if record["sync_words"] is None:
            misses.append(f"{where}: no sync")
        if record["clean_errors"] != 0:
            misses.append(f"{where}: {record['clean_errors']} errors on clean words")
        if record["planted_errors"] != 1:
            misses.append(f"{where}: one planted error counted {record['planted_errors']}")
        if record["sync_after"] != 1:
            misses.append(f"{where}: sync lost after the planted error")
    if result["cleared"] != 0:
        misses.append(f"PRBS_ERR reads {result['cleared']} after a write")
    return misses, "16 alignments, one planted error each"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Self-checking bench of the logic")
    parser.add_argument("--cases", default=str(CASES), help="folder of CORNER.json cases")
    parser.add_argument("--mismatch", default=str(MISMATCH),
                        help="folder of measured die tables, one case each")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/logic"),
                        help="run folder")
    arguments = parser.parse_args()

    cases = load_cases(arguments.cases)
    dies = load_mismatch(arguments.mismatch, cases)
    for corner, case in cases.items():
        for message in table_of(case).messages():
            print(f"{corner} case {message}")
    for die in dies:
        step, (low, high) = die["worst"]
        print(f"{die['name']}: {die['case']['corner']} seed {die['seed']}, worst DAC step "
              f"{step:+.2f} counts at codes {low} to {high}")
        for message in die["messages"] or ["ring table: every band rises with code"]:
            print(f"{die['name']} {message}")
    runs, figures = plan(cases, dies)
    results = cosim.run_many(runs, arguments.folder)
    for run, result in zip(runs, results):
        result["case"] = run["case"]
        result["lane_options"] = run["lane"]

    # The reset test has its own figure, so its misses are not counted twice.
    # The die tables' and the DAC boundaries' misses are listed apart and do
    # not count as failures.
    failures = listed_misses = boundary_misses = 0
    cpu = {result["name"]: result["cpu_s"] for result in results}
    lines = judge(results, figures)
    width = max(len(name) for name, _, _ in lines) + 2
    for name, misses, summary in lines:
        die = max((die for die in figures["dies"] if name.startswith(die + "_")), key=len,
                  default=None)
        boundary = name in figures["boundaries"]
        if die is not None:
            listed_misses += len(misses)
        elif boundary:
            boundary_misses += len(misses)
        elif name != "reset_test":
            failures += len(misses)
        seconds = cpu.get(die or name, cpu.get("frequency_errors"))
        verdict = "pass" if not misses else ("miss (listed)" if die or boundary else "FAIL")
        cost = "" if name == "dac_lines" else f" ({seconds:.1f} s CPU)"
        print(f"{name:<{width}}{verdict}  {summary}{cost}")
        for miss in misses:
            print(f"{'':<{width}}      miss: {miss}")

    unknown = len(next(r for r in results if r["name"] == "reset_test")["unknown_outputs"])
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"die_table_misses = {listed_misses}")
    print(f"boundary_misses = {boundary_misses}")


if __name__ == "__main__":
    bench.run(main, "logic", errors=(cosim.CosimError,))
