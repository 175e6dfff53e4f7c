#!/usr/bin/env python3
# ==============================================================================
# sampler_mc.py   Sampler input offset over seeded threshold mismatch
# ==============================================================================
import pathlib
import re
import sys

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT))

import numpy  # noqa: E402

from vaskor import bench, frontend, mismatch, offset, spice  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
SEEDS          = mismatch.SEEDS
SIGMA_VT       = 8e-3            # V for one fin, divided by sqrt(nfin) on every FinFET
BRACKET        = (-40e-3, 40e-3)
STEPS          = 10
RING_PERIOD    = 235.3e-12
RING_SWING     = 0.45
RING_EDGE      = 20e-12
RING_DROP      = 20e-12
SOURCE_OHMS    = 230             # LA output resistance at rest, tt
REFERENCE_V    = 20e-3
REPLAY_LEAD    = 10e-12
REPLAY_ERROR   = 2e-3
READ_AFTER     = 60e-12
MAX_STEP       = "1p"

# The ring sources sit at their mean until RING_DROP, so the clk_buf coupling
# starts charged as in steady state, and then give one whole low phase before
# the edge that is read.
RING_RISE      = RING_DROP + RING_PERIOD / 2
REFERENCE_STOP = RING_RISE + RING_EDGE + 60e-12 + READ_AFTER
STOP           = REPLAY_LEAD + READ_AFTER + 2e-12

REFERENCE_NODE = re.compile(r"(v\((?:x(?:dut|retime|spare|spareb)_|(?:inp|inn|outp|outn|retimed|"
                            r"sparep|sparen|sparebp|sparebn)_))ref(\.[^)]+\)|\))")
CLOCK_LOADS = [
    "xpd1    0 clk  clkb pd1  vdd 0 cmos_latch",
    "xpd2    0 clk  clkb pd2  vdd 0 cmos_latch",
    "xpd3    0 clk  clkb pd3  vdd 0 cmos_latch",
    "xpd4    0 clk  clkb pd4  vdd 0 cmos_latch",
    "xpd5    0 clkb clk  pd5  vdd 0 cmos_latch",
    "xdiv1   0 clk  clkb div1 vdd 0 cmos_latch",
    "xdiv2   0 clk  clkb div2 vdd 0 cmos_latch",
    "xdiv3   0 clkb clk  div3 vdd 0 cmos_latch size=4",
    "xdiv4   0 clkb clk  div4 vdd 0 cmos_latch size=4",
]


# ------------------------------------------------------------------------------
# LA output common mode
# ------------------------------------------------------------------------------
def la_common_mode(env):
    try:
        return frontend.la_common_mode(env["header"], env["netlist"], env["folder"], env["vdd"])
    except (spice.SpiceError, frontend.FrontEndError) as error:
        raise bench.BenchError(f"front-end operating point failed: {error}") from None


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------
def ring_sources():
    mean = RING_SWING / 2
    points = [(0.0, mean), (RING_DROP, mean), (RING_DROP + RING_EDGE, 0.0),
              (RING_RISE, 0.0), (RING_RISE + RING_EDGE, RING_SWING)]
    ring = " ".join(f"{time * 1e12:.4f}p {value:.4f}" for time, value in points)
    ringb = " ".join(f"{time * 1e12:.4f}p {RING_SWING - value:.4f}" for time, value in points)
    return [f"vring  ringi  0 PWL({ring})", f"vringb ringib 0 PWL({ringb})"]


def sampler_lines(suffix, level, cell, common):
    """Input level about the common mode through the source resistance, the
    sampler with its retiming latch, and the two spare samplers on the same
    input."""
    lines = [
        f"vsrcp_{suffix} srcp_{suffix} 0 {common + level / 2:.9e}",
        f"vsrcn_{suffix} srcn_{suffix} 0 {common - level / 2:.9e}",
        f"rsrcp_{suffix} srcp_{suffix} inp_{suffix} {{{SOURCE_OHMS}*res_scale}}",
        f"rsrcn_{suffix} srcn_{suffix} inn_{suffix} {{{SOURCE_OHMS}*res_scale}}",
        f"xdut_{suffix} inp_{suffix} inn_{suffix} clk outp_{suffix} outn_{suffix} vdd 0 {cell}",
        f"xretime_{suffix} outp_{suffix} clkb clk retimed_{suffix} vdd 0 cmos_latch",
        f"xspare_{suffix} inp_{suffix} inn_{suffix} clk sparep_{suffix} sparen_{suffix} "
        f"vdd 0 sampler",
        f"xspareb_{suffix} inp_{suffix} inn_{suffix} clkb sparebp_{suffix} sparebn_{suffix} "
        f"vdd 0 sampler",
    ]
    lines += [f"cw_{net}_{suffix} {net}_{suffix} 0 {{wire_cap}}"
              for net in ("inp", "inn", "outp", "outn", "retimed")]
    return lines


def held_decisions(suffixes):
    """Every latch of a sampler and its spares held at a 0 for the operating point.

    Left free, the output latches sit at their metastable point there and
    fall either way at the clock edge. The spare on clkb is evaluating at
    that point, and its reset at the clock edge kicks the shared input
    enough to move the offset by about 0.12 mV one way or the other with
    its last decision, so that decision is held too.
    """
    holds = []
    for suffix in suffixes:
        holds += [f"v(outp_{suffix})=0", f"v(outn_{suffix})={{vdd}}",
                  f"v(sparep_{suffix})=0", f"v(sparen_{suffix})={{vdd}}",
                  f"v(sparebp_{suffix})=0", f"v(sparebn_{suffix})={{vdd}}",
                  f"v(xspareb_{suffix}.setb)={{vdd}}", f"v(xspareb_{suffix}.resetb)=0"]
    return ".ic " + " ".join(holds)


def control_lines(stop, saves, raw):
    # rshunt: the 32 seeds find no operating point at ss_cold without it,
    # even from the reference sampler's nodes.
    return ["", ".options rshunt=1e9", "", ".control", f"save {' '.join(saves)}",
            f"tran {MAX_STEP} {stop * 1e12:.1f}p 0 {MAX_STEP}",
            f"write {raw} {' '.join(saves)}", ".endc", ".end", ""]


# ------------------------------------------------------------------------------
# Reference clock
# ------------------------------------------------------------------------------
def reference_deck(header, netlist, common, raw):
    """The resolution bench's circuit with an unseeded sampler, up to one edge.
    Every node is saved, for the operating point of the seeded decks."""
    lines = ["vaskor sampler clock with the lane load", f".include {header}",
             f".include {netlist}", "", "vsupply vdd 0 {vdd}"] + ring_sources() + [
        "rring   ringi  ringr  500",
        "rringb  ringib ringbr 500",
        "xbuf    ringr  clk  vdd 0 clk_buf",
        "xbufb   ringbr clkb vdd 0 clk_buf",
    ]
    lines += sampler_lines("ref", REFERENCE_V, "sampler", common) + CLOCK_LOADS
    lines += [f"cw_{net} {net} 0 {{wire_cap}}" for net in ("ringr", "ringbr", "clk", "clkb")]

    # At their operating point the clk_buf outputs sit at the trip point, where
    # Newton does not converge. The clock pins are held for it only.
    lines += ["", ".ic v(clk)=0 v(clkb)={vdd}", held_decisions(["ref"])]
    return "\n".join(lines + control_lines(REFERENCE_STOP, ["all"], raw))


def replay_sources(waves, vdd):
    """PWL copies of the reference clocks from REPLAY_LEAD before the edge."""
    t = waves["time"]
    edge = offset.clock_edge(t, waves["v(clk)"], vdd, RING_RISE)
    start = edge - REPLAY_LEAD
    low, high = numpy.interp(start, t, waves["v(clk)"]), numpy.interp(start, t, waves["v(clkb)"])
    if low > 0.1 * vdd or high < 0.9 * vdd:
        raise bench.BenchError(f"the reference clocks sit at {low:.3f} V and {high:.3f} V "
                               f"{REPLAY_LEAD * 1e12:g} ps before the edge, not at the rails")
    if t[-1] < start + STOP:
        raise bench.BenchError(f"the reference run ends {(t[-1] - edge) * 1e12:.1f} ps after "
                               f"the edge, short of the replay")

    # Every PWL corner is a breakpoint, so the replay keeps only the corners
    # that a straight line misses by more than REPLAY_ERROR.
    kept = t > start
    lines = []
    for net in ("clk", "clkb"):
        times = numpy.concatenate([[0.0], t[kept] - start])
        values = numpy.concatenate([[numpy.interp(start, t, waves[f"v({net})"])],
                                    waves[f"v({net})"][kept]])
        corners = offset.corners(times, values, REPLAY_ERROR)
        points = " ".join(f"{times[index] * 1e12:.4f}p {values[index]:.6f}" for index in corners)
        lines.append(f"v{net} {net} 0 PWL({points})")
    return lines


def seed_nodeset(waves, seeds):
    """.nodeset lines that start every seed from the reference sampler's
    operating point.

    From zero, Newton fails on the whole deck and a gmin stepping takes
    about 400 iterations. From these nodes it converges in a few.
    """
    nodes = {}
    for name, values in waves.items():
        match = REFERENCE_NODE.fullmatch(name)
        if match and "#" not in name:
            nodes[match.group(1) + "{seed}" + match.group(2)] = float(numpy.real(values[0]))
    held = [f"v(xdut_{{seed}}.{node})" for node in ("setb", "resetb", "tail", "dp", "dn")]
    held += [f"v({net}_{{seed}})" for net in ("inp", "inn", "outp", "outn", "sparebp")]
    missing = [name for name in held if name not in nodes]
    if missing:
        raise bench.BenchError(f"the reference run lacks the operating point of "
                               f"{', '.join(name.format(seed='ref') for name in missing)}")
    return [".nodeset " + " ".join(f"{name.format(seed=seed)}={value:.6g}"
                                   for name, value in nodes.items()) for seed in seeds]


# ------------------------------------------------------------------------------
# Seeded samplers
# ------------------------------------------------------------------------------
def seeded_deck(header, netlist, copies, replay, levels, common, raw, nodeset=()):
    """Every seed at its own level on the replayed clocks, and the vectors saved."""
    lines = ["vaskor sampler offset over seeds", f".include {header}", f".include {netlist}",
             "", "vsupply vdd 0 {vdd}"] + replay
    saves = ["v(clk)"]
    for seed, level in levels.items():
        lines += ["", f"* seed {seed} at {level * 1e3:+.6f} mV"] + copies[seed].splitlines()
        lines += sampler_lines(seed, level, f"sampler_seed{seed}", common)
        saves += [f"v(outp_{seed})", f"v(outn_{seed})", f"v(xdut_{seed}.setb)",
                  f"v(xdut_{seed}.resetb)"]
    lines += ["", held_decisions(levels)] + list(nodeset)
    return "\n".join(lines + control_lines(STOP, saves, raw)), saves


class Runner:
    """decide() for offset.bisect, one transient of every seed at its level."""

    def __init__(self, env, copies, replay, nodeset, common):
        self.env = env
        self.copies = copies
        self.replay = replay
        self.nodeset = nodeset
        self.common = common
        self.count = 0
        self.reads = 0
        self.unresolved = 0

    def __call__(self, asked):
        name = f"offset_{self.count}"
        self.count += 1
        levels = {seed: asked.get(seed, 0.0) for seed in self.copies}
        text, saves = seeded_deck(self.env["header"], self.env["netlist"], self.copies,
                                  self.replay, levels, self.common, f"{name}.raw",
                                  self.nodeset)
        try:
            spice.run(text, self.env["folder"], name)
            waves = frontend.read_transient(self.env["folder"], name, STOP, saves)
        except (spice.SpiceError, frontend.FrontEndError) as error:
            raise bench.BenchError(f"run {name} of seeds {min(levels)} to {max(levels)} "
                                   f"failed: {error}") from None

        # A seed that has not resolved by the read keeps its held 0
        t = waves["time"]
        read = offset.clock_edge(t, waves["v(clk)"], self.env["vdd"], 0.0) + READ_AFTER
        decisions = {}
        for seed in asked:
            decisions[seed] = offset.split(t, waves[f"v(outp_{seed})"],
                                           waves[f"v(outn_{seed})"], read) > 0
            regenerated = offset.split(t, waves[f"v(xdut_{seed}.setb)"],
                                       waves[f"v(xdut_{seed}.resetb)"], read)
            self.reads += 1
            self.unresolved += abs(regenerated) < self.env["vdd"] / 2
        return decisions


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    env = bench.environment("sampler_mc")

    # input common mode
    common, split = la_common_mode(env)
    print(f"every sampler input sits at the LA's output common mode, "
          f"{(env['vdd'] - common) * 1e3:.1f} mV below vdd, from one operating point of rx_term, "
          f"bias, CTLE, LA and four samplers with the pads at rest (outputs {split * 1e3:+.4f} mV "
          f"apart)")
    bench.figure("la_common_mode_v", common)

    # reference clock
    text = reference_deck(env["header"], env["netlist"], common, "reference.raw")
    try:
        spice.run(text, env["folder"], "reference")
        reference = frontend.read_transient(env["folder"], "reference", REFERENCE_STOP,
                                            ["v(clk)", "v(clkb)"])
    except (spice.SpiceError, frontend.FrontEndError) as error:
        raise bench.BenchError(f"reference run failed: {error}") from None
    replay = replay_sources(reference, env["vdd"])
    print("clk and clkb are replayed into every seed from one run of the unseeded sampler "
          "bench: ring source, clk_buf pair and the lane's clock load")

    # seeded copies
    netlist = pathlib.Path(env["netlist"]).read_text()
    copies = {seed: mismatch.seeded(netlist, "sampler", seed, sigma=SIGMA_VT)[0]
              for seed in SEEDS}
    print(f"{len(SEEDS)} seeds with delvtrand of {SIGMA_VT * 1e3:g} mV/sqrt(nfin) sigma on every "
          f"FinFET of the sampler under test; its retiming latch, spare samplers and clock "
          f"path are unseeded")

    # bisection
    runner = Runner(env, copies, replay, seed_nodeset(reference, SEEDS), common)
    offsets, resolution = offset.bisect(runner, SEEDS, *BRACKET, STEPS)
    mean, sigma, worst, worst_offset = offset.summary(offsets)

    for seed in SEEDS:
        print(f"seed {seed:2d}: {offsets[seed] * 1e3:+8.3f} mV")
    print(f"{runner.count} runs, bisection from {BRACKET[0] * 1e3:+g} to {BRACKET[1] * 1e3:+g} mV "
          f"in {STEPS} steps to a {resolution * 1e3:.4f} mV bracket; decision read "
          f"{READ_AFTER * 1e12:g} ps after the clock edge, {runner.unresolved} of "
          f"{runner.reads} reads with setb and resetb not yet split by vdd/2")
    print(f"offset_mean_mv = {mean * 1e3:.4g}")
    print(f"worst seed {worst} at {worst_offset * 1e3:+.3f} mV")
    print(f"offset_sigma_mv = {sigma * 1e3:.4g}", flush=True)


if __name__ == "__main__":
    bench.run(main, "sampler_mc")
