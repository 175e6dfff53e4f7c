#!/usr/bin/env python3
# ==============================================================================
# ring_mc.py   Ring reference, DAC and bias mirrors under mismatch
# ==============================================================================
import concurrent.futures
import json
import math
import os
import pathlib
import sys

import numpy

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT))

from vaskor import bench, dac, mismatch, ring, spice  # noqa: E402
from vaskor.dac import (DAC_NETS, count_slope, dac_sweep, line_levels,  # noqa: E402
                        step_counts, step_extremes)
from vaskor.ringtable import RingTable  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
SIGMA_VT       = 8e-3           # V for one fin, divided by sqrt(nfin) on every FinFET
FIRST_CARRY    = (127, 128)
BOUNDARIES     = tuple((low, low + 1) for low in dac.BOUNDARIES)
KICK_CROSSINGS = dac.BOUNDARIES + (7,)
KICK_PLAN      = dac.QUIET
IBIAS          = "50u"
VRING_SHARE    = 0.59
# Dies run at once, one ngspice each. RING_MC_RUNS sets it to the cores given.
RUNS_AT_ONCE   = int(os.environ.get("RING_MC_RUNS", "2"))
# RingError, MismatchError and TableError are ValueErrors, and a KeyError is a
# vector that a run did not write.
ERRORS         = (ValueError, KeyError, spice.SpiceError, bench.BenchError)

# Every instance draws from its own stream, 1000 * slot + seed, so that no two
# cells of one die share draws. The first devices of bias and ring_dac are the
# two halves of the reference mirror, and a shared stream would cancel them.
STREAM = 1000
SLOTS = {
    "bias":       (1,),
    "ring_dac":   (2,),
    "ring_stage": (3, 4, 5, 6),
    "clk_buf":    (7, 8, 9, 10),
    "ctle_stage": (11, 12),
    "la_stage":   (13, 14),
}
RING_CELLS  = ("bias", "ring_dac", "ring_stage", "clk_buf")
DC_CELLS    = ("bias", "ring_dac", "ctle_stage", "la_stage")
SWEEP_CELLS = ("bias", "ring_dac")
DC_SOURCES  = ("vring", "vctle1", "vctle2", "vla1", "vla2")


def label(seed):
    return "nominal" if seed is None else f"seed {seed:2d}"


def tag(seed):
    return "nominal" if seed is None else f"s{seed}"


# ------------------------------------------------------------------------------
# Seeded copies
# ------------------------------------------------------------------------------
def copies(cells, seed, kinds):
    """Subcircuit text and instance names of one die, one seeded copy per instance.

    seed None keeps the cells as they are, for the nominal die.
    """
    texts, names = [], {}
    for kind in kinds:
        names[kind] = []
        for slot in SLOTS[kind]:
            if seed is None:
                names[kind].append(kind)
                continue
            name = f"{kind}_s{seed}_{slot}"
            text, _ = mismatch.seeded(cells, kind, STREAM * slot + seed, name=name,
                                      sigma=SIGMA_VT)
            texts.append(text)
            names[kind].append(name)
    return texts, names


def ring_parent(ring_text, stages, name):
    """The ring parent renamed, its four instances placed on the given stage cells."""
    lines = mismatch.subcircuit(ring_text, "ring")
    fields = lines[0].split()
    out = [" ".join([fields[0], name] + fields[2:])]
    placed = 0
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            if fields[-1] != "ring_stage" or placed >= len(stages):
                raise bench.BenchError(f"ring.sp holds an instance that is not one of "
                                       f"{len(stages)} ring_stage: {line}")
            line = " ".join(fields[:-1] + [stages[placed]])
            placed += 1
        out.append(line)
    if placed != len(stages):
        raise bench.BenchError(f"ring.sp holds {placed} ring_stage instances, not {len(stages)}")
    return "\n".join(out) + "\n"


def placed_core(names, ring_name):
    """ring.ring_core with each instance on its own copy."""
    buffers = iter(names["clk_buf"])
    lines = []
    for line in ring.ring_core().splitlines():
        fields = line.split()
        if fields[0] == "xdac":
            fields[-1] = names["ring_dac"][0]
        elif fields[0] == "xring":
            fields[-1] = ring_name
        elif fields[0].startswith("xb"):
            fields[-1] = next(buffers)
        lines.append(" ".join(fields))
    return lines


# ------------------------------------------------------------------------------
# Mirrors at DC
# ------------------------------------------------------------------------------
# One op at code 128 with vring held. An op leaves each current within reltol
# (1e-3) of itself, which is ample for the mirrors but up to 2 LSB of the ring
# current, so the DAC's steps come from the sweep of each die.
def dc_deck(header, netlist, texts, names, raw_name, seed, code=128):
    ctle, la = names["ctle_stage"], names["la_stage"]
    lines = [f"* ring reference and bias mirrors at DC, {label(seed)}",
             f".include {header}", f".include {netlist}", ""] + texts
    lines += mismatch.bias_supply(names["bias"][0], IBIAS)
    levels = line_levels(code)
    lines += [f"v{net:<8} {net:<8} 0      {{vdd*{levels[net]}}}" for net in DAC_NETS]
    lines += [
        f"xdac    {' '.join(DAC_NETS)} nref vring vdd 0   " + names["ring_dac"][0],
        f"vring   vring  0      {{{VRING_SHARE}*vdd}}",
        "",
        "* each stage on its own supply, which carries its tails",
        "vctle1  sctle1 0      {vdd}",
        "vctle2  sctle2 0      {vdd}",
        "vla1    sla1   0      {vdd}",
        "vla2    sla2   0      {vdd}",
        f"xctle1  vdd    vdd    c1p c1n vdd nbias_ctle sctle1 0   {ctle[0]}",
        f"xctle2  c1p    c1n    c2p c2n vdd nbias_ctle sctle2 0   {ctle[1]}",
        f"xla1    c2p    c2n    l1p l1n nbias_la sla1 0   {la[0]}",
        f"xla2    l1p    l1n    l2p l2n nbias_la sla2 0   {la[1]}",
        "",
        # Without rshunt some ss_cold dies found no operating point.
        ".options rshunt=1e12",
        ".control",
        "op",
        f"write {raw_name} " + " ".join(f"i({source})" for source in DC_SOURCES),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def dc_currents(plot):
    """Current drawn from each of DC_SOURCES, positive into the circuit."""
    currents = {}
    for source in DC_SOURCES:
        vector = plot.get(f"i({source})")
        if vector is None or vector.size != 1 or not numpy.isfinite(vector[0]):
            raise bench.BenchError(f"the DC run holds no current of {source}")
        value = float(numpy.real(vector[0]))
        currents[source] = value if source == "vring" else -value
        if not currents[source] > 0:
            raise bench.BenchError(f"{source} carries {value:g} A, which runs the wrong way")
    return currents


def dc_die(header, netlist, folder, cells, seed):
    """Ring reference current and the four stages' tail currents of one die."""
    texts, names = copies(cells, seed, DC_CELLS)
    name = f"dc_{tag(seed)}"
    (folder / f"{name}.raw").unlink(missing_ok=True)
    spice.run(dc_deck(header, netlist, texts, names, f"{name}.raw", seed), folder, name)
    return dc_currents(spice.read_raw(folder / f"{name}.raw"))


# ------------------------------------------------------------------------------
# Figures over the seeds
# ------------------------------------------------------------------------------
def worst_signed(values):
    """The value of largest magnitude, with its sign; the first of equals."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise bench.BenchError("no finite values to take the worst of")
    return max(values, key=abs)


def sigma_percent(values, name):
    mean, sigma = mismatch.spread(values, name)
    if not mean > 0:
        raise bench.BenchError(f"{name} has a mean of {mean:g}, not positive")
    return 100.0 * sigma / mean


def shift(table, nominal):
    """Geometric mean of a die's table over the nominal die's, at the nominal's codes."""
    ratios = [table(*key) / hertz for key, hertz in nominal.points.items()]
    if not ratios or not all(math.isfinite(ratio) and ratio > 0 for ratio in ratios):
        raise bench.BenchError("the tables share no finite frequencies")
    return math.exp(float(numpy.mean(numpy.log(ratios))))


# ------------------------------------------------------------------------------
# Ring runs
# ------------------------------------------------------------------------------
def ring_run(env, cells, ring_text, seed, name, segments):
    """Waves of one die through (duration, (band, code)) segments, and their windows."""
    plan, windows = ring.schedule([(duration, ring.code_levels(*key))
                                   for duration, key in segments])
    texts, names = copies(cells, seed, RING_CELLS)
    ring_name = "ring" if seed is None else f"ring_s{seed}"
    body = texts + [ring_parent(ring_text, names["ring_stage"], ring_name)]
    body += ring.pwl_lines(plan, ring.CODE_NETS)
    body += mismatch.bias_supply(names["bias"][0], IBIAS)
    body += [f"v{net:<7} {net:<6} 0      0" for net in ring.LEGS]
    body += placed_core(names, ring_name)
    stop = windows[-1][1]
    text = ring.held_deck(env["header"], env["netlist"], "\n".join(body), stop,
                          ring.RING_SAVES, f"{name}.raw", parents=(),
                          title=f"seeded ring, {label(seed)}")
    return ring.run_deck(text, env["folder"], name, stop), windows


def table_run(env, cells, ring_text, seed):
    """Every band at codes 0 and 255."""
    keys = ring.table_order([(band, code) for band in range(ring.BANDS) for code in (0, 255)])
    segments = [(ring.settle_time(previous, key), key)
                for previous, key in zip([None] + keys[:-1], keys)]
    wave, windows = ring_run(env, cells, ring_text, seed, f"table_{tag(seed)}", segments)
    return RingTable(dict(zip(keys, ring.segment_frequencies(wave, windows))))


def lock_band(table, target_hz=ring.TARGET_HZ):
    """The band whose code 128, between its measured ends, lies nearest the target."""
    error = {band: abs(math.log(table(band, 128) / target_hz)) for band in range(ring.BANDS)}
    return min(error, key=error.get)


def lock_code(table, band, target_hz=ring.TARGET_HZ):
    """Code of a band nearest the target, linear between the band's measured ends."""
    low, high = table(band, 0), table(band, ring.CODES - 1)
    if not high > low:
        raise ring.RingError(f"band {band} does not rise from code 0 to {ring.CODES - 1}")
    code = round((target_hz - low) / (high - low) * (ring.CODES - 1))
    return int(min(max(code, 0), ring.CODES - 1))


def die_run(env, cells, ring_text, seed, band, code):
    """Frequencies at the ends of the slope span around the lock code and vring
    between them, from one run."""
    low, high = ring.slope_span(code)
    segments = [(ring.SPAN_START, (band, high)), (ring.SPAN_SETTLE, (band, low)),
                (ring.SPAN_SETTLE, (band, high))]
    wave, windows = ring_run(env, cells, ring_text, seed, f"die_{tag(seed)}_b{band}_c{code}",
                             segments)
    frequencies = ring.segment_frequencies(wave, windows)

    # both points are read after a step
    span = {low: frequencies[1], high: frequencies[2]}
    vring = 0.5 * sum(ring.late_mean(wave, "v(vring)", windows[index][1],
                                     ring.VRING_PERIODS / frequencies[index])
                      for index in (1, 2))
    return span, vring, {(band, low): frequencies[1], (band, high): frequencies[2]}


def die_walk(env, cells, ring_text, seed, band):
    """Kicks in UI at the lock band as {low: (up, back)}, and the frequencies of
    the first carry's codes, from one walk over KICK_CROSSINGS."""
    codes = dac.walk_codes(KICK_CROSSINGS)
    steps = dac.plan_steps(codes, KICK_PLAN)
    name = f"walk_{tag(seed)}_b{band}"
    wave, windows = ring_run(env, cells, ring_text, seed, name,
                             [(duration, (band, code)) for duration, code in steps])
    walk = dac.wave_walk(wave, steps, windows, KICK_PLAN, codes, name)
    hertz = dac.walk_frequencies(codes, walk.frequencies)
    return (dac.crossing_table(KICK_CROSSINGS, walk.kicks),
            {(band, code): hertz[code] for code in FIRST_CARRY})


def die_sweep(env, cells, seed, vring):
    """The seeded DAC's current at every code, fed from the die's own bias cell."""
    texts, names = copies(cells, seed, SWEEP_CELLS)
    return dac_sweep(env["header"], env["netlist"], env["folder"], vring,
                     name=f"sweep_{tag(seed)}",
                     supply=mismatch.bias_supply(names["bias"][0], IBIAS),
                     cell=names["ring_dac"][0], extra=texts)


def derived_points(band, currents, measured, codes):
    """Frequencies at codes of one band from the die's DAC current, on the
    polynomial in current (degree 2 at most) fitted to the band's measured
    codes."""
    known = sorted(measured)
    if not known:
        raise ring.RingError(f"band {band} has no measured code to derive from")
    x = numpy.array([currents[code] for code in known])
    y = numpy.array([measured[code] for code in known])
    if numpy.unique(x).size != x.size:
        raise ring.RingError(f"band {band}: two measured codes share one current")
    degree = min(2, len(known) - 1)
    if degree == 0:
        raise ring.RingError(f"band {band} needs two measured codes to derive from")
    fit = numpy.polynomial.Polynomial.fit(x, y, degree)
    return {(band, code): float(fit(currents[code])) for code in codes}


def ring_die(env, cells, ring_text, seed):
    table = table_run(env, cells, ring_text, seed)
    band = lock_band(table)
    code = lock_code(table, band)
    span, vring, points = die_run(env, cells, ring_text, seed, band, code)
    kicks, carry = die_walk(env, cells, ring_text, seed, band)
    points.update(carry)
    currents = die_sweep(env, cells, seed, vring)
    low, high = ring.slope_span(code)
    slope = count_slope(span[low], span[high], currents[low], currents[high])
    steps = step_counts(currents, slope)

    measured = {**table.points, **points}
    in_band = {code: hertz for (number, code), hertz in measured.items()
               if number == band and code in (0, low, high, ring.CODES - 1)}
    wanted = sorted({code for boundary in BOUNDARIES for code in boundary}
                    - {code for number, code in measured if number == band})
    ranges = [table.band_range(number) for number in range(ring.BANDS)]
    return {"table": table, "band": band, "lock": code, "steps": steps, "kicks": kicks,
            "vring": vring, "slope": slope, "points": measured,
            "derived": derived_points(band, currents, in_band, wanted),
            "cover": ring.cover_percent(ranges, ring.WINDOW_LOW, ring.WINDOW_HIGH)}


def write_table(folder, corner, seed, die):
    """One die's table as a ring table file that the model and the logic bench
    can load: every band's measured ends, the lock band's measured codes, and
    the lock band's unary boundaries derived from the die's DAC sweep."""
    points = {**die["derived"], **die["points"]}
    rows = [[band, code, hertz] for (band, code), hertz in sorted(points.items())]
    steps = {(low, low + 1): die["steps"][low] for low, _ in BOUNDARIES}
    low, high = ring.lock_pair(die["lock"])
    steps[(low, high)] = die["steps"][low]
    record = {"corner": corner, "seed": seed, "sigma_vt": SIGMA_VT, "band": die["band"],
              "lock": die["lock"], "vring": die["vring"],
              "slope_counts_per_ua": die["slope"] * 1e-6,
              "steps": {f"{low}-{high}": float(value)
                        for (low, high), value in sorted(steps.items())},
              "derived": sorted([band, code] for band, code in die["derived"]),
              "ring": rows}
    path = folder / "tables" / f"{tag(seed)}.json"
    path.parent.mkdir(exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path


def guarded(task, seed, *args):
    """task(*args), with any failure named by its die."""
    try:
        return task(*args)
    except ERRORS as error:
        raise bench.BenchError(f"{label(seed)}: {error}") from None


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def dc_part(env, cells):
    before = bench.cpu_seconds()
    dies = {seed: guarded(dc_die, seed, env["header"], env["netlist"], env["folder"], cells,
                          seed)
            for seed in (None,) + mismatch.SEEDS}
    nominal = dies[None]
    for seed, die in dies.items():
        print(f"{label(seed)} dc: reference {die['vring'] * 1e6:.2f} uA "
              f"({100 * (die['vring'] / nominal['vring'] - 1):+.2f}%), ctle tails "
              + " ".join(f"{die[source] * 1e3:.4f}" for source in ("vctle1", "vctle2"))
              + " mA, la tails "
              + " ".join(f"{die[source] * 1e3:.4f}" for source in ("vla1", "vla2")) + " mA",
              flush=True)

    seeded = [dies[seed] for seed in mismatch.SEEDS]
    bench.figure("ref_current_sigma_pct", sigma_percent([die["vring"] for die in seeded],
                                                  "reference current"))
    shifts = [100 * (die["vring"] / nominal["vring"] - 1) for die in seeded]
    bench.figure("ref_current_low_pct", min(shifts))
    bench.figure("ref_current_high_pct", max(shifts))
    for kind, sources in (("ctle", ("vctle1", "vctle2")), ("la", ("vla1", "vla2"))):
        errors = [100 * (die[source] / nominal[source] - 1)
                  for die in seeded for source in sources]
        currents = [die[source] for die in seeded for source in sources]
        bench.figure(f"tail_{kind}_sigma_pct", sigma_percent(currents, f"{kind} tails"))
        bench.figure(f"tail_{kind}_worst_pct", worst_signed(errors))
    print(f"dc CPU {bench.cpu_seconds() - before:.1f} s", flush=True)


def run_dies(task, seeds, *args):
    """task(*args, seed) for every seed, RUNS_AT_ONCE at a time.

    The first die that fails stops the bench: the dies not yet started are
    dropped and its error is raised once the running ones end.
    """
    with concurrent.futures.ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        futures = {seed: pool.submit(guarded, task, seed, *args, seed) for seed in seeds}
        done, _ = concurrent.futures.wait(futures.values(),
                                          return_when=concurrent.futures.FIRST_EXCEPTION)
        failed = [seed for seed, future in futures.items()
                  if future in done and future.exception() is not None]
        if failed:
            pool.shutdown(wait=True, cancel_futures=True)
            raise futures[failed[0]].exception()
        return {seed: future.result() for seed, future in futures.items()}


def ring_part(env, cells):
    before = bench.cpu_seconds()
    ring_text = (ring.CIRCUITS / "ring.sp").read_text()
    seeds = (None,) + mismatch.SEEDS
    dies = run_dies(ring_die, seeds, env, cells, ring_text)

    paths = {}
    for seed, die in dies.items():
        paths[seed] = write_table(env["folder"], env["corner"], seed, die)
        table = die["table"]
        high, high_code, low, low_code = step_extremes(die["steps"])
        up, back = (dac.worst_crossing({seed: die["kicks"]}, (direction,))
                    for direction in ("up", "back"))
        print(f"{label(seed)} ring: f(7,0) {table(ring.BANDS - 1, 0) / 1e9:.4f} GHz, "
              f"f(0,255) {table(0, ring.CODES - 1) / 1e9:.4f} GHz, cover {die['cover']:.1f}%, "
              f"band {die['band']} code {die['lock']}, "
              f"slope {die['slope'] * 1e-6:.4f} counts/uA, steps {low:+.3f} at {low_code} to "
              f"{low_code + 1} and {high:+.3f} at {high_code} to {high_code + 1} counts, "
              f"kick up {up.value:+.5f} UI at {up.low} to {up.low + 1}, back {back.value:+.5f} "
              f"UI at {back.low + 1} to {back.low}, vring {die['vring']:.4f} V", flush=True)

    seeded = {seed: dies[seed] for seed in mismatch.SEEDS}
    covers = [die["cover"] for die in seeded.values()]
    smallest = {seed: float(numpy.min(die["steps"])) for seed, die in seeded.items()}
    worst = min(smallest, key=smallest.get)
    print(f"lowest smallest step: {label(worst)}, table {paths[worst]}")
    bench.figure("cover_min_pct", min(covers))
    bench.figure("seeds_without_cover", sum(cover < 100.0 for cover in covers))
    bench.figure("freq_sigma_pct", sigma_percent([shift(die["table"], dies[None]["table"])
                                            for die in seeded.values()], "frequency shift"))
    bench.figure("f_high_min_ghz",
                 min(die["table"](0, ring.CODES - 1) for die in seeded.values()) / 1e9)
    bench.figure("f_low_max_ghz",
                 max(die["table"](ring.BANDS - 1, 0) for die in seeded.values()) / 1e9)
    bench.figure("dac_step_carry_min_counts",
                 min(float(die["steps"][FIRST_CARRY[0]]) for die in seeded.values()))
    bench.figure("dac_step_min_counts", smallest[worst])
    bench.figure("dac_step_max_counts", max(float(numpy.max(die["steps"]))
                                            for die in seeded.values()))
    bench.figure("seeds_not_monotonic", sum(value <= 0 for value in smallest.values()))
    bench.figure("glitch_kick_ui", worst_signed([kick for die in seeded.values()
                                                 for kick in die["kicks"][FIRST_CARRY[0]]]))

    # kicks of every crossing over the seeds
    kicks = {seed: die["kicks"] for seed, die in seeded.items()}
    for direction in ("up", "back"):
        worst = dac.worst_crossing(kicks, (direction,))
        print(f"worst kick {direction}: {worst.value:+.6f} UI ({label(worst.key)}, "
              f"{dac.crossing_name(worst.low, worst.direction)})")
        bench.figure(f"kick_{direction}_ui", worst.value)
    walks = sum(cpu for name, _, cpu in ring.run_log() if name.startswith("walk_"))
    print(f"ring CPU {bench.cpu_seconds() - before:.0f} s, of which kick walks {walks:.0f} s",
          flush=True)


def main():
    forms = sys.argv[1:] or ["dc", "ring"]
    if not forms or any(form not in ("dc", "ring") for form in forms):
        raise bench.BenchError(f"the forms are dc and ring, got {' '.join(forms)}")
    env = bench.environment("ring_mc")
    try:
        cells = pathlib.Path(env["netlist"]).read_text()
    except OSError as error:
        raise bench.BenchError(f"cannot read the netlist: {error}") from None
    print(f"{len(mismatch.SEEDS)} seeds with delvtrand of {SIGMA_VT * 1e3:g} mV/sqrt(nfin) "
          f"sigma on every FinFET of {', '.join(SLOTS)}, each instance drawn on its own",
          flush=True)
    if "dc" in forms:
        dc_part(env, cells)
    if "ring" in forms:
        ring_part(env, cells)


if __name__ == "__main__":
    bench.run(main, "ring_mc")
