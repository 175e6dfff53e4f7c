#!/usr/bin/env python3
# ==============================================================================
# dac_mc.py   Ring DAC steps over every code under mismatch
# ==============================================================================
import math
import pathlib
import sys

import numpy

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT))

from vaskor import bench, dac, mismatch, ring, spice  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
SIGMA_VT  = 8e-3           # V for one fin, divided by sqrt(nfin) on every FinFET
IBIAS     = "50u"
CELLS     = ("bias", "ring_dac")
CROSSINGS = dac.BOUNDARIES + (7,)

# The same streams as the ring_mc bench, so that a seed is the same die in both.
STREAM = 1000
SLOTS  = {"bias": 1, "ring_dac": 2}


class DacError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Dies
# ------------------------------------------------------------------------------
def die_copies(cells, seed):
    """Seeded subcircuit texts of one die and the names of its bias and DAC copies."""
    texts, names = [], {}
    for kind in CELLS:
        name = f"{kind}_s{seed}_{SLOTS[kind]}"
        text, _ = mismatch.seeded(cells, kind, STREAM * SLOTS[kind] + seed, name=name,
                                  sigma=SIGMA_VT)
        texts.append(text)
        names[kind] = name
    return texts, names


def die_steps(env, cells, seed, vring, slope):
    """Steps in counts from every code to the next for one seeded die, and its
    charge kicks in fC as {low: (up, back)}."""
    texts, names = die_copies(cells, seed)
    die = {"supply": mismatch.bias_supply(names["bias"], IBIAS), "cell": names["ring_dac"],
           "extra": texts}
    currents = dac.dac_sweep(env["header"], env["netlist"], env["folder"], vring,
                             name=f"sweep_s{seed}", **die)
    charges = dac.charge_kicks(env["header"], env["netlist"], env["folder"], vring,
                               CROSSINGS, name=f"charge_s{seed}", **die)
    return dac.step_counts(currents, slope), charges


# ------------------------------------------------------------------------------
# Figures over the seeds
# ------------------------------------------------------------------------------
def summary(steps):
    """Smallest and largest step with their seed and code, and the count of
    steps at or below zero, over {seed: steps}."""
    if not steps:
        raise DacError("no seeds to summarise")
    smallest = largest = None
    not_positive = 0
    for seed, values in steps.items():
        values = numpy.asarray(values, dtype=float)
        if values.shape != (dac.CODES - 1,) or not numpy.all(numpy.isfinite(values)):
            raise DacError(f"seed {seed} holds {values.size} steps or a value that is not "
                           f"finite, not {dac.CODES - 1} finite steps")
        high, high_code, low, low_code = dac.step_extremes(values)
        if smallest is None or low < smallest[0]:
            smallest = (low, seed, low_code)
        if largest is None or high > largest[0]:
            largest = (high, seed, high_code)
        not_positive += int(numpy.count_nonzero(values <= 0))
    return smallest, largest, not_positive


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    env = bench.environment("dac_mc")
    args = (env["header"], env["netlist"], env["folder"])
    try:
        cells = pathlib.Path(env["netlist"]).read_text()
    except OSError as error:
        raise bench.BenchError(f"cannot read the netlist: {error}") from None

    # slope of the nominal ring around its lock code
    before = bench.cpu_seconds()
    band, code, _ = ring.find_codes(*args, ring.TARGET_HZ)
    span, vring = ring.span_run(*args, band, code)
    low, high = ring.slope_span(code)
    nominal = dac.dac_sweep(*args, vring, name="sweep_nominal")
    slope = dac.count_slope(span[low], span[high], nominal[low], nominal[high])
    print(f"lock codes: band {band}, code {code}; codes {low} to {high} "
          f"{math.log(span[high] / span[low]) / ring.COUNT:.3f} counts, vring {vring:.4f} V, "
          f"slope {slope * 1e-6:.4f} counts/uA; nominal ring CPU "
          f"{bench.cpu_seconds() - before:.1f} s", flush=True)

    # every seeded die at the nominal lock code's vring
    print(f"{len(mismatch.SEEDS)} seeds with delvtrand of {SIGMA_VT * 1e3:g} mV/sqrt(nfin) "
          f"sigma on every FinFET of {', '.join(CELLS)}, each instance drawn on its own",
          flush=True)
    steps, charges = {}, {}
    for seed in mismatch.SEEDS:
        try:
            steps[seed], charges[seed] = die_steps(env, cells, seed, vring, slope)
        except (ring.RingError, dac.DacError, mismatch.MismatchError, spice.SpiceError,
                KeyError) as error:
            raise bench.BenchError(f"seed {seed}: {error}") from None
        high, high_code, low, low_code = dac.step_extremes(steps[seed])
        print(f"seed {seed:2d}: smallest step {low:.4f} counts at {low_code} to "
              f"{low_code + 1}, largest {high:.4f} at {high_code} to {high_code + 1}",
              flush=True)
        print(f"seed {seed:2d} charge (fC): " + ", ".join(
            f"{low}/{low + 1} {up:+.3f} {back:+.3f}"
            for low, (up, back) in sorted(charges[seed].items())), flush=True)

    (smallest, small_seed, small_code), (largest, large_seed, large_code), not_positive = \
        summary(steps)
    print(f"smallest step {smallest:.4f} counts (seed {small_seed}, {small_code} to "
          f"{small_code + 1}), largest {largest:.4f} counts (seed {large_seed}, {large_code} "
          f"to {large_code + 1})")
    bench.figure("step_min_counts", smallest)
    bench.figure("step_max_counts", largest)
    bench.figure("steps_not_positive", not_positive)

    # charge kicks over every die
    for directions in (("up",), ("back",), ("up", "back")):
        worst = dac.worst_crossing(charges, directions)
        print(f"worst charge kick {'/'.join(directions)}: {worst.value:+.4f} fC "
              f"(seed {worst.key}, {dac.crossing_name(worst.low, worst.direction)})")
    bench.figure("kick_charge_fc", worst.value)
    charge_cpu = sum(cpu for name, _, cpu in ring.run_log() if name.startswith("charge_"))
    print(f"charge runs CPU {charge_cpu:.1f} s")


if __name__ == "__main__":
    bench.run(main, "dac_mc")
