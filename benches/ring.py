#!/usr/bin/env python3
# ==============================================================================
# ring.py   Ring oscillator range, steps, clocks and start-up
# ==============================================================================
import pathlib
import sys

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT))

from vaskor import bench, dac, measure, ring  # noqa: E402
from vaskor.dac import (CODES, count_slope, dac_sweep, step_counts,  # noqa: E402
                        step_extremes, supply_lines)
from vaskor.ringtable import RingTable  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
END_BANDS        = (0, ring.BANDS - 1)
TABLE_CODES      = [(band, code) for band in range(1, ring.BANDS - 1) for code in (0, 128, 255)]
END_CROSSINGS    = (15, 127, 239)
LOCK_CROSSINGS   = dac.BOUNDARIES + (7,)
LOCK_PLAN        = dac.QUIET
END_PLAN         = dac.WIDE
LOCK_SETTLE      = 1.7e-9
CODE_HOLD        = ring.SPAN_SETTLE
GATED_SETTLE     = 0.7e-9
LEG_SETTLE       = 1.0e-9
CLOCK_SETTLE     = 1.1e-9
DIVIDER_SETTLE   = 1.0e-9
DIVIDER_CYCLES   = 16
LATCHED_CODES    = ((7, 0), (0, 255))
LATCHED_AFTER    = 2.0e-9
LATCHED_CYCLES   = 5
LEGS             = ("up0", "up1", "dn0", "dn1")


# ------------------------------------------------------------------------------
# DAC kicks
# ------------------------------------------------------------------------------
# The end bands' walks open on code 0 and close on code 255, and their table
# points are read from the walks, so the table run leaves those bands out. At
# tt and ss_cold the walks read codes 0, 128 and 255 of bands 0 and 7 within
# 12 ppm of segments held 2.0 ns, where the table run read within 57 ppm.
def end_band_walks(env):
    """{band: {low: (up, back)}} and the table points of both end bands."""
    kicks, points = {}, {}
    for band in END_BANDS:
        kicks[band], hertz = dac.kick_walk(env["header"], env["netlist"], env["folder"], band,
                                           END_CROSSINGS, name=f"kicks_b{band}_ends",
                                           plan=END_PLAN, opening=0, closing=CODES - 1)
        points.update({(band, code): hertz[code] for code in (0, 128, CODES - 1)})
    return kicks, points


def lock_band_walk(env, band, kicks):
    """Kicks of the lock band's crossings that no end band walk has read."""
    known = kicks.get(band, {})
    crossings = [low for low in LOCK_CROSSINGS if low not in known]
    if crossings:
        measured, _ = dac.kick_walk(env["header"], env["netlist"], env["folder"], band,
                                    crossings, plan=LOCK_PLAN)
        known = {**known, **measured}
    return {**kicks, band: known}


def kick_figures(kicks):
    """Every crossing's kick, the worst up and back, and dac_kick_ui."""
    for band, table in sorted(kicks.items()):
        for low, (up, back) in sorted(table.items()):
            print(f"kick at band {band}, {low} to {low + 1}: up {up:+.6f} UI, "
                  f"back {back:+.6f} UI")
    for directions in (("up",), ("back",)):
        worst = dac.worst_crossing(kicks, directions)
        print(f"worst kick {worst.direction}: {worst.value:+.6f} UI at band {worst.key}, "
              f"{dac.crossing_name(worst.low, worst.direction)}")
    bench.figure("dac_kick_ui", dac.worst_crossing(kicks).value)


# ------------------------------------------------------------------------------
# Steps at the lock code
# ------------------------------------------------------------------------------
# The legs hang on four pd_xor leaves with b low, whose a inputs and en are
# switched between segments. With en low and a high on both up leaves, the
# gate holds the legs off while every XOR input asserts UP.
def leg_lines():
    lines = [f"x{leg:<5} a{leg:<4} 0 en {leg:<4} vdd 0   pd_xor" for leg in LEGS]
    return lines + [f"cw_{leg:<4} {leg:<4} 0  {{wire_cap}}" for leg in LEGS]


def leg_levels(en=0, asserted=()):
    levels = {"en": en}
    levels.update({f"a{leg}": int(leg in asserted) for leg in LEGS})
    return levels


def lock_run(env, band, dac):
    """Frequencies at the lock code idle, gated and with one UP or DN leg, at
    its pair's other code and at the ends of the slope span, and the mean of
    vring at the lock code, from one segmented run."""
    pair = ring.lock_pair(dac)
    other = pair[1] if pair[0] == dac else pair[0]
    low, high = ring.slope_span(dac)

    def at(code, seconds, **legs):
        return (seconds, dict(ring.code_levels(band, code), **leg_levels(**legs)))

    # The run opens on the pair's other code, so that the lock code follows a
    # one-code step, which the gated shift needs. The legs follow at the lock
    # code, so that no code step precedes them.
    segments = [
        ("start", at(other, LOCK_SETTLE)),
        ("idle", at(dac, CODE_HOLD)),
        ("gated", at(dac, GATED_SETTLE, asserted=("up0", "up1"))),
        ("up", at(dac, LEG_SETTLE, en=1, asserted=("up0",))),
        ("dn", at(dac, LEG_SETTLE, en=1, asserted=("dn0",))),
        ("other", at(other, CODE_HOLD)),
        ("low", at(low, CODE_HOLD)),
        ("high", at(high, CODE_HOLD)),
    ]

    body = supply_lines() + leg_lines() + [ring.ring_core()]
    nets = ring.CODE_NETS + ["en"] + [f"a{leg}" for leg in LEGS]
    plan, windows = ring.schedule([step for _, step in segments])
    name, stop = f"lock_b{band}_c{dac}", windows[-1][1]
    text = ring.held_deck(env["header"], env["netlist"],
                          "\n".join(ring.pwl_lines(plan, nets) + body), stop, ring.RING_SAVES,
                          f"{name}.raw", title=f"ring steps at band {band} code {dac}")
    wave = ring.run_deck(text, env["folder"], name, stop)
    frequencies = ring.segment_frequencies(wave, windows)
    measured = dict(zip([label for label, _ in segments], frequencies))
    vring = ring.late_mean(wave, "v(vring)", windows[1][1],
                           ring.VRING_PERIODS / measured["idle"])
    return measured, frequencies, vring


# ------------------------------------------------------------------------------
# DAC steps over every code
# ------------------------------------------------------------------------------
def dac_steps(env, band, dac, measured, vring):
    """Step in counts from each code to the next, from the DAC's DC sweep at the
    lock code's vring, scaled by the ring's slope over the span around the
    lock code. The lock pair's step in the ring run is printed beside the
    sweep's."""
    currents = dac_sweep(env["header"], env["netlist"], env["folder"], vring)
    low, high = ring.slope_span(dac)
    slope = count_slope(measured["low"], measured["high"], currents[low], currents[high])
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    print(f"dac current at vring {vring:.4f} V: {currents[0] * 1e6:.3f} uA at code 0, "
          f"{currents[-1] * 1e6:.3f} uA at code {CODES - 1}, mean LSB {lsb * 1e9:.2f} nA, "
          f"slope {slope * 1e-6:.4f} counts/uA over codes {low} to {high} of band {band}")
    steps = step_counts(currents, slope)

    pair_low, _ = ring.lock_pair(dac)
    f_low, f_high = ((measured["idle"], measured["other"]) if pair_low == dac
                     else (measured["other"], measured["idle"]))
    print(f"dac step {pair_low} to {pair_low + 1}: {(f_high / f_low - 1) / ring.COUNT:.3f} "
          f"counts in the ring run, {steps[pair_low]:.3f} from the sweep")
    return currents, steps


# ------------------------------------------------------------------------------
# Clock phases with the lane load
# ------------------------------------------------------------------------------
def clock_phases(env, band, dac):
    """I to Q skew and the duty cycle furthest from 50% at the sampler clock pins."""
    wave = ring.loaded_run(env["header"], env["netlist"], env["folder"], band, dac,
                           ring.LOADED_STOP)
    late = wave["time"] >= CLOCK_SETTLE
    t = wave["time"][late]
    level = env["vdd"] / 2
    period = 1.0 / measure.frequency(t, wave["v(ci)"][late], level, skip=0)

    # each complement must rise half a period after its phase
    for phase, complement in (("ci", "cib"), ("cq", "cqb")):
        error = measure.skew(t, wave[f"v({phase})"][late], wave[f"v({complement})"][late],
                             level, period / 2, skip=0)
        if abs(error) > period / 8:
            raise bench.BenchError(f"{complement} rises {error * 1e12:+.1f} ps from half a "
                                   f"period after {phase}")

    # cq must follow ci by a quarter period, so a reversed rotation reads T/2 off
    skew = abs(measure.skew(t, wave["v(ci)"][late], wave["v(cq)"][late], level,
                            period / 4, skip=0))
    duties = [measure.duty_cycle(t, wave[f"v({net})"][late], level, skip=0)
              for net in ("ci", "cib", "cq", "cqb")]
    return skew, max(duties, key=lambda duty: abs(duty - 50.0))


# ------------------------------------------------------------------------------
# Divider at the highest frequency
# ------------------------------------------------------------------------------
def divider_error(env, band, dac, f_expected):
    """ck_hw rising edges in a window of 16 ring cycles, against 4."""
    stop = DIVIDER_SETTLE + (DIVIDER_CYCLES + 1.5) / f_expected
    body = "\n".join([ring.sources(band, dac, proportional=False)] + ring.clock_lines())
    name = f"divider_b{band}_c{dac}"
    text = ring.held_deck(env["header"], env["netlist"], body, stop,
                          ["v(ci)", "v(ck_hw)"], f"{name}.raw", prefix="xclock",
                          parents=ring.CLOCK_PARENTS,
                          title=f"divider at band {band} code {dac}")
    wave = ring.run_deck(text, env["folder"], name, stop)
    t, level = wave["time"], env["vdd"] / 2
    ci_edges = measure.crossings(t, wave["v(ci)"], level, "rise")
    ci_edges = ci_edges[ci_edges >= DIVIDER_SETTLE]
    if ci_edges.size < DIVIDER_CYCLES + 1:
        raise bench.BenchError(f"only {ci_edges.size} ci edges after settling, "
                               f"{DIVIDER_CYCLES + 1} are needed")
    start, end = ci_edges[0], ci_edges[DIVIDER_CYCLES]
    hw_edges = measure.crossings(t, wave["v(ck_hw)"], level, "rise")
    counted = ((hw_edges >= start) & (hw_edges < end)).sum()
    return abs(int(counted) - DIVIDER_CYCLES / 4), DIVIDER_CYCLES / (end - start)


# ------------------------------------------------------------------------------
# Latched common-mode start
# ------------------------------------------------------------------------------
def latched_start_failures(env, table):
    failures = 0
    for band, dac in LATCHED_CODES:
        name = f"latched_b{band}_c{dac}"
        stop = LATCHED_AFTER + (LATCHED_CYCLES + 2) / table(band, dac)
        text = ring.ring_deck(env["header"], env["netlist"], band, dac, f"{name}.raw",
                              stop=stop, start=ring.LATCHED_START)
        wave = ring.run_deck(text, env["folder"], name, stop)
        cycles = ring.full_swing_cycles(wave, after=LATCHED_AFTER)
        print(f"latched start at band {band} code {dac}: {cycles} full-swing cycles "
              f"after {LATCHED_AFTER * 1e9:g} ns")
        if cycles < LATCHED_CYCLES:
            failures += 1
    return failures


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    env = bench.environment("ring")
    args = (env["header"], env["netlist"], env["folder"])
    points = ring.measure_table(*args, TABLE_CODES)
    kicks, walked = end_band_walks(env)
    table = RingTable({**points, **walked},
                      lambda band, code: ring.measure_code(*args, band, code))

    # lock codes
    band, code, f_lock = ring.find_codes(*args, ring.TARGET_HZ, table=table)
    print(f"lock codes: band {band}, code {code}, {f_lock / 1e9:.5f} GHz")

    # kicks of the DAC crossings
    kick_figures(lock_band_walk(env, band, kicks))

    # range and cover
    ranges = {number: table.band_range(number) for number in range(ring.BANDS)}
    for number, (low, high) in ranges.items():
        print(f"band {number}: {low / 1e9:.4f} to {high / 1e9:.4f} GHz")
    bench.figure("f_low_ghz", table(ring.BANDS - 1, 0) / 1e9)
    bench.figure("f_high_ghz", table(0, ring.CODES - 1) / 1e9)
    cover = ring.cover_percent(ranges.values(), ring.WINDOW_LOW, ring.WINDOW_HIGH)
    bench.figure("cover_pct", cover)

    # proportional step and gated path
    steps, lock_frequencies, vring = lock_run(env, band, code)
    f_idle = steps["idle"]
    bench.figure("prop_up_pct", 100.0 * (steps["up"] / f_idle - 1.0))
    bench.figure("prop_down_pct", 100.0 * (1.0 - steps["dn"] / f_idle))
    bench.figure("prop_off_error_pct", 100.0 * abs(steps["gated"] - f_idle) / f_idle)

    # DAC steps over every code
    _, swept = dac_steps(env, band, code, steps, vring)
    largest, largest_code, smallest, smallest_code = step_extremes(swept)
    print(f"largest dac step {largest:.4f} counts at {largest_code} to {largest_code + 1}, "
          f"smallest {smallest:.4f} counts at {smallest_code} to {smallest_code + 1}")
    bench.figure("dac_step_counts", largest)
    bench.figure("dac_step_min_counts", smallest)

    # clock phases and load factor with the lane load
    skew, duty = clock_phases(env, band, code)
    bench.figure("iq_skew_ps", skew * 1e12)
    bench.figure("duty_pct", duty)
    factor = ring.load_factor(*args, band, code)
    print(f"load factor at band {band} code {code}: {factor:.6f} "
          f"({(factor - 1) * 1e6:+.0f} ppm)")

    # divider at the highest frequency
    error, f_divider = divider_error(env, 0, ring.CODES - 1, table(0, ring.CODES - 1))
    print(f"divider run at {f_divider / 1e9:.4f} GHz")
    measured = list(table.points.values()) + lock_frequencies + [f_divider]
    bench.figure("f_max_ghz", max(measured) / 1e9)
    bench.figure("div_error_cycles", error)

    # start from the latched common-mode state
    bench.figure("latched_start_failures", latched_start_failures(env, table))


if __name__ == "__main__":
    bench.run(main, "ring")
