# ==============================================================================
# vaskor/lane.py   Transistor lane decks, alignment and comparison
# ==============================================================================
import math
import pathlib

import numpy

from vaskor import bench, driver, measure, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Lane settings
# ------------------------------------------------------------------------------
UI             = driver.BIT_PERIOD
# Bits sent before the compared ones. PRBS7's longest run is 7, so the first
# compared bit follows at least one whole run after the lead-in's ones. With
# 8, the five-corner runs of commit 874e2b5, cut at the shorter stop, gave
# 0 errors and the same pull-in within 0.015 UI as with 32 (design failure 5.3).
SETTLE_BITS    = 8
COMPARED_BITS  = 127
TRAILING_BITS  = 2
SENT_BITS      = SETTLE_BITS + COMPARED_BITS + TRAILING_BITS
LATENCY_UI     = 11
WORD_UI        = 8
PROP_LEAD_UI   = 1
PROP_SETTLE_UI = 2
START_OFFSET   = {"long": -0.1, "short": +0.1}
PULL_IN_MIN    = 0.05
START_EDGES    = 3
END_WINDOW_UI  = 32
EARLIEST       = 0.5e-9
LEAD_IN_START  = 5e-12
LOGIC_LOAD     = "1.7f"          # with wire_cap, the routed logic's largest input
PARENTS        = ("ctle", "la", "alexander_pd", "demux_2to8", "divider", "ring",
                  "clock", "vaskor_rx")

# A 1.5 ps step moved the locked phase of the long channel by 0.011 UI at tt,
# and 2 ps stopped in the long channel's ladder, so the lane keeps 1 ps.
MAX_STEP       = "1p"

OUTPUTS = [f"data{i}" for i in range(8)] + [f"edge{i}" for i in range(8)] + ["ck_hw"]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def includes(env, channel=None):
    lines = [f".include {env['header']}", f".include {env['netlist']}"]
    lines += [f".include {ROOT / 'circuits' / (parent + '.sp')}" for parent in PARENTS]
    if channel:
        lines.append(f".include {ROOT / 'benches' / 'channels' / ('channel_' + channel + '.sp')}")
    return lines


def receiver_lines(band, dac, long_mode):
    bands = ["hi" if band >> bit & 1 else "0" for bit in range(3)]
    dacs = ["hi" if dac >> bit & 1 else "0" for bit in range(8)]
    ports = (["padp", "padn", "vtt", "ibias", "hi" if long_mode else "0", "prop_en", "hi"]
             + bands + dacs + OUTPUTS + ["vdd", "0"])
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


def prop_enable(t_source, delay_ui):
    """prop_en source: high at the operating point, low while the line is idle,
    and high again PROP_LEAD_UI before the pattern reaches the samplers.

    The lead-in's ones reach the samplers only after the channel's delay, and
    until then the samplers decide on an idle line. Their votes moved the
    ring by up to 3.7 ps before the data came, in either direction and by an
    amount that changed with the solver, so the proportional path waits for
    the ones. It is high at the operating point because KLU found no
    operating point at ss_cold with the proportional legs off.
    """
    t_source = _finite(t_source, "t_source")
    delay_ui = _finite(delay_ui, "delay_ui")
    ramp = driver.RAMP_TIME
    rise = t_source + (delay_ui - PROP_LEAD_UI) * UI
    ones = LEAD_IN_START + (delay_ui + PROP_SETTLE_UI) * UI
    if not rise >= ones:
        raise ValueError(f"prop_en would rise at {rise * 1e12:.1f} ps, before the lead-in has "
                         f"reached the samplers for {PROP_SETTLE_UI} UI at {ones * 1e12:.1f} ps")
    return [f"vprop prop_en 0 pwl(0 {{vdd}} {ramp * 1e12:.1f}p 0 {rise * 1e12:.1f}p 0 "
            f"{(rise + ramp) * 1e12:.1f}p {{vdd}})"]


def transient(tstop, saves, raw, solver="klu"):
    # rshunt: decks that hold the demultiplexers find no operating point at
    # -20 C without it.
    return [
        f".options rshunt=1e9 {solver}",
        ".control",
        "set num_threads=1",
        f"save {' '.join(saves)}",
        f"tran 1p {tstop * 1e12:.1f}p 0 {MAX_STEP}",
        f"write {raw} {' '.join(saves)}",
        ".endc",
        ".end",
    ]


def simulate(lines, tstop, saves, folder, name):
    """Run a lane deck under KLU, or under Sparse where KLU finds no operating point.

    KLU takes about a tenth less CPU on the lane deck. It can miss an
    operating point that Sparse finds, and with prop_en low until the data
    comes both give the same clock to 0.05 ps. Returns the solver used.
    """
    for solver in ("klu", "sparse"):
        try:
            spice.run("\n".join(lines + transient(tstop, saves, f"{name}.raw", solver)),
                      folder, name)
            return solver
        except spice.SpiceError:
            log = pathlib.Path(folder) / f"{name}.log"
            text = log.read_text(errors="replace") if log.exists() else ""
            if solver != "klu" or "op failed" not in text.lower():
                raise
            print(f"{name}: no operating point under KLU, so the run is repeated under Sparse")


def read_whole(path, tstop):
    """The raw file's vectors, refused unless the run reached its stop time."""
    waves = spice.read_raw(path)
    end = float(waves["time"][-1])
    if end < tstop - 2e-12:
        raise spice.SpiceError(f"{path} ends at {end * 1e9:.4f} ns of {tstop * 1e9:.4f} ns")
    return waves


# ------------------------------------------------------------------------------
# Alignment and phase
# ------------------------------------------------------------------------------
# The model's phase axis puts bit k's data decision at position k + phase,
# which is the time t_source + (k + phase + delay_ui) UI at the sampler input.
# A sampler decides aperture after its clock's rising crossing.
def _finite(value, name):
    return measure.number(value, name, error=ValueError)


def align_source(edges, phase, aperture, delay_ui, earliest):
    """Source time in [earliest, earliest + UI) that puts the data decisions at phase.

    The ci edge that meets the first bits is the reference, so a ring that is
    a little off frequency has drifted least there.
    """
    edges = numpy.asarray(edges, dtype=float)
    phase = _finite(phase, "phase")
    aperture = _finite(aperture, "aperture")
    delay_ui = _finite(delay_ui, "delay_ui")
    earliest = _finite(earliest, "earliest")
    arrival = earliest + delay_ui * UI
    following = edges[edges >= arrival]
    if following.size == 0 or not numpy.all(numpy.isfinite(edges)):
        raise ValueError(f"no clock edge at or after the data's arrival at {arrival * 1e9:.3f} ns")
    decision = following[0] + aperture
    shift = math.floor((decision - earliest) / UI - phase - delay_ui)
    return decision - (shift + phase + delay_ui) * UI


def phase_track(edges, t_source, lock, aperture, delay_ui):
    """Data decision phase at each clock edge less the lock phase, wrapped to ±0.5 UI."""
    edges = numpy.asarray(edges, dtype=float)
    values = [_finite(value, name) for value, name in
              ((t_source, "t_source"), (lock, "lock"), (aperture, "aperture"),
               (delay_ui, "delay_ui"))]
    if edges.size == 0 or not numpy.all(numpy.isfinite(edges)):
        raise ValueError("the phase track needs finite clock edges")
    t_source, lock, aperture, delay_ui = values
    error = (edges + aperture - t_source) / UI - delay_ui - lock
    return error - numpy.round(error)


def pull_in(track, times, arrival, data_end, channel):
    """Phase at the start and over the last END_WINDOW_UI of data, and the move towards lock."""
    track = numpy.asarray(track, dtype=float)
    times = numpy.asarray(times, dtype=float)
    first = track[times >= arrival][:START_EDGES]
    last = track[(times >= data_end - END_WINDOW_UI * UI) & (times < data_end)]
    if first.size < START_EDGES or last.size < END_WINDOW_UI // 4:
        raise ValueError(f"{first.size} clock edges at the start and {last.size} in the last "
                         f"{END_WINDOW_UI} UI of data")
    start, end = float(first.mean()), float(last.mean())
    moved = end - start if START_OFFSET[channel] < 0 else start - end
    return start, end, moved


def clock_drift(edges, loaded_edges, arrival):
    """Lane ci edge less the loaded run's, at the last edge before arrival."""
    edges = numpy.asarray(edges, dtype=float)
    loaded_edges = numpy.asarray(loaded_edges, dtype=float)
    arrival = _finite(arrival, "arrival")
    count = min(numpy.count_nonzero(edges < arrival), numpy.count_nonzero(loaded_edges < arrival))
    if count == 0 or not (numpy.all(numpy.isfinite(edges))
                          and numpy.all(numpy.isfinite(loaded_edges))):
        raise ValueError(f"no finite ci edge before the data's arrival at "
                         f"{arrival * 1e9:.3f} ns in both runs")
    return float(edges[count - 1] - loaded_edges[count - 1])


def lead_in(t_source):
    # Steady ones from the start, because an idle line leaves the samplers
    # metastable and their votes would move the ring's phase before the
    # pattern arrives.
    if not t_source >= LEAD_IN_START:
        raise ValueError(f"the source starts at {t_source:g} s, before the lead-in at "
                         f"{LEAD_IN_START:g} s")
    count = int((t_source - LEAD_IN_START) / UI)
    return count, t_source - count * UI


def sample_words(t, waves, vdd):
    clock = waves["v(ck_hw)"]
    rising = measure.crossings(t, clock, vdd / 2, "rise")
    period = numpy.diff(rising).mean()
    times = rising - 0.1 * period
    times = times[(times > t[0]) & (times < t[-1])]
    data = numpy.stack([measure.sample(t, waves[f"v(data{i})"], times, vdd / 2)
                        for i in range(8)], 1)
    edge = numpy.stack([measure.sample(t, waves[f"v(edge{i})"], times, vdd / 2)
                        for i in range(8)], 1)
    return times, data.reshape(-1), edge.reshape(-1)


# ------------------------------------------------------------------------------
# Lane run and comparison
# ------------------------------------------------------------------------------
def run(env, channel, band, dac, bits, t_source, lock, aperture, delay_ui, initial,
        loaded_edges):
    """One transistor lane run; returns its errors, bits, phases, energy and CPU."""
    name = f"lane_{channel}"
    # The last bit of a word left the demultiplexers at most 10.3 UI after
    # its slot at the source in the five-corner whole run. One word more
    # covers the last compared bit at any place in its word.
    tstop = t_source + (SETTLE_BITS + COMPARED_BITS + LATENCY_UI + WORD_UI) * UI
    count, start = lead_in(t_source)
    lines = [f"vaskor lane {channel}"] + includes(env, channel)
    lines += driver.driver_lines([1] * count + list(bits), start_delay=start,
                                 outputs=("txp", "txn"))
    lines += [f"xchannel txp txn padp padn 0 channel_{channel}"]
    lines += receiver_lines(band, dac, long_mode=channel == "long")
    lines += prop_enable(t_source, delay_ui)
    lines += initial
    saves = ([f"v({node})" for node in OUTPUTS]
             + ["v(xrx.ci)", "v(xrx.ctlep)", "v(xrx.ctlen)", "v(xrx.lap)", "v(xrx.lan)",
                "i(vdd)"])

    before = bench.cpu_seconds()
    solver = simulate(lines, tstop, saves, env["folder"], name)
    cpu = bench.cpu_seconds() - before
    waves = read_whole(env["folder"] / f"{name}.raw", tstop)
    t = waves["time"]
    times, data, edge = sample_words(t, waves, env["vdd"])

    # data and edge words against the bits sent
    sent = numpy.array(bits[SETTLE_BITS:SETTLE_BITS + COMPARED_BITS])
    errors, compared, delay = measure.compare_bits(sent, data, max_delay=data.size - COMPARED_BITS)
    if delay < 1:
        raise bench.BenchError(f"{channel}: no edge bit before the first compared bit")
    window = numpy.array(bits[SETTLE_BITS - 1:SETTLE_BITS + COMPARED_BITS])
    edge_errors = measure.edge_violations(window, edge[delay - 1:delay - 1 + COMPARED_BITS])

    # phase at the start and while data is still present at the end
    ci_edges = measure.crossings(t, waves["v(xrx.ci)"], env["vdd"] / 2, "rise")
    track = phase_track(ci_edges, t_source, lock, aperture, delay_ui)
    arrival = t_source + (delay_ui + 1) * UI - aperture
    data_end = t_source + (len(bits) + delay_ui) * UI - aperture
    start_phase, end_phase, moved = pull_in(track, ci_edges, arrival, data_end, channel)
    drift = clock_drift(ci_edges, loaded_edges, t_source + delay_ui * UI)

    # latency of the demultiplexers: last compared bit's word against its source time
    word_time = numpy.diff(times).mean()
    last = SETTLE_BITS + COMPARED_BITS - 1
    last_word = times[(delay + COMPARED_BITS - 1) // 8]
    latency = (last_word - t_source) / UI - last
    t_start = times[delay // 8] - word_time
    energy = measure.energy_pj_per_bit(t, waves["i(vdd)"], env["vdd"], t_start, last_word, 1 / UI)

    numpy.savez(env["folder"] / f"{name}.npz", t=t,
                ctle=waves["v(xrx.ctlep)"] - waves["v(xrx.ctlen)"],
                la=waves["v(xrx.lap)"] - waves["v(xrx.lan)"], ui=UI, t_source=t_source,
                bits=numpy.array(bits), track=track, edges=ci_edges)
    print(f"{channel}: {compared} bits compared at a delay of {delay} bits, {errors} data errors, "
          f"{edge_errors} edge errors, sampling phase {start_phase:+.3f} -> {end_phase:+.3f} UI "
          f"from the model's lock (pull-in {moved:+.3f} UI), last compared bit out "
          f"{latency:.1f} UI after it was sent, {cpu:.0f} CPU s for {tstop / UI:.0f} UI under "
          f"{'KLU' if solver == 'klu' else 'Sparse'}")
    print(f"{channel}: the last ci edge before the data reached the samplers came "
          f"{drift * 1e12:+.2f} ps from the loaded clock run's")
    return {
        "errors": errors + edge_errors + (0 if moved >= PULL_IN_MIN else 1),
        "bits": compared,
        "pull_in": moved,
        "phase_offset": end_phase,
        "energy": energy,
        "latency_ui": latency,
        "cpu": cpu,
        "uis": tstop / UI,
    }
