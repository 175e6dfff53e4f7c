#!/usr/bin/env python3
# ==============================================================================
# receiver.py   Model and lane benches of the whole receiver
# ==============================================================================
import json
import pathlib
import sys

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT))

from vaskor import (bench, cosim, dac, driver, environment, frontend, lane, model,  # noqa: E402
                    ring, ringtable)
from vaskor.ringtable import RingTable  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
TARGET_HZ    = 4.25e9
TABLE_CODES  = [(band, code) for band in range(8) for code in (0, 128, 255)]
CORRECTION   = (4, 128)
CLOCK_STOP   = lane.EARLIEST + 12 * lane.UI
MISMATCH     = ROOT / "tests" / "cases" / "mismatch"
CASES        = ROOT / "tests" / "cases"

# Die tables in the order they are preferred, the mended DAC's first
DIE_PREFIXES = ("new_dac", "old_dac")

# Codes whose crossings are measured at the lock band, by a ramp up and back
# one code a step: every crossing from 119 to 128, which holds the unit
# boundary 127/128, the lower segment's carry 119/120 and every carry depth
KICK_RAMP = (119, 128)
LANE_KICK_NOTE = ("DAC kicks left out: the lane bench's code search has no kick measurement "
                  "of its own, so the logic finds its codes on a loop without kicks")

# Entries that the lane takes from the corner's stored case when the circuits match
STORED_KEYS = ("ring_load_factor", "up_step", "dn_step", "latency_ui", "bias_settle_s",
               "noise_v", "offset_sigma_v", "jitter_ui", "aperture_s", "waves", "kicks",
               "kicks_note", "clock_code")


class Parts:
    """CPU seconds of each part of a bench, this process and its children together."""

    def __init__(self):
        self.seconds = {}
        self.last = bench.cpu_seconds()

    def mark(self, name):
        now = bench.cpu_seconds()
        self.seconds[name] = self.seconds.get(name, 0.0) + now - self.last
        self.last = now

    def report(self, bench_name):
        print(f"{bench_name} CPU by part: "
              + ", ".join(f"{name} {value:.0f} s" for name, value in self.seconds.items()))


def clock_pieces(env, band, code, parts):
    """Load factor, signed proportional steps and latency at one code."""
    args = (env["header"], env["netlist"], env["folder"])
    factor = ring.load_factor(*args, band, code)
    parts.mark("load factor")
    up_step, dn_step, latency = ring.proportional(*args, band, code)
    parts.mark("proportional steps")
    print(f"clock at band {band} code {code}: load factor {factor:.6f}, UP {up_step * 100:+.3f}%, "
          f"DN {dn_step * 100:+.3f}%, latency {latency:.2f} UI")
    return factor, up_step, dn_step, latency


# ------------------------------------------------------------------------------
# Model bench: the model from this corner's transistors, and the logic on it
# ------------------------------------------------------------------------------
def model_bench(env):
    args = (env["header"], env["netlist"], env["folder"])
    parts = Parts()
    ring_only = RingTable(ring.measure_table(*args, TABLE_CODES))
    parts.mark("ring table")
    band, code = model.nearest_code(ring_only, TARGET_HZ)
    factor, up_step, dn_step, latency = clock_pieces(env, band, code, parts)
    table = ring_only.scaled(factor)
    kicks, note = lock_band_kicks(env, model.lock_band(table), parts)

    case = model.measure_case(env, table, factor, up_step, dn_step, latency, kicks=kicks,
                              kicks_note=note, clock_code=(band, code))
    parts.mark("front end")
    print(f"case digest {case['digest']} (header, cells, circuits and channels)")
    (env["folder"] / "case.json").write_text(json.dumps(case, indent=1))

    result = cosim.run(case, "wake", env["folder"] / "logic")
    parts.mark("logic")
    if result["lock_s"] is None:
        print(f"no lock within the {cosim.HORIZON_S * 1e6:.0f} us horizon; lock_cold_us "
              f"prints the horizon, a lower bound")
        bench.figure("lock_cold_us", cosim.HORIZON_S * 1e6)
        print("wake_data_us, wake_lock_us and jtol_uipp not measured: the logic never "
              "reached lock on this corner's model, so there is no locked loop to wake or "
              "to shake; lock_cold fails on its own figure")
        parts.report("model")
        return
    bench.figure("lock_cold_us", result["lock_s"] * 1e6)
    bench.figure("wake_data_us", result["wake_data_s"] * 1e6)
    bench.figure("wake_lock_us", result["wake_lock_s"] * 1e6)
    print(f"lock low throughout IDLE and WAKE: {result['lock_low_in_idle']}")
    bench.figure("jtol_uipp", model.jitter_tolerance(case))
    parts.mark("jitter tolerance")
    if env["corner"] == "tt":
        worst_seed_jtol(case)
        parts.mark("jitter tolerance, worst seed")
        boundary_runs(case)
        parts.mark("boundary runs")
    parts.report("model")


# ------------------------------------------------------------------------------
# Kick measurement
# ------------------------------------------------------------------------------
def lock_band_kicks(env, band, parts):
    """The case's kicks entry at the lock band, from one ring-only walk."""
    measured = dac.ramp_kicks(env["header"], env["netlist"], env["folder"] / "kicks", band,
                              *KICK_RAMP, plan=dac.QUIET)
    parts.mark("kicks")
    source = (f"dac.ramp_kicks, ring only at band {band}, model bench at {env['corner']} "
              f"(schematic)")
    entry = model.kicks_entry(band, source, measured)
    for low, up, down in entry["crossings"]:
        print(f"kick at band {band}, {low} to {low + 1}: up {up:+.5f} UI, back {down:+.5f} UI")
    return entry, None


def worst_die(corner, folder=MISMATCH):
    """The corner's die table with the most negative DAC step, from the first
    prefix of DIE_PREFIXES that has one, or None."""
    for prefix in DIE_PREFIXES:
        paths = sorted(pathlib.Path(folder).glob(f"{prefix}_{corner}_*.json"))
        if paths:
            dies = [ringtable.read_die(path) for path in paths]
            return min(dies, key=lambda die: ringtable.worst_step(die)[0])
    return None


def worst_seed_jtol(case, folder=MISMATCH):
    """jtol on this corner's case with the ring of the worst seed's measured table."""
    die = worst_die(case["corner"], folder)
    if die is None:
        print(f"jtol_worst_seed_uipp not measured: no {case['corner']} die table in {folder}")
        return
    step, (low, high) = ringtable.worst_step(die)
    print(f"worst seed's table: {die['name']} ({die['corner']}, seed {die['seed']}, worst DAC "
          f"step {step:+.2f} counts at codes {low} to {high}), ring-only, times this run's load "
          f"factor {case['ring_load_factor']:.6f}")
    for message in die["table"].messages() or ["ring table: every band rises with code"]:
        print(message)
    # A loop that fails on this table gives no figure and leaves the corner's own
    # figures standing, so the reason is printed in place of the figure.
    try:
        jtol = model.jitter_tolerance(model.die_case(case, die))
    except model.ModelError as error:
        print(f"jtol_worst_seed_uipp not measured on {die['name']}: {error}")
        return
    bench.figure("jtol_worst_seed_uipp", jtol)


# ------------------------------------------------------------------------------
# Boundary runs: the loop held at a unit boundary and at a lower-segment carry
# ------------------------------------------------------------------------------
def boundary_runs(case, words=model.BOUNDARY_WORDS):
    """Dither, hold and jtol with the data rate placed on each boundary at every shift."""
    print(f"boundary runs: {model.kick_terms(case)}; dither over {words} words after "
          f"{model.SETTLE_WORDS} settling words at no data offset; held means no phase "
          f"excursion of {model.SLIP_UI} UI or more from the mean and every code within "
          f"{model.HOLD_CODES} codes of the crossing's pair; jtol as jtol_uipp, with the loop "
          f"bandwidth measured at each placement and shift, the lower of the two data offsets")
    tolerances, held = [], 0
    for low in model.BOUNDARIES:
        start = bench.cpu_seconds()
        placed, band, push = model.boundary_case(case, low)
        print(f"b{low}: {TARGET_HZ / 1e9:.2f} GHz midway between codes {low} and {low + 1} of "
              f"band {band} after the proportional push of {push * 1e6:+.0f} ppm (a run without "
              f"kicks at shift {model.SHIFT})")
        for shift in model.SHIFTS:
            name = f"b{low}_s{shift}"
            run = model.boundary_run(placed, low, band, shift, words)
            held += run["held"]
            print(f"{name}: codes {run['code_low']} to {run['code_high']}, mean "
                  f"{run['code_mean']:.3f}, {run['crossings']} crossings of {low}/{low + 1}, "
                  f"phase excursion {run['phase_excursion_ui']:.4f} UI, "
                  f"{'held' if run['held'] else 'NOT HELD'}")
            bench.figure(f"{name}_code_low", run["code_low"])
            bench.figure(f"{name}_code_high", run["code_high"])
            bench.figure(f"{name}_code_std", run["code_std"], 4)
            bench.figure(f"{name}_phase_std_ui", run["phase_std_ui"], 4)
            bench.figure(f"{name}_phase_pp_ui", run["phase_pp_ui"], 4)
            try:
                bandwidth = min(model.loop_bandwidth(placed, data_ppm=ppm, shift=shift, band=band)
                                for ppm in (-model.DATA_PPM, model.DATA_PPM))
                jtol = model.jitter_tolerance(placed, verbose=False, bandwidth_hz=bandwidth,
                                              shift=shift, band=band)
            except model.ModelError as error:
                print(f"jtol_{name}_uipp not measured: {error}")
                continue
            print(f"{name}: loop bandwidth {bandwidth / 1e6:.2f} MHz, SJ at "
                  f"{10 * bandwidth / 1e6:.1f} MHz")
            bench.figure(f"jtol_{name}_uipp", jtol)
            tolerances.append(jtol)
        print(f"b{low}: {bench.cpu_seconds() - start:.1f} CPU s for three shifts")

    runs = len(model.BOUNDARIES) * len(model.SHIFTS)
    bench.figure("boundary_held_runs", held)
    print(f"{held} of {runs} boundary runs held")
    if len(tolerances) < runs:
        print(f"jtol_boundary_uipp not measured: {runs - len(tolerances)} of {runs} boundary "
              f"runs gave no jtol")
        return
    bench.figure("jtol_boundary_uipp", min(tolerances))


# ------------------------------------------------------------------------------
# Lane bench: codes and phase from the logic on the model, then the transistors
# ------------------------------------------------------------------------------
def stored_case(env, folder=None):
    """The lane's case from the corner's stored case where its digest is this run's, else None.

    One line says which it is and why. A stored case that is garbled or names
    another corner stops the bench.
    """
    path = pathlib.Path(folder or CASES) / f"{env['corner']}.json"
    try:
        where = path.relative_to(ROOT)
    except ValueError:
        where = path
    if not path.is_file():
        print(f"stored case not used: {where} does not exist, so the lane measures its own case")
        return None
    stored = environment.read_case(path)
    if stored["corner"] != env["corner"]:
        raise bench.BenchError(f"{where} holds corner {stored['corner']!r}, not {env['corner']!r}")
    if "digest" not in stored:
        print(f"stored case not used: {where} holds no digest, so the lane measures its own case")
        return None
    digest = model.circuit_digest(env["header"], env["netlist"])
    if stored["digest"] != digest:
        print(f"stored case not used: {where} has digest {stored['digest'][:16]}, this run "
              f"{digest[:16]}, so the lane measures its own case")
        return None

    case = {key: stored[key] for key in STORED_KEYS if key in stored}
    case.update(corner=env["corner"], ring=[], digest=digest,
                note=f"lane bench at {env['corner']} on the entries of {where} ({stored['note']})")
    model.check_case(case, need_ring=False)
    code = model.check_clock_code(case)
    kicks = case["kicks"]
    print(f"stored case used: {where} has this run's digest {digest[:16]}, so its load factor "
          f"{case['ring_load_factor']:.6f}, UP {case['up_step'] * 100:+.3f}%, DN "
          f"{case['dn_step'] * 100:+.3f}% and latency {case['latency_ui']:.2f} UI ("
          + (f"band {code[0]} code {code[1]}" if code else "code not recorded")
          + "), front end and "
          + (f"kicks of {len(kicks['crossings'])} crossings at band {kicks['band']}" if kicks
             else "null kicks")
          + " are taken from it and none is measured here")
    return case


def lane_bench(env):
    args = (env["header"], env["netlist"], env["folder"])
    step = lane.max_step(env["corner"])
    parts = Parts()
    case = stored_case(env)
    parts.mark("stored case")
    if case is None:
        factor, up_step, dn_step, latency = clock_pieces(env, *CORRECTION, parts)
        case = model.measure_case(env, None, factor, up_step, dn_step, latency, kicks=None,
                                  kicks_note=LANE_KICK_NOTE, clock_code=CORRECTION)
        parts.mark("front end")
    lazy = {"header": env["header"], "netlist": env["netlist"], "folder": str(env["folder"]),
            "known": {"{},{}".format(*CORRECTION): ring.measure_code(*args, *CORRECTION)}}

    # codes and locked phase of each channel from the logic on the model
    locked = cosim.run_modes(case, "cold_lock", env["folder"] / "logic", lane.CHANNELS,
                             lazy_ring=lazy)
    parts.mark("logic and ring codes")
    for channel, result in locked.items():
        if result["lock_s"] is None:
            raise bench.BenchError(f"the logic found no lock on the model in {channel} mode")
        print(f"{channel} mode on the model: band {result['band']}, dac {result['dac']}, "
              f"locked phase {result['phase']:.3f} UI")

    # ring phase from the same start as the lane, with its whole clock load,
    # once for each pair of codes
    clocks = {}
    for channel in lane.CHANNELS:
        codes = (locked[channel]["band"], locked[channel]["dac"])
        if codes not in clocks:
            clocks[codes] = ring.loaded_clock(*args, *codes, CLOCK_STOP)
            print(f"band {codes[0]} dac {codes[1]}: {clocks[codes][0] / 1e9:.6f} GHz on the "
                  f"transistors with the lane's clock load, "
                  f"{locked[channel]['ring_hz'] / 1e9:.6f} GHz in the model's table")
    parts.mark("loaded clock")

    bits = driver.prbs7(lane.SENT_BITS)
    bench.figure("settle_bits", lane.SETTLE_BITS)
    bench.figure("max_step_ps", step * 1e12, 3)
    results = {}
    for channel in lane.CHANNELS:
        band, dac, phase = (locked[channel][key] for key in ("band", "dac", "phase"))
        frequency, edges = clocks[(band, dac)]
        offset = lane.start_offset(frequency)
        drift = lane.drift_ui(frequency)
        bench.figure(f"ring_error_{channel}_ppm", lane.frequency_error(frequency) * 1e6, 4)
        bench.figure(f"table_error_{channel}_ppm",
                     (frequency / locked[channel]["ring_hz"] - 1) * 1e6, 4)
        bench.figure(f"drift_{channel}_ui", drift, 4)
        bench.figure(f"start_offset_{channel}_ui", offset, 4)
        print(f"{channel}: the ring alone drifts {drift:+.4f} UI over the {lane.COMPARED_BITS} "
              f"compared bits, so sampling starts {lane.side(offset)}, {lane.START_UI:.2f} UI "
              f"{'before' if offset < 0 else 'after'} the model's lock")

        wave = case["waves"][channel]
        t_source = lane.align_source(edges, phase + offset, case["aperture_s"],
                                     wave["delay_ui"], lane.EARLIEST)
        print(f"{channel}: data source delayed to {t_source * 1e12:.1f} ps")
        results[channel] = lane.run(env, channel, band, dac, bits, t_source, phase,
                                    case["aperture_s"], wave["delay_ui"], offset,
                                    ring.lane_start("xrx.xclock"), edges)
        parts.mark(f"{channel} lane")

    for channel in lane.CHANNELS:
        result = results[channel]
        bench.figure(f"errors_{channel}", result["errors"])
        bench.figure(f"bits_{channel}", result["bits"])
        bench.figure(f"pull_in_{channel}_ui", result["pull_in"], 4)
        bench.figure(f"phase_offset_{channel}_ui", result["phase_offset"], 4)
        bench.figure(f"finfets_{channel}", result["finfets"])
        bench.figure(f"points_per_ui_{channel}", result["points_per_ui"], 4)
        bench.figure(f"iterations_per_ui_{channel}", result["iterations_per_ui"], 4)
        bench.figure(f"cpu_{channel}_s", result["cpu"], 4)
    uis = sum(result["uis"] for result in results.values())
    cpu = sum(result["cpu"] for result in results.values())
    print(f"whole-receiver transient {uis:.0f} UI, {cpu:.0f} CPU s, {cpu / uis:.2f} CPU s a UI")
    bench.figure("energy_pj_per_bit", results["long"]["energy"], 4)
    parts.report("lane")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
# Failures that end a bench with its cause and CPU line, beside bench.run's own
REPORTED = (frontend.FrontEndError, cosim.CosimError)


def main():
    benches = {"model": model_bench, "lane": lane_bench}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        raise bench.BenchError("usage: receiver.py model|lane")
    env = bench.environment(sys.argv[1])
    env["folder"].mkdir(parents=True, exist_ok=True)
    benches[sys.argv[1]](env)


if __name__ == "__main__":
    bench.run(main, sys.argv[1] if len(sys.argv) > 1 else "receiver", errors=REPORTED)
