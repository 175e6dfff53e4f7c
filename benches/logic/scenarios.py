# ==============================================================================
# scenarios.py   Runs of vaskor_logic around the lane model
# ==============================================================================
import importlib
import json
import math
import os
import pathlib
import time

import cocotb
import numpy
from cocotb.triggers import ClockCycles, FallingEdge, First, RisingEdge, Timer
from cocotb.types import Logic

from harness import (BAND, CTRL, CTRL_RESET, DAC, FD_HI, FD_LO, IDLE_BIT, LONG_BIT, OUTPUTS,
                     PRBS_ERR, REF_HZ, RESTART_BIT, SCRATCH, STARTUP_S, STATES, STATUS,
                     TARGET_COUNT, WINDOW_REFS, WINDOW_S, Bench, PatternStream)
from vaskor import environment

WORD_BITS       = 16
DAC_LINES       = ("dac_lsb_n", "dac_unit_n", "dac_lsb", "dac_unit")
ERROR_SCENARIOS = ("wake", "mode_change")
SETTLE_EDGES    = 5
CENTRE_EDGES    = 128


# ------------------------------------------------------------------------------
# Pieces shared by the scenarios
# ------------------------------------------------------------------------------
def state_name(code):
    return STATES[code] if 0 <= code < len(STATES) else f"state {code}"


async def wait_lock(bench, horizon_s, stop_on_fail=True):
    """Time of the next rise of lock, or None at cal_fail or the horizon."""
    dut = bench.dut
    if dut.lock.value.is_resolvable and int(dut.lock.value) == 1:
        return bench.now()
    remaining = horizon_s - bench.now()
    if remaining <= 0:
        return None
    rise = RisingEdge(dut.lock)
    triggers = [rise, Timer(round(remaining * 1e15), "fs")]
    if stop_on_fail:
        triggers.append(RisingEdge(dut.cal_fail))
    fired = await First(*triggers)
    return bench.now() if fired is rise else None


def code_figures(bench, band, dac):
    """Ring frequency at the codes against the data's half rate, and the DAC step there."""
    lane = bench.lane
    target = environment.TARGET_HZ * (1 + lane.data_ppm * 1e-6)
    hertz = lane.ring_hz(band, dac)
    figures = {"band": band, "dac": dac, "ring_hz": hertz,
               "ring_error_ppm": (hertz / target - 1) * 1e6, "dac_step_ppm": None}
    if lane.table.measure is None:
        neighbours = [lane.ring_hz(band, code) for code in (dac - 1, dac + 1) if 0 <= code <= 255]
        figures["dac_step_ppm"] = max(abs(f - hertz) for f in neighbours) / hertz * 1e6
    return figures


def track_entries(bench):
    """(time, band, dac) each time prop_en rose."""
    entries = []
    last = None
    for t, controls in bench.code_events:
        if controls.prop_en and (last is None or not last.prop_en):
            entries.append((t, controls.band, controls.dac))
        last = controls
    return entries


def search_bands(bench):
    """Bands of the SEARCH windows up to the first window that leaves SEARCH."""
    bands = []
    for _, state, band, _, _ in sorted(bench.trace):
        bands.append(band)
        if state != "SEARCH":
            break
    return bands


def dac_moves_before_track(bench):
    """DAC codes seen while rx_en was high and prop_en low, before the first TRACK."""
    seen = []
    for _, controls in bench.code_events:
        if controls.prop_en:
            break
        if controls.rx_en and (not seen or controls.dac != seen[-1]):
            seen.append(controls.dac)
    return seen


def code_dither(events, start, end):
    """Lowest and highest DAC code and the time-weighted mean and standard
    deviation of the code from start to end, from (time, controls) events in
    time order."""
    if end <= start:
        raise ValueError(f"the span {start} to {end} is empty")
    before = [controls.dac for t, controls in events if t <= start]
    if not before:
        raise ValueError("no DAC code is known at the start of the span")
    times, codes = [start], [before[-1]]
    for t, controls in events:
        if start < t < end:
            times.append(t)
            codes.append(controls.dac)
    durations = numpy.diff(times + [end])
    codes = numpy.asarray(codes, dtype=float)
    mean = numpy.average(codes, weights=durations)
    spread = math.sqrt(numpy.average((codes - mean) ** 2, weights=durations))
    return int(codes.min()), int(codes.max()), float(mean), spread


def ring_between(lane, band, code):
    """The lane's ring at a fractional code, straight between its neighbours."""
    low = min(int(math.floor(code)), 254)
    fraction = code - low
    return (1 - fraction) * lane.ring_hz(band, low) + fraction * lane.ring_hz(band, low + 1)


async def equilibrium(bench, edges=WINDOW_REFS // 2):
    """Mean DAC code in TRACK over some reference edges and the ring frequency
    there, which is where the integral holds the ring against the data."""
    start = bench.now()
    await bench.reference_edges(edges)
    controls = bench.controls()
    mean = code_dither(bench.code_events, start, bench.now())[2]
    return mean, ring_between(bench.lane, controls.band, mean)


def set_scale(lane, scale):
    lane.scale = scale
    lane.frequencies.clear()


def phase_dither(phases):
    """Standard deviation and peak-to-peak of a run of sampling phases, UI."""
    values = numpy.asarray(phases, dtype=float)
    if values.size < 2:
        raise ValueError("fewer than two tracked half words")
    return float(values.std()), float(values.max() - values.min())


def end_arrival(events, end_code, before):
    """Time at which the code last arrived at end_code before a time, or None
    when it was not there then."""
    arrival = None
    for t, controls in events:
        if t >= before:
            break
        if controls.dac != end_code:
            arrival = None
        elif arrival is None:
            arrival = t
    return arrival


async def acquire(bench, horizon_s):
    """Run from reset release to lock, cal_fail or the horizon."""
    lock_s = await wait_lock(bench, horizon_s)
    result = {"lock_s": lock_s, "cal_fail_s": None, "track_s": None,
              "lock_before_window": False}
    if bench.dut.cal_fail.value.is_resolvable and int(bench.dut.cal_fail.value):
        result["cal_fail_s"] = bench.now()

    entries = track_entries(bench)
    if entries:
        result["track_s"] = entries[0][0]
        result["track_band"], result["track_dac"] = entries[0][1], entries[0][2]
    rises = bench.lock_rises()
    if rises:
        first_track = entries[0][0] if entries else math.inf
        result["lock_before_window"] = rises[0] < first_track + (WINDOW_REFS - 1) / REF_HZ

    if lock_s is not None and bench.track_starts:
        start_index = bench.track_starts[-1][1]
        result["phase"], result["phase_spread"] = bench.lane.phase_figures(start_index)
    controls = bench.controls()
    result.update(code_figures(bench, controls.band, controls.dac))
    status = await bench.status()
    result["state"] = state_name(status["state"])
    result["search_bands"] = search_bands(bench)
    result["dac_before_track"] = dac_moves_before_track(bench)
    return result


def lane_from(run):
    """The run's lane, with the ring measured lazily when asked."""
    options = run.get("lane", {})
    measure = None
    lazy = options.get("lazy_ring")
    if lazy:
        measure = lazy_measure(lazy, lazy.get("load_factor", run["case"]["ring_load_factor"]))
    return environment.Lane(run["case"], data_ppm=options.get("data_ppm", environment.DATA_PPM),
                            offsets=options.get("offsets"), seed=run.get("seed", 1),
                            scale=options.get("scale", 1.0), measure=measure,
                            stuck=options.get("stuck"),
                            check_errors=run["scenario"] in ERROR_SCENARIOS)


def lazy_measure(lazy, factor):
    """measure(band, code) from the ring-only measurement of one code.

    Every code takes the one load factor of the case, measured at the
    correction point, because a loaded run at each code would cost a whole
    clock simulation a code. Codes that the caller has already measured come
    in "known" ({"band,code": Hz}) and are not run again.
    """
    module = importlib.import_module(lazy.get("module", "vaskor.ring"))
    header, netlist = lazy["header"], lazy["netlist"]
    folder = pathlib.Path(lazy["folder"])
    folder.mkdir(parents=True, exist_ok=True)
    known = {}
    for key, value in lazy.get("known", {}).items():
        band, code = (int(part) for part in key.split(","))
        known[(band, code)] = float(value)

    def measure(band, code):
        if (band, code) in known:
            return known[(band, code)] * factor
        return module.measure_code(header, netlist, folder, band, code) * factor

    return measure


# ------------------------------------------------------------------------------
# Scenarios
# ------------------------------------------------------------------------------
async def set_mode(bench, mode):
    """Short mode is written to CTRL as soon as the register port is out of reset."""
    if mode == "short":
        await ClockCycles(bench.dut.word_clk, 8)
        await bench.write(CTRL, CTRL_RESET & ~LONG_BIT)


async def set_shift(bench, shift):
    """Integral shift written to CTRL as soon as the register port is out of
    reset, long mode kept; returns CTRL as read back."""
    await ClockCycles(bench.dut.word_clk, 8)
    await bench.write(CTRL, LONG_BIT | (shift << 4))
    return await bench.read(CTRL)


async def cold_lock(bench, horizon_s=400e-6, restart_scale=None, mode="long"):
    await bench.reset()
    await set_mode(bench, mode)
    result = await acquire(bench, horizon_s)
    if result["cal_fail_s"] is not None:
        await ClockCycles(bench.dut.word_clk, 8)
        status = await bench.status()
        controls = bench.controls()
        result["fail_outputs"] = {"state": state_name(status["state"]), "band": controls.band,
                                  "dac": controls.dac, "rx_en": controls.rx_en,
                                  "prop_en": controls.prop_en, "lock": int(bench.dut.lock.value),
                                  "cal_fail": int(bench.dut.cal_fail.value)}
    result["trace"] = sorted(bench.trace)
    if result["cal_fail_s"] is None or restart_scale is None:
        return result

    # A failed calibration, then the restart bit on a ring that can lock
    bench.lane.scale = float(restart_scale)
    bench.lane.frequencies.clear()
    await Timer(2, "us")
    restart_s = bench.now()
    await bench.write(CTRL, CTRL_RESET | RESTART_BIT)
    await ClockCycles(bench.dut.word_clk, 4)
    result["restart_ctrl"] = await bench.read(CTRL)
    result["restart_cal_fail"] = int(bench.dut.cal_fail.value)
    result["restart_state"] = state_name((await bench.status())["state"])
    lock_s = await wait_lock(bench, restart_s + horizon_s)
    result["restart_lock_s"] = None if lock_s is None else lock_s - restart_s
    result["trace"] = sorted(bench.trace)
    return result


def idle_entry_controls(events, after):
    """Time of the first code event after a time with rx_en low, and the
    controls as they stand once that edge has settled.

    The last integral update lands on the same word_clk edge that enters
    IDLE, and the simulator can report rx_en falling before the new code, so
    every event at that instant is taken.
    """
    entry = next((t for t, controls in events if t > after and not controls.rx_en), None)
    if entry is None:
        return None, None
    return entry, [controls for t, controls in events if t == entry][-1]


async def wake(bench, horizon_s=400e-6, idle_s=5e-6, mode="long"):
    await bench.reset()
    await set_mode(bench, mode)
    control = CTRL_RESET if mode == "long" else CTRL_RESET & ~LONG_BIT
    result = await acquire(bench, horizon_s)
    if result["lock_s"] is None:
        result["trace"] = sorted(bench.trace)
        return result
    await bench.reference_edges(WINDOW_REFS)

    # Idle, then wake
    idle_write = bench.now()
    await bench.write(CTRL, control | IDLE_BIT)
    await Timer(round(idle_s * 1e12), "ps")
    idle_controls = bench.controls()
    idle_status = await bench.status()

    wake_s = bench.now()
    await bench.write(CTRL, control)
    lock_at_wake = bench.lock_level(bench.now())
    wake_lock = await wait_lock(bench, wake_s + horizon_s)
    if wake_lock is not None:
        await bench.reference_edges(WINDOW_REFS + 8)
    end_s = bench.now()

    # Lock low from IDLE entry to the first complete TRACK window after it
    entries = [entry for entry in track_entries(bench) if entry[0] > wake_s]
    track_again = entries[0][0] if entries else None
    idle_entry, entered = idle_entry_controls(bench.code_events, idle_write)
    lock_rises = [t for t in bench.lock_rises(idle_write)]
    lock_low = (idle_entry is not None and track_again is not None
                and bench.lock_level(idle_entry) == 0
                and not any(idle_entry <= t < track_again + (WINDOW_REFS - 1) / REF_HZ
                            for t in lock_rises))

    # Words are taken as errored until TRACK, because the bench holds a
    # static word while prop_en is low.
    errors = [t for t, _ in bench.lane.error_times if t >= wake_s]
    last_error = max(errors + ([track_again] if track_again is not None else []), default=None)
    result.update({
        "wake_data_s": None if last_error is None else last_error - wake_s,
        "wake_lock_s": None if wake_lock is None else wake_lock - wake_s,
        "lock_low_in_idle": lock_low,
        "lock_at_wake": lock_at_wake,
        "idle_state": state_name(idle_status["state"]),
        "idle_rx_en": idle_controls.rx_en, "idle_prop_en": idle_controls.prop_en,
        "codes_held": entered is not None and (entered.band, entered.dac) == (idle_controls.band,
                                                                             idle_controls.dac),
        "run_past_lock_s": None if wake_lock is None else end_s - wake_lock,
        "trace": sorted(bench.trace),
    })
    return result


async def frequency_errors(bench, steps, horizon_s=400e-6):
    """Count errors made by moving ref_clk while the loop stays locked.

    steps is a list of steps, each a list of count errors, one a window. Each
    step has one nominal window before it (the first TRACK window after an
    entry, or the window after the last step), then holds the reference at
    1024 / (5120 + error) word clocks for each of its windows in turn.
    """
    await bench.reset()
    dut = bench.dut
    lane = bench.lane
    word_hz = environment.TARGET_HZ * (1 + lane.data_ppm * 1e-6) / 8
    word_period = 1 / word_hz
    result = {"steps": [], "lock_s": None}

    async def observe():
        status = await bench.status()
        return {"lock": int(dut.lock.value), "state": state_name(status["state"]),
                "count": await bench.count()}

    entry_needed = True
    remaining = WINDOW_REFS
    for errors in steps:
        record = {"errors": list(errors), "after": []}
        result["steps"].append(record)
        if entry_needed:
            if not (dut.prop_en.value.is_resolvable and int(dut.prop_en.value)):
                timeout = Timer(round(horizon_s * 1e12), "ps")
                if await First(dut.prop_en.rising_edge, timeout) is timeout:
                    record["no_track"] = True
                    break
            remaining = WINDOW_REFS

        # Place the coming window ends midway between word_clk rising edges,
        # so that ring dither can't move a count across them.
        await bench.reference_edges(remaining - 512)
        boundary = bench.now() + 512 / REF_HZ
        phase = ((boundary - bench.word_rise()) / word_period) % 1.0
        bench.shift_reference(((0.5 - phase) % 1.0) * word_period)
        await bench.reference_edges(512)

        bench.set_reference(WINDOW_REFS * word_hz / (TARGET_COUNT + errors[0]))
        await bench.reference_edges(SETTLE_EDGES)
        record["before"] = await observe()
        if result["lock_s"] is None and bench.lock_rises():
            result["lock_s"] = bench.lock_rises()[0]
        for index in range(len(errors)):
            await bench.reference_edges(WINDOW_REFS - SETTLE_EDGES)
            following = errors[index + 1] if index + 1 < len(errors) else None
            if following is None:
                bench.set_reference(REF_HZ)
            else:
                bench.set_reference(WINDOW_REFS * word_hz / (TARGET_COUNT + following))
            await bench.reference_edges(SETTLE_EDGES)
            record["after"].append(await observe())
            if record["after"][-1]["state"] != "TRACK":
                break

        entry_needed = record["after"][-1]["state"] != "TRACK"
        remaining = WINDOW_REFS - SETTLE_EDGES
        bench.set_reference(REF_HZ)

    if not entry_needed and result["steps"] and "no_track" not in result["steps"][-1]:
        await bench.reference_edges(remaining)
        await bench.reference_edges(SETTLE_EDGES)
        result["steps"][-1]["next"] = await observe()
    for before, after in zip(result["steps"], result["steps"][1:]):
        if "before" in after:
            before["next"] = after["before"]
    result["trace"] = sorted(bench.trace)
    return result


async def settled_lock(bench, horizon_s):
    """Reset, cold lock, then half a window more; {"lock_s": None} without lock."""
    await bench.reset()
    first = await acquire(bench, horizon_s)
    if first["lock_s"] is not None:
        await bench.reference_edges(WINDOW_REFS // 2)
    return {"lock_s": first["lock_s"]}


async def watch_hold(bench, lock_s, windows):
    """A number of complete TRACK windows from now on, watched from lock_s for
    a return to SEARCH and a fall of prop_en or lock, and the dither of the
    DAC code and the sampling phase over the windows."""
    start_s = bench.now()
    start_index = len(bench.lane.phase_log)
    await bench.reference_edges(windows * WINDOW_REFS + SETTLE_EDGES)
    # Time for the last trace entry's register reads
    await Timer(80, "ns")
    end_s = bench.now()
    held = [entry for entry in sorted(bench.trace) if entry[0] > lock_s]
    after = [controls for t, controls in bench.code_events if t > lock_s]
    status = await bench.status()
    low, high, _, spread = code_dither(bench.code_events, start_s, end_s)
    phase_spread, phase_peak = phase_dither(bench.lane.phase_log[start_index:])
    return {
        "hold_windows": windows,
        "search_returns": sum(1 for entry in held if entry[1] == "SEARCH"),
        "prop_en_falls": sum(1 for controls in after if not controls.prop_en),
        "lock_falls": [t - lock_s for t, level in bench.lock_edges if level == 0 and t > lock_s],
        "held_windows": sum(1 for entry in held if entry[1] == "TRACK"),
        "hold_counts": [entry[4] for entry in held],
        "hold_dac": [low, high],
        "dac_spread": spread,
        "phase_spread_ui": phase_spread,
        "phase_peak_ui": phase_peak,
        "end_state": state_name(status["state"]),
        "end_lock": int(bench.dut.lock.value),
    }


async def hold(bench, windows, horizon_s=400e-6, shift=None, crossing=None):
    """Cold lock, then a number of complete TRACK windows watched for a return
    to SEARCH and a fall of lock, with the integral shift written first when
    given.

    With crossing, the ring is rescaled after lock so that the integral's
    measured equilibrium lies midway between codes crossing and crossing + 1,
    because the data's offset and the unequal proportional steps hold it
    some codes away from where the ring equals 4.25 GHz. The held windows
    start once the integral has settled there.
    """
    await bench.reset()
    ctrl = None if shift is None else await set_shift(bench, shift)
    result = await acquire(bench, horizon_s)
    result.update(hold_windows=windows, ctrl=ctrl)
    if result["lock_s"] is None:
        result["trace"] = sorted(bench.trace)
        return result

    if crossing is not None:
        mean, hertz = await equilibrium(bench)
        table, band = bench.lane.table, bench.controls().band
        set_scale(bench.lane, hertz / (0.5 * (table(band, crossing) + table(band, crossing + 1))))
        result.update(equilibrium_code=mean, centred_scale=bench.lane.scale)
        await bench.reference_edges(CENTRE_EDGES)
    result.update(await watch_hold(bench, result["lock_s"], windows))
    result["trace"] = sorted(bench.trace)
    return result


async def band_step(bench, end, windows, past_counts=1.0, ramp_windows=4, ramp_steps=32,
                    park_windows=4, horizon_s=400e-6):
    """Cold lock, then the ring moved in TRACK until the integral's measured
    equilibrium lies past_counts beyond code 255 (end "top") or code 0 (end
    "bottom") of the lock band, so that the integral parks there; the band
    step, the lock after it and a number of held windows are watched."""
    if end not in ("top", "bottom"):
        raise ValueError(f"end must be top or bottom, got {end!r}")
    await bench.reset()
    result = await acquire(bench, horizon_s)
    result["hold_windows"] = windows
    if result["lock_s"] is None:
        result["trace"] = sorted(bench.trace)
        return result

    # Ring's end scale from the equilibrium, then a ramp to it in steps
    lane, dut = bench.lane, bench.dut
    mean, hertz = await equilibrium(bench)
    band = bench.controls().band
    end_code, sign = (255, -1) if end == "top" else (0, 1)
    start_scale = lane.scale
    end_scale = (hertz + sign * past_counts * environment.TARGET_HZ / TARGET_COUNT) \
        / lane.table(band, end_code)
    for step in range(1, ramp_steps + 1):
        await bench.reference_edges(ramp_windows * WINDOW_REFS // ramp_steps)
        set_scale(lane, start_scale + (end_scale - start_scale) * step / ramp_steps)
    ramp_end_s = bench.now()
    result.update(equilibrium_code=mean, end_scale=end_scale, ramp_end_s=ramp_end_s,
                  end_code=end_code,
                  ramp_lock_falls=sum(1 for t, level in bench.lock_edges
                                      if level == 0 and result["lock_s"] < t <= ramp_end_s))

    # The band step leaves TRACK for FREQ
    step_s = None
    if dut.prop_en.value.is_resolvable and int(dut.prop_en.value):
        timeout = Timer(round(park_windows * WINDOW_S * 1e12), "ps")
        if await First(dut.prop_en.falling_edge, timeout) is not timeout:
            step_s = bench.now()
    else:
        step_s = next((t for t, controls in bench.code_events
                       if t > result["lock_s"] and not controls.prop_en), None)
    result["step_s"] = step_s
    if step_s is None:
        result["trace"] = sorted(bench.trace)
        return result
    await Timer(40, "ns")
    status = await bench.status()
    controls = bench.controls()
    park_s = end_arrival(bench.code_events, end_code, step_s)
    result.update(park_s=park_s, step_state=state_name(status["state"]),
                  step_band=controls.band, step_dac=controls.dac)

    # Lock again, then the held windows
    relock_s = await wait_lock(bench, step_s + horizon_s)
    result["relock_s"] = relock_s
    entries = [entry for entry in track_entries(bench) if entry[0] > step_s]
    if entries:
        result["retrack_band"], result["retrack_dac"] = entries[0][1], entries[0][2]
    if relock_s is not None:
        result.update(await watch_hold(bench, relock_s, windows))
    result["trace"] = sorted(bench.trace)
    return result


async def dead_reference(bench, horizon_s=400e-6, dead_s=2e-6):
    result = await settled_lock(bench, horizon_s)
    if result["lock_s"] is None:
        return result

    # Reference stopped low after a rising edge
    before = bench.controls()
    await RisingEdge(bench.dut.ref_clk)
    last_edge = bench.now()
    await FallingEdge(bench.dut.ref_clk)
    bench.reference_running(False)
    await Timer(round(dead_s * 1e12), "ps")
    status = await bench.status()
    during = bench.controls()
    falls = [t for t, level in bench.lock_edges if level == 0 and t > last_edge]
    result.update({
        "lock_fall_s": falls[0] - last_edge if falls else None,
        "dead_state": state_name(status["state"]),
        "dead_ref_lost": status["ref_lost"],
        "dead_lock": int(bench.dut.lock.value),
        "band_held": during.band == before.band,
        "dac_move": during.dac - before.dac,
        "enables_held": (during.prop_en, during.rx_en) == (before.prop_en, before.rx_en),
    })

    # Reference back
    bench.reference_running(True)
    back = bench.now()
    await bench.reference_edges(4)
    await Timer(40, "ns")
    status = await bench.status()
    result["back_ref_lost"] = status["ref_lost"]
    relock = await wait_lock(bench, back + horizon_s)
    result["relock_s"] = None if relock is None else relock - back
    status = await bench.status()
    result["back_state"] = state_name(status["state"])
    result["trace"] = sorted(bench.trace)
    return result


async def mode_change(bench, horizon_s=400e-6):
    result = await settled_lock(bench, horizon_s)
    if result["lock_s"] is None:
        return result

    # Long to short, with shift 1 kept
    change_s = bench.now()
    await bench.write(CTRL, CTRL_RESET & ~LONG_BIT)
    await ClockCycles(bench.dut.word_clk, 2)
    result["long_after"] = int(bench.dut.long.value)
    result["ctrl_after"] = await bench.read(CTRL)
    settle_index = len(bench.lane.phase_log)
    await bench.reference_edges(2 * WINDOW_REFS)
    await Timer(40, "ns")
    status = await bench.status()
    errors = [t for t, _ in bench.lane.error_times if t > change_s + WINDOW_S]
    result.update({
        "mode": bench.lane.mode,
        "state": state_name(status["state"]),
        "lock": int(bench.dut.lock.value),
        "lock_fell": any(level == 0 for t, level in bench.lock_edges if t > change_s),
        "errors_second_window": len(errors),
        "phase": bench.lane.phase_figures(settle_index)[0],
        "trace": sorted(bench.trace),
    })
    return result


async def reset_in_search(bench, horizon_s=400e-6, reset_at_s=5e-6, hold_s=0.1e-6):
    await bench.reset()
    await bench.wait_until(reset_at_s)
    status = await bench.status()
    result = {"state_before": state_name(status["state"])}

    # Reset asserted in SEARCH
    bench.dut.rst_n.value = 0
    await Timer(10, "ps")
    outputs = bench.dut.outputs.value
    status = await bench.status()
    controls = bench.controls()
    result["in_reset"] = {
        "known": outputs.is_resolvable, "state": state_name(status["state"]),
        "band": controls.band, "dac": controls.dac, "prop_en": controls.prop_en,
        "rx_en": controls.rx_en, "lock": int(bench.dut.lock.value),
        "cal_fail": int(bench.dut.cal_fail.value),
        **{line: int(getattr(bench.dut, line).value) if outputs.is_resolvable else None
           for line in DAC_LINES}}
    # Released again, and a cold lock from there
    await Timer(round(hold_s * 1e12), "ps")
    bench.dut.rst_n.value = 1
    await Timer(1, "ps")
    bench.origin = cocotb.utils.get_sim_time("fs")
    bench.lock_edges.clear()
    bench.code_events.clear()
    bench.track_starts.clear()
    bench.trace.clear()
    result.update(await acquire(bench, horizon_s))
    return result


async def registers(bench):
    await bench.reset()
    await ClockCycles(bench.dut.word_clk, 8)
    # CTRL and SCRATCH
    checks = {}
    checks["ctrl_reset"] = await bench.read(CTRL)
    scratch = []
    for value in (0xA5, 0x5A, 0xFF, 0x00):
        await bench.write(SCRATCH, value)
        scratch.append((value, await bench.read(SCRATCH)))
    checks["scratch"] = scratch

    await bench.write(CTRL, LONG_BIT | (3 << 4))
    checks["ctrl_shift_3"] = await bench.read(CTRL)
    await bench.write(CTRL, CTRL_RESET)

    # Wait for the first SEARCH window to close, then compare its count
    await bench.wait_until(STARTUP_S + 0.2e-6)
    start_band = bench.controls().band
    while bench.controls().band == start_band:
        await bench.dut.controls_code.value_change
    ring_hz = bench.lane.ring_hz(4, 128)
    checks["count_expected"] = WINDOW_REFS * ring_hz / 8 / REF_HZ
    checks["count_read"] = await bench.count()

    controls = bench.controls()
    checks["band_register"] = (await bench.read(BAND), controls.band)
    checks["dac_register"] = (await bench.read(DAC), controls.dac)

    # Read-only registers ignore writes
    read_only = []
    for address in (STATUS, BAND, DAC, FD_LO, FD_HI):
        before = await bench.read(address)
        await bench.write(address, before ^ 0xFF)
        read_only.append((address, before, await bench.read(address)))
    checks["read_only"] = read_only

    # Restart bit reads back 0
    await bench.write(CTRL, CTRL_RESET | RESTART_BIT)
    checks["ctrl_after_restart"] = await bench.read(CTRL)
    checks["state_after_restart"] = state_name((await bench.status())["state"])
    return checks


async def prbs_checker(bench, settle_words=12, clean_words=8):
    await bench.reset()
    stream = PatternStream()
    bench.drive_direct(stream)
    dut = bench.dut
    words = ClockCycles(dut.word_clk, 1)
    alignments = []

    for alignment in range(WORD_BITS):
        # Ones until the checker hunts, then the pattern from word bit alignment
        queued = stream.sent + len(stream.bits)
        stream.fill(2 * WORD_BITS + (alignment - queued) % WORD_BITS)
        stream.start()
        record = {"alignment": alignment, "sync_words": None}
        lost = False
        for word in range(settle_words + 8):
            await words
            sync = (await bench.status())["prbs_sync"]
            lost = lost or not sync
            if lost and sync and word >= 2:
                record["sync_words"] = word
                break
        record["lost_on_fill"] = lost

        await bench.write(PRBS_ERR, 0)
        await ClockCycles(dut.word_clk, clean_words)
        record["clean_errors"] = await bench.read(PRBS_ERR)

        # One flipped bit, landing on word bit alignment
        ahead = 4 * WORD_BITS
        offset = ahead + (alignment - (stream.sent + ahead)) % WORD_BITS
        stream.plant(offset)
        await ClockCycles(dut.word_clk, clean_words + offset // WORD_BITS)
        record["planted_errors"] = await bench.read(PRBS_ERR)
        record["sync_after"] = (await bench.status())["prbs_sync"]
        alignments.append(record)

    await bench.write(PRBS_ERR, 0x5A)
    await ClockCycles(dut.word_clk, 2)
    cleared = await bench.read(PRBS_ERR)
    return {"alignments": alignments, "cleared": cleared}


async def reset_test(bench, unknown_s=10e-9, reset_s=0.2e-6, after_s=2e-6):
    """X inputs with ck_hw running, reset, release; every output sampled on both ck_hw edges."""
    # Unknown inputs and reset, then reset asserted
    dut = bench.dut
    dut.inputs_known.value = 0
    dut.rst_n.value = 1
    await Timer(1, "ps")
    dut.rst_n.value = Logic("X")
    await Timer(round(unknown_s * 1e12), "ps")
    dut.rst_n.value = 0
    await Timer(1, "ps")

    unknown = set()
    samples = 0

    def sample():
        nonlocal samples
        samples += 1
        value = dut.outputs.value
        if value.is_resolvable:
            return
        text = str(value)
        width = len(text)
        for name, high, low in OUTPUTS:
            piece = text[width - 1 - high: width - low]
            if any(bit not in "01" for bit in piece):
                unknown.add(name)

    # Inputs known 2 ns before the release, then sampled on to the end
    sample()
    end = cocotb.utils.get_sim_time("fs") + round((reset_s + after_s) * 1e15)
    release = cocotb.utils.get_sim_time("fs") + round(reset_s * 1e15)
    released = False
    while cocotb.utils.get_sim_time("fs") < end:
        await dut.ck_hw.value_change
        now = cocotb.utils.get_sim_time("fs")
        if not released and now >= release - round(2e-9 * 1e15):
            dut.addr_in.value = STATUS
            dut.wdata_in.value = 0
            dut.write_in.value = 0
            dut.inputs_known.value = 1
        if not released and now >= release:
            dut.rst_n.value = 1
            released = True
        sample()
    return {"unknown_outputs": sorted(unknown), "samples": samples}


SCENARIOS = {
    "cold_lock": cold_lock,
    "hold": hold,
    "band_step": band_step,
    "wake": wake,
    "frequency_errors": frequency_errors,
    "dead_reference": dead_reference,
    "mode_change": mode_change,
    "reset_in_search": reset_in_search,
    "registers": registers,
    "prbs_checker": prbs_checker,
    "reset_test": reset_test,
}


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------
@cocotb.test()
async def requests(dut):
    request = json.loads(pathlib.Path(os.environ["VASKOR_REQUEST"]).read_text())
    output = pathlib.Path(request["results"])
    cases = request["cases"]
    results = []
    for run in request["runs"]:
        started = time.process_time()
        run = dict(run, case=cases[run["case"]])
        bench = Bench(dut, lane_from(run))
        checks, mismatches = int(dut.lines.checks.value), int(dut.lines.mismatches.value)
        bench.start()
        try:
            result = await SCENARIOS[run["scenario"]](bench, **run.get("options", {}))
        finally:
            bench.stop()
        result.update(name=run["name"], scenario=run["scenario"],
                      cpu_s=time.process_time() - started,
                      dac_checks=int(dut.lines.checks.value) - checks,
                      dac_mismatches=int(dut.lines.mismatches.value) - mismatches)
        if result["dac_mismatches"]:
            lines = dut.lines
            result["dac_bad"] = [str(line.value) for line in (lines.bad_dac, lines.bad_lsb_n,
                                                              lines.bad_unit_n, lines.bad_lsb,
                                                              lines.bad_unit)]
        results.append(result)
        output.write_text(json.dumps(results))
