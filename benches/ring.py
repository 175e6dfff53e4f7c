#!/usr/bin/env python3
# ==============================================================================
# ring.py   Ring oscillator range, steps, clocks and start-up
# ==============================================================================
import pathlib
import resource
import sys

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT))

from vaskor import bench, measure, ring, spice  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
TARGET_HZ           = 4.25e9
WINDOW_LOW          = 4.15e9
WINDOW_HIGH         = 4.35e9
CARRIES             = ((63, 64), (127, 128), (191, 192))
CLOCK_SETTLE        = 2.0e-9
CLOCK_PERIODS       = 8
CLOCK_PARENTS       = ("ring", "divider", "clock", "alexander_pd")
DIVIDER_RING_CYCLES = 16
LATCHED_CODES       = ((7, 0), (0, 255))
LATCHED_AFTER       = 2.0e-9
LATCHED_CYCLES      = 5


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# ------------------------------------------------------------------------------
# Band ranges
# ------------------------------------------------------------------------------
def band_ranges(table, lock_band):
    """Code 0 and 255 of every band that can reach the window, from the lock band out."""
    ranges = {}
    for direction in (-1, +1):
        band = lock_band if direction < 0 else lock_band + 1
        while 0 <= band < ring.BANDS:
            table(band, 0)
            table(band, ring.CODES - 1)
            ranges[band] = table.band_range(band)
            low, high = ranges[band]
            if (direction < 0 and low > WINDOW_HIGH) or (direction > 0 and high < WINDOW_LOW):
                break
            band += direction
    return ranges


# ------------------------------------------------------------------------------
# Proportional path gated at the XORs
# ------------------------------------------------------------------------------
def gated_run(env, band, dac):
    """Ring driven by four pd_xor with en = 0, the up pair set to assert."""
    body = "\n".join([
        ring.sources(band, dac, proportional=False),
        "vhigh   high   0      {vdd}",
        "xup0    high 0 0 up0 vdd 0   pd_xor",
        "xup1    high 0 0 up1 vdd 0   pd_xor",
        "xdn0    0    0 0 dn0 vdd 0   pd_xor",
        "xdn1    0    0 0 dn1 vdd 0   pd_xor",
        "cw_up0  up0  0  {wire_cap}",
        "cw_up1  up1  0  {wire_cap}",
        "cw_dn0  dn0  0  {wire_cap}",
        "cw_dn1  dn1  0  {wire_cap}",
        ring.ring_core(),
    ])
    stop = ring.SETTLE_TIME + (ring.PERIODS + 2) / ring.NOMINAL_HZ
    name = f"gated_b{band}_c{dac}"
    text = ring.deck(env["header"], env["netlist"], body, stop, ring.RING_SAVES,
                     f"{name}.raw", title=f"ring behind gated XORs at band {band} code {dac}")
    spice.run(text, env["folder"], name)
    return ring.differential_frequency(spice.read_raw(env["folder"] / f"{name}.raw"))


# ------------------------------------------------------------------------------
# Clock parent with its lane load
# ------------------------------------------------------------------------------
def clock_body(band, dac, phase_detector=True):
    """The clock parent. The phase detector, with steady data and prop_en = 0,
    loads ci, cib, cq, cqb with its samplers, retiming latches and XORs, and
    drives up0 dn0 up1 dn1 as in the lane."""
    lines = [
        ring.sources(band, dac, proportional=False),
        "xclock  nref dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 band0 band1 band2",
        "+       up0 dn0 up1 dn1 ci cib cq cqb ck2 ck2b ck_hw ck_hwb vdd 0   clock",
    ]
    if phase_detector:
        lines += [
            "vinp    inp    0      {vdd-0.15}",
            "vinn    inn    0      {vdd-0.25}",
            "xpd     inp inn ci cib cq cqb 0 d0 e0 d1 e1 up0 dn0 up1 dn1 vdd 0   alexander_pd",
        ]
        nets = ["up0", "dn0", "up1", "dn1", "d0", "e0", "d1", "e1"]
    else:
        lines += [f"v{net}    {net}    0      0" for net in ("up0", "dn0", "up1", "dn1")]
        nets = []
    nets += ["ci", "cib", "cq", "cqb", "ck2", "ck2b", "ck_hw", "ck_hwb"]
    lines += [f"cw_{net}  {net}  0  {{wire_cap}}" for net in nets]
    return "\n".join(lines)


def clock_run(env, band, dac, name, stop, saves, phase_detector=True):
    text = ring.deck(env["header"], env["netlist"], clock_body(band, dac, phase_detector),
                     stop, saves, f"{name}.raw", prefix="xclock",
                     parents=CLOCK_PARENTS if phase_detector else CLOCK_PARENTS[:3],
                     title=f"clock at band {band} code {dac}")
    spice.run(text, env["folder"], name)
    return spice.read_raw(env["folder"] / f"{name}.raw")


def clock_phases(env, band, dac):
    """I to Q skew and the duty cycle furthest from 50% at the sampler clock pins."""
    stop = CLOCK_SETTLE + (CLOCK_PERIODS + 2) / TARGET_HZ
    wave = clock_run(env, band, dac, "clock_phases", stop,
                     ["v(ci)", "v(cib)", "v(cq)", "v(cqb)"])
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


def divider_error(env, band, dac, f_expected):
    """ck_hw rising edges in a window of 16 ring cycles, against 4."""
    stop = ring.SETTLE_TIME + (DIVIDER_RING_CYCLES + 3) / f_expected
    wave = clock_run(env, band, dac, "divider", stop, ["v(ci)", "v(ck_hw)"],
                     phase_detector=False)
    t, level = wave["time"], env["vdd"] / 2
    ci_edges = measure.crossings(t, wave["v(ci)"], level, "rise")
    ci_edges = ci_edges[ci_edges >= ring.SETTLE_TIME]
    if ci_edges.size < DIVIDER_RING_CYCLES + 1:
        raise bench.BenchError(f"only {ci_edges.size} ci edges after settling, "
                         f"{DIVIDER_RING_CYCLES + 1} are needed")
    start, end = ci_edges[0], ci_edges[DIVIDER_RING_CYCLES]
    hw_edges = measure.crossings(t, wave["v(ck_hw)"], level, "rise")
    counted = ((hw_edges >= start) & (hw_edges < end)).sum()
    return abs(int(counted) - DIVIDER_RING_CYCLES / 4), (DIVIDER_RING_CYCLES / (end - start))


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
        spice.run(text, env["folder"], name)
        cycles = ring.full_swing_cycles(spice.read_raw(env["folder"] / f"{name}.raw"),
                                        after=LATCHED_AFTER)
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
    table = ring.RingTable(env["header"], env["netlist"], env["folder"])

    # lock codes
    band, dac, f_lock = ring.find_codes(env["header"], env["netlist"], env["folder"],
                                        TARGET_HZ, table=table)
    print(f"lock codes: band {band}, code {dac}, {f_lock / 1e9:.5f} GHz")

    # range and cover
    ranges = band_ranges(table, band)
    f_low = table(ring.BANDS - 1, 0)
    f_high = table(0, ring.CODES - 1)
    for number in sorted(ranges):
        low, high = ranges[number]
        print(f"band {number}: {low / 1e9:.4f} to {high / 1e9:.4f} GHz")
    figure("f_low_ghz", f_low / 1e9)
    figure("f_high_ghz", f_high / 1e9)
    figure("cover_pct", ring.cover_percent(ranges.values(), WINDOW_LOW, WINDOW_HIGH))

    # proportional step
    f_up = ring.run_ring(env["header"], env["netlist"], env["folder"], band, dac, up=(1, 0))
    f_dn = ring.run_ring(env["header"], env["netlist"], env["folder"], band, dac, dn=(1, 0))
    figure("prop_up_pct", 100.0 * (f_up / f_lock - 1.0))
    figure("prop_down_pct", 100.0 * (1.0 - f_dn / f_lock))

    # DAC steps at the lock code and the major carries
    pairs = [(dac, dac + 1) if dac < ring.CODES - 1 else (dac - 1, dac)] + list(CARRIES)
    steps = {}
    for low, high in pairs:
        steps[(low, high)] = abs(table(band, high) / table(band, low) - 1.0) / ring.COUNT
        print(f"dac step {low} to {high}: {steps[(low, high)]:.2f} counts")
    figure("dac_step_counts", max(steps.values()))

    # gated proportional path
    f_gated = gated_run(env, band, dac)
    figure("prop_off_error_pct", 100.0 * abs(f_gated - f_lock) / f_lock)

    # clock phases with the lane load
    skew, duty = clock_phases(env, band, dac)
    figure("iq_skew_ps", skew * 1e12)
    figure("duty_pct", duty)

    # divider at the highest frequency
    error, f_divider = divider_error(env, 0, ring.CODES - 1, f_high)
    print(f"divider run at {f_divider / 1e9:.4f} GHz")
    figure("f_max_ghz", max(list(table.frequencies.values()) + [f_divider]) / 1e9)
    figure("div_error_cycles", error)

    # start from the latched common-mode state
    figure("latched_start_failures", latched_start_failures(env, table))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU {usage.ru_utime + usage.ru_stime:.0f} s in "
          f"{len(table.frequencies) + 7} runs")


if __name__ == "__main__":
    bench.run(main, "ring")
