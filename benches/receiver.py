#!/usr/bin/env python3
# ==============================================================================
# receiver.py   Model and lane benches of the whole receiver
# ==============================================================================
import json
import pathlib
import sys

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT))

from vaskor import bench, cosim, driver, frontend, lane, model, ring, ringtable  # noqa: E402
from vaskor.ringtable import RingTable  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
TARGET_HZ    = 4.25e9
TABLE_CODES  = [(band, code) for band in range(8) for code in (0, 128, 255)]
CORRECTION   = (4, 128)
CLOCK_STOP   = lane.EARLIEST + 12 * lane.UI
MISMATCH     = ROOT / "tests" / "cases" / "mismatch"

# Die tables in the order they are preferred, the mended DAC's first
DIE_PREFIXES = ("new_dac", "old_dac")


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

    case = model.measure_case(env, table, factor, up_step, dn_step, latency)
    parts.mark("front end")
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
    parts.report("model")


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
# Lane bench: codes and phase from the logic on the model, then the transistors
# ------------------------------------------------------------------------------
def lane_bench(env):
    args = (env["header"], env["netlist"], env["folder"])
    step = lane.max_step(env["corner"])
    parts = Parts()
    factor, up_step, dn_step, latency = clock_pieces(env, *CORRECTION, parts)
    case = model.measure_case(env, None, factor, up_step, dn_step, latency)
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
