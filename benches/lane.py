#!/usr/bin/env python3
# ==============================================================================
# lane.py   Transistor lane: PRBS7 through channel and receiver
# ==============================================================================
import math
import os
import pathlib
import resource
import sys

import numpy

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT))

from vaskor import bench, driver, measure, ring, spice  # noqa: E402

# ------------------------------------------------------------------------------
# Lane settings
# ------------------------------------------------------------------------------
UI             = driver.BIT_PERIOD
RING_TARGET    = 0.5 / UI
SETTLE_BITS    = 32
COMPARED_BITS  = 127
SENT_BITS      = SETTLE_BITS + COMPARED_BITS + 8
LATENCY_UI     = 40
START_OFFSET   = {"long": -0.1, "short": +0.1}
PULL_IN_MIN    = 0.05
FRONT_BITS     = 80
LEAD_IN_START  = 5e-12
LOGIC_LOAD     = "0.3f"
PARENTS        = ("ctle", "la", "alexander_pd", "demux_2to8", "divider", "ring",
                  "clock", "vaskor_rx")
CODE_PASSES    = 3

BEHAVIOURAL = set(filter(None, os.environ.get("VASKOR_BEHAVIOURAL", "").split(",")))
BEHAVIOURAL_CLOCK_PHASE = 200e-12 + 10e-12

OUTPUTS = [f"data{i}" for i in range(8)] + [f"edge{i}" for i in range(8)] + ["ck_hw"]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def includes(env, channel=None):
    lines = [f".include {env['header']}", f".include {env['netlist']}"]
    for parent in PARENTS:
        if parent in ("ring", "clock") and "clock" in BEHAVIOURAL:
            if parent == "clock":
                lines.append(f".include {ROOT / 'benches' / 'behavioural' / 'clock.sp'}")
            continue
        lines.append(f".include {ROOT / 'circuits' / (parent + '.sp')}")
    if channel:
        lines.append(f".include {ROOT / 'benches' / 'channels' / ('channel_' + channel + '.sp')}")
    return lines


def code_nodes(band, dac):
    bands = ["hi" if band >> bit & 1 else "0" for bit in range(3)]
    dacs = ["hi" if dac >> bit & 1 else "0" for bit in range(8)]
    return bands, dacs


def receiver_lines(band, dac, long_mode, prop_en=True):
    bands, dacs = code_nodes(band, dac)
    long_node = "hi" if long_mode else "0"
    prop_node = "hi" if prop_en else "0"
    ports = (["padp", "padn", "vtt", "ibias", long_node, prop_node, "hi"] + bands + dacs
             + OUTPUTS + ["vdd", "0"])
    lines = [
        "* supplies, bias reference and static control levels",
        "vdd  vdd  0 {vdd}",
        "vtt  vtt  0 {vdd}",
        "vhi  hi   0 {vdd}",
        "vref ref  0 {vdd}",
        "iref ref ibias dc 50u",
        "",
        "* receiver",
        "xrx " + " ".join(ports) + " vaskor_rx",
        "",
        "* wire loads of the receiver's pins and the logic's input load",
    ]
    for node in ["padp", "padn", "ibias"] + OUTPUTS:
        lines.append(f"cw_{node} {node} 0 {{wire_cap}}")
    for node in OUTPUTS:
        lines.append(f"cl_{node} {node} 0 {LOGIC_LOAD}")
    return lines


def transient(tstop, saves, raw):
    # rshunt: decks that hold the demultiplexers find no operating point at
    # -20 C without it.
    return [
        ".options rshunt=1e9",
        ".control",
        "set num_threads=1",
        f"save {' '.join(saves)}",
        f"tran 1p {tstop * 1e12:.1f}p 0 1p",
        f"write {raw} {' '.join(saves)}",
        ".endc",
        ".end",
    ]


# ------------------------------------------------------------------------------
# Clock run: the whole receiver with steady data, for frequency and phase
# ------------------------------------------------------------------------------
def clock_run(env, band, dac, name, periods=14):
    tstop = ring.SETTLE_TIME + periods / RING_TARGET
    lines = [f"vaskor clock run band {band} dac {dac}"] + includes(env, "short")
    lines += driver.driver_lines([1], start_delay=LEAD_IN_START, outputs=("txp", "txn"))
    lines += ["xchannel txp txn padp padn 0 channel_short"]
    lines += receiver_lines(band, dac, long_mode=True)
    lines += ring_ic()
    saves = ["v(xrx.ci)", "v(xrx.cq)"]
    lines += transient(tstop, saves, f"{name}.raw")
    spice.run("\n".join(lines), env["folder"], name)
    waves = spice.read_raw(env["folder"] / f"{name}.raw")
    t, ci = waves["time"], waves["v(xrx.ci)"]
    late = t > ring.SETTLE_TIME
    frequency = measure.frequency(t[late], ci[late], env["vdd"] / 2)
    edges = measure.crossings(t, ci, env["vdd"] / 2, "rise")
    return frequency, edges


def ring_ic():
    # Only the ring's own nodes and the clock buffers' coupled inputs are set,
    # and without uic, so that the bias, front end and coupling capacitors start
    # from their operating point. The buffers are AC-coupled, so at DC all four
    # clocks would sit at one level, where the divider has no operating point.
    if "clock" in BEHAVIOURAL:
        return []
    nodes = {node: value for node, value in ring.NORMAL_START.items() if node not in ring.BIAS_START}
    nodes.update({"xbi.g1": 0.0, "xbib.g1": 1.0, "xbq.g1": 0.0, "xbqb.g1": 1.0})
    return [".ic " + " ".join(f"v(xrx.xclock.{node})={{{value:g}*vdd}}"
                              for node, value in nodes.items())]


def settle_time():
    return 0.4e-9 if "clock" in BEHAVIOURAL else ring.SETTLE_TIME


def lane_codes(env):
    if "clock" in BEHAVIOURAL:
        edges = BEHAVIOURAL_CLOCK_PHASE + numpy.arange(40) / RING_TARGET
        print("behavioural clock: ideal four-phase sources at 4.25 GHz, NOT a signed-off run")
        return 0, 0, RING_TARGET, edges
    band, dac, ring_freq = ring.find_codes(env["header"], env["netlist"], env["folder"] / "ring",
                                           RING_TARGET)
    print(f"codes: band {band}, dac {dac} from a ring-only sweep at {ring_freq / 1e9:.4f} GHz")

    # Secant steps on the whole receiver, because its clock load differs from
    # the ring-only sweep's.
    tried = {}
    for attempt in range(CODE_PASSES):
        frequency, edges = clock_run(env, band, dac, f"clock{attempt}")
        tried[dac] = (frequency, edges)
        print(f"clock run {attempt}: band {band} dac {dac} {frequency / 1e9:.5f} GHz "
              f"with the full clock load")
        error_counts = (frequency / RING_TARGET - 1) * 1e6 / (ring.COUNT * 1e6)
        if abs(error_counts) < 0.5:
            break
        if len(tried) == 1:
            new = dac + (8 if frequency < RING_TARGET else -8)
        else:
            nearest = sorted(tried.items(), key=lambda item: abs(item[1][0] - RING_TARGET))
            (c1, (f1, _)), (c2, (f2, _)) = nearest[:2]
            if f1 == f2:
                break
            new = round(c1 + (RING_TARGET - f1) * (c2 - c1) / (f2 - f1))
        new = min(ring.CODES - 1, max(0, new))
        if new in tried:
            break
        dac = new

    dac = min(tried, key=lambda code: abs(tried[code][0] - RING_TARGET))
    frequency, edges = tried[dac]
    print(f"codes used: band {band}, dac {dac}, {frequency / 1e9:.5f} GHz "
          f"({(frequency / RING_TARGET - 1) * 1e6:+.0f} ppm)")
    return band, dac, frequency, edges


# ------------------------------------------------------------------------------
# Front-end run: where the data crosses at the samplers
# ------------------------------------------------------------------------------
def front_end_run(env, channel, long_mode, bits, t_source):
    name = f"front_{channel}"
    tstop = t_source + (len(bits) + 6) * UI
    lines = [f"vaskor front end {channel}"] + includes(env, channel)
    lines += driver.driver_lines(bits, start_delay=t_source, outputs=("txp", "txn"))
    lines += [f"xchannel txp txn padp padn 0 channel_{channel}"]
    lines += [
        "vdd  vdd  0 {vdd}",
        "vtt  vtt  0 {vdd}",
        "vhi  hi   0 {vdd}",
        "vref ref  0 {vdd}",
        "iref ref ibias dc 50u",
        "xterm padp padn vtt 0 rx_term",
        "xbias ibias hi nbias_ctle nbias_la nref vdd 0 bias",
        f"xctle padp padn ctlep ctlen {'hi' if long_mode else '0'} nbias_ctle vdd 0 ctle",
        "xla ctlep ctlen lap lan nbias_la vdd 0 la",
        "* sampler load with the clocks held in reset",
        "xpd lap lan 0 hi 0 hi 0 d0 e0 d1 e1 up0 dn0 up1 dn1 vdd 0 alexander_pd",
        "rnref nref 0 1meg",
    ]
    for node in ("padp", "padn", "ctlep", "ctlen", "lap", "lan", "nbias_ctle", "nbias_la", "nref"):
        lines.append(f"cw_{node} {node} 0 {{wire_cap}}")
    saves = ["v(ctlep)", "v(ctlen)", "v(lap)", "v(lan)"]
    lines += transient(tstop, saves, f"{name}.raw")
    spice.run("\n".join(lines), env["folder"], name)
    waves = spice.read_raw(env["folder"] / f"{name}.raw")
    t = waves["time"]
    ctle = waves["v(ctlep)"] - waves["v(ctlen)"]
    la = waves["v(lap)"] - waves["v(lan)"]

    height, phase, delay = measure.eye_height(t, la, UI, bits, t_source, max_delay=8,
                                              min_bits=len(bits) - 12)
    crossings = measure.crossings(t, la, 0.0, "both")
    crossings = crossings[crossings > t_source + (delay + 4) * UI]
    angles = 2 * math.pi * ((crossings - t_source) / UI)
    crossing_phase = (math.atan2(numpy.sin(angles).mean(), numpy.cos(angles).mean())
                      / (2 * math.pi)) % 1.0
    lock = crossing_phase + 0.5
    print(f"{channel}: front-end eye {height * 1e3:.1f} mVppd at the LA output, "
          f"crossings at {crossing_phase:.3f} UI, lock phase {lock % 1:.3f} UI, "
          f"latency {delay} UI")
    numpy.savez(env["folder"] / f"{name}.npz", t=t, ctle=ctle, la=la, ui=UI, t_source=t_source,
                delay=delay, bits=numpy.array(bits))
    return lock, delay


# ------------------------------------------------------------------------------
# Lane run and comparison
# ------------------------------------------------------------------------------
def align_source(edges, lock, offset, earliest):
    # D0 samples on ci rising, so the source is shifted until a ci edge meets the
    # lock phase of some bit, plus the planned start offset.
    period = numpy.diff(edges[-6:]).mean()
    reference = edges[-1]
    target = lock + offset
    first = reference - math.ceil((reference - earliest) / period) * period
    shift = (first - earliest) / UI - target
    t_source = earliest + (shift - math.floor(shift)) * UI
    return t_source


def sample_words(t, waves, vdd):
    clock = waves["v(ck_hw)"]
    rising = measure.crossings(t, clock, vdd / 2, "rise")
    period = numpy.diff(rising).mean()
    times = rising - 0.1 * period
    times = times[(times > t[0]) & (times < t[-1])]
    data = numpy.stack([measure.sample(t, waves[f"v(data{i})"], times, vdd / 2) for i in range(8)], 1)
    edge = numpy.stack([measure.sample(t, waves[f"v(edge{i})"], times, vdd / 2) for i in range(8)], 1)
    return times, data.reshape(-1), edge.reshape(-1)


def phase_track(edges, t_source, lock):
    edges = numpy.asarray(edges, dtype=float)
    if edges.size == 0 or not numpy.all(numpy.isfinite(edges)) or not math.isfinite(lock) \
            or not math.isfinite(t_source):
        raise ValueError("the phase track needs clock edges and a finite lock phase")
    error = (edges - t_source) / UI - lock
    return error - numpy.round(error)


def lead_in(t_source):
    # Steady ones from the start, as in the clock run, because an idle line
    # leaves the samplers metastable and their votes would move the ring's
    # phase before the pattern arrives.
    if not t_source >= LEAD_IN_START:
        raise ValueError(f"the source starts at {t_source:g} s, before the lead-in at {LEAD_IN_START:g} s")
    count = int((t_source - LEAD_IN_START) / UI)
    return count, t_source - count * UI


def lane_run(env, channel, long_mode, band, dac, bits, t_source, lock, front_delay):
    name = f"lane_{channel}"
    tstop = t_source + (len(bits) + LATENCY_UI) * UI
    lines = [f"vaskor lane {channel}"] + includes(env, channel)
    count, start = lead_in(t_source)
    lines += driver.driver_lines([1] * count + bits, start_delay=start, outputs=("txp", "txn"))
    lines += [f"xchannel txp txn padp padn 0 channel_{channel}"]
    lines += receiver_lines(band, dac, long_mode)
    lines += ring_ic()
    saves = ([f"v({node})" for node in OUTPUTS]
             + ["v(xrx.ci)", "v(xrx.ctlep)", "v(xrx.ctlen)", "v(xrx.lap)", "v(xrx.lan)", "i(vdd)"])
    lines += transient(tstop, saves, f"{name}.raw")

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run("\n".join(lines), env["folder"], name)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    waves = spice.read_raw(env["folder"] / f"{name}.raw")
    t = waves["time"]
    times, data, edge = sample_words(t, waves, env["vdd"])

    sent = numpy.array(bits[SETTLE_BITS:SETTLE_BITS + COMPARED_BITS])
    errors, compared, delay = measure.compare_bits(sent, data, max_delay=data.size - COMPARED_BITS)
    window = numpy.array(bits[SETTLE_BITS - 1:SETTLE_BITS + COMPARED_BITS])
    edge_window = edge[delay - 1:delay - 1 + COMPARED_BITS]
    edge_errors = measure.edge_violations(window, edge_window) if delay >= 1 else None
    if edge_errors is None:
        raise bench.BenchError(f"{channel}: no edge bit before the first compared bit")

    ci_edges = measure.crossings(t, waves["v(xrx.ci)"], env["vdd"] / 2, "rise")
    arrive = t_source + (front_delay + 1) * UI
    track = phase_track(ci_edges[ci_edges > arrive], t_source, lock)
    start = track[:3].mean()
    end = track[-16:].mean()
    pull_in = (end - start) if START_OFFSET[channel] < 0 else (start - end)

    word_time = numpy.diff(times).mean()
    t_start = times[delay // 8] - word_time
    t_stop = times[(delay + COMPARED_BITS - 1) // 8]
    energy = measure.energy_pj_per_bit(t, waves["i(vdd)"], env["vdd"], t_start, t_stop, 1 / UI)

    numpy.savez(env["folder"] / f"{name}.npz", t=t,
                ctle=waves["v(xrx.ctlep)"] - waves["v(xrx.ctlen)"],
                la=waves["v(xrx.lap)"] - waves["v(xrx.lan)"], ui=UI, t_source=t_source,
                bits=numpy.array(bits), track=track)
    print(f"{channel}: {compared} bits compared at a delay of {delay} bits, {errors} data errors, "
          f"{edge_errors} edge errors, sampling phase {start:+.3f} -> {end:+.3f} UI "
          f"(pull-in {pull_in:+.3f} UI), {cpu:.0f} CPU s for {tstop / UI:.0f} UI")
    return {
        "errors": errors + edge_errors + (0 if pull_in >= PULL_IN_MIN else 1),
        "bits": compared,
        "pull_in": pull_in,
        "energy": energy,
        "cpu_per_bit": cpu / (tstop / UI),
    }


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    env = bench.environment("lane")
    env["folder"].mkdir(parents=True, exist_ok=True)
    print(f"lane at {env['corner']}: the logic and the model are not built yet, so the band and "
          f"DAC codes come from a ring-only sweep at this corner and the sampling phase from "
          f"the front end's own PRBS response")

    band, dac, frequency, edges = lane_codes(env)
    bits = driver.prbs7(SENT_BITS)
    results = {}
    for channel, long_mode in (("long", True), ("short", False)):
        earliest = settle_time()
        lock, front_delay = front_end_run(env, channel, long_mode, bits[:FRONT_BITS], earliest)
        t_source = align_source(edges, lock, START_OFFSET[channel], earliest)
        print(f"{channel}: data source delayed to {t_source * 1e12:.1f} ps so that sampling "
              f"starts {START_OFFSET[channel]:+.2f} UI from the lock phase")
        results[channel] = lane_run(env, channel, long_mode, band, dac, bits, t_source, lock,
                                    front_delay)

    print(f"errors_long = {results['long']['errors']}")
    print(f"bits_long = {results['long']['bits']}")
    print(f"errors_short = {results['short']['errors']}")
    print(f"bits_short = {results['short']['bits']}")
    print(f"pull_in_long_ui = {results['long']['pull_in']:.4f}")
    print(f"pull_in_short_ui = {results['short']['pull_in']:.4f}")
    print(f"cpu_s_per_bit = {results['long']['cpu_per_bit']:.3f}")
    if env["corner"] == "tt":
        print(f"energy_pj_per_bit = {results['long']['energy']:.4f}")


if __name__ == "__main__":
    bench.run(main, "lane")
