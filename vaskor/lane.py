# ==============================================================================
# vaskor/lane.py   Transistor lane decks, alignment and comparison
# ==============================================================================
import json
import math
import pathlib

import numpy

from vaskor import bench, driver, measure, ring, spice
from vaskor.dac import DAC_NETS

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Lane settings
# ------------------------------------------------------------------------------
UI             = driver.BIT_PERIOD
HALF_RATE_HZ   = 0.5 / UI
# Bits sent before the compared ones. PRBS7's longest run is 7, so the first
# compared bit follows at least one whole run after the lead-in's ones.
SETTLE_BITS    = 32
COMPARED_BITS  = 127
TRAILING_BITS  = 2
SENT_BITS      = SETTLE_BITS + COMPARED_BITS + TRAILING_BITS
LATENCY_UI     = 11
WORD_UI        = 8
PROP_LEAD_UI   = 1
PROP_SETTLE_UI = 2
START_UI       = 0.1
PULL_IN_MIN    = 0.05
START_EDGES    = 3
END_WINDOW_UI  = 32
EARLIEST       = 0.5e-9
LEAD_IN_START  = 5e-12
LOGIC_LOAD     = "1.7f"          # with wire_cap, the routed logic's largest input
PARENTS        = ("ctle", "la", "alexander_pd", "demux_2to8", "divider", "ring",
                  "clock", "vaskor_rx")
PRINT_STEP     = 1e-12

# Maximum transient step by corner, from make lane_step on the 868-FinFET
# receiver (schematic, record in doc/lane_step.rst). At 2 ps every deck ran to
# its stop with the compared bits identical to the 1 ps run's. The short
# channel's settled phase moved 0.011 to 0.017 UI at ss_hot, ff_hot and
# ff_cold, over the 0.01 UI allowed, so those corners keep 1 ps.
MAX_STEP = {
    "tt":      2e-12,
    "ss_hot":  1e-12,
    "ss_cold": 2e-12,
    "ff_hot":  1e-12,
    "ff_cold": 1e-12,
}

CHANNELS = ("long", "short")
OUTPUTS  = [f"data{i}" for i in range(8)] + [f"edge{i}" for i in range(8)] + ["ck_hw"]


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
    levels = ring.code_levels(band, dac)
    controls = [f"band{bit}" for bit in range(3)] + DAC_NETS
    ports = (["padp", "padn", "vtt", "ibias", "hi" if long_mode else "0", "prop_en", "hi"]
             + ["hi" if levels[net] else "0" for net in controls] + OUTPUTS + ["vdd", "0"])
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


def max_step(corner):
    """The lane's maximum transient step at a corner, in seconds."""
    if corner not in MAX_STEP:
        raise ValueError(f"the lane has no maximum step for corner {corner!r}; the table "
                         f"holds {', '.join(MAX_STEP)}")
    return MAX_STEP[corner]


def picoseconds(seconds):
    return f"{seconds * 1e12:g}p"


def transient(tstop, saves, raw, solver="klu", step=1e-12):
    # rshunt: decks that hold the demultiplexers find no operating point at
    # -20 C without it.
    return [
        f".options rshunt=1e9 {solver}",
        ".control",
        "set num_threads=1",
        f"save {' '.join(saves)}",
        f"tran {picoseconds(PRINT_STEP)} {tstop * 1e12:.1f}p 0 {picoseconds(step)}",
        spice.RUSAGE_COMMAND,
        f"write {raw} {' '.join(saves)}",
        ".endc",
        ".end",
    ]


def simulate(lines, tstop, saves, folder, name, step=1e-12):
    """Run a lane deck under KLU, or under Sparse where KLU finds no operating point.

    KLU takes about a tenth less CPU on the lane deck. It can miss an
    operating point that Sparse finds, and with prop_en low until the data
    comes both give the same clock to 0.05 ps. Returns the solver used and
    the log.
    """
    for solver in ("klu", "sparse"):
        try:
            log = spice.run("\n".join(lines + transient(tstop, saves, f"{name}.raw", solver,
                                                        step)), folder, name)
            return solver, log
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


def pull_in(track, times, arrival, data_end, offset):
    """Phase at the start and over the last END_WINDOW_UI of data, and the move towards
    lock from the side of the start offset."""
    offset = _finite(offset, "offset")
    if offset == 0:
        raise ValueError("the start offset has no side")
    track = numpy.asarray(track, dtype=float)
    times = numpy.asarray(times, dtype=float)
    first = track[times >= arrival][:START_EDGES]
    last = track[(times >= data_end - END_WINDOW_UI * UI) & (times < data_end)]
    if first.size < START_EDGES or last.size < END_WINDOW_UI // 4:
        raise ValueError(f"{first.size} clock edges at the start and {last.size} in the last "
                         f"{END_WINDOW_UI} UI of data")
    start, end = float(first.mean()), float(last.mean())
    moved = end - start if offset < 0 else start - end
    return start, end, moved


# ------------------------------------------------------------------------------
# Start side
# ------------------------------------------------------------------------------
# A ring that runs fast moves every decision earlier on the model's phase
# axis. Each channel starts on the side that this drift moves away from lock,
# so that drift alone can never score as pull-in.
def frequency_error(ring_hz):
    """Fractional frequency error of the ring against the data's half rate."""
    ring_hz = measure.number(ring_hz, "ring_hz", positive=True)
    return ring_hz / HALF_RATE_HZ - 1


def drift_ui(ring_hz, bits=COMPARED_BITS):
    """Phase move of the decisions from the ring's frequency error alone over bits."""
    return -frequency_error(ring_hz) * bits


def start_offset(ring_hz):
    """Start offset in UI from the model's lock: early for a fast ring, late for a slow one.

    A ring exactly on frequency has no drift, so either side is fair, and it
    starts early.
    """
    return START_UI if frequency_error(ring_hz) < 0 else -START_UI


def side(offset):
    return "early" if offset < 0 else "late"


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
SAVES = ([f"v({node})" for node in OUTPUTS]
         + ["v(xrx.ci)", "v(xrx.ctlep)", "v(xrx.ctlen)", "v(xrx.lap)", "v(xrx.lan)", "i(vdd)"])
SETUP = ("channel", "bits", "t_source", "lock", "aperture", "delay_ui", "offset", "tstop")


def stop_time(t_source):
    # The last bit of a word left the demultiplexers at most 10.3 UI after
    # its slot at the source in the five-corner whole run. One word more
    # covers the last compared bit at any place in its word.
    return t_source + (SETTLE_BITS + COMPARED_BITS + LATENCY_UI + WORD_UI) * UI


def deck_lines(env, channel, band, dac, bits, t_source, delay_ui, initial):
    """Every line of a lane deck ahead of its options and control block."""
    count, start = lead_in(t_source)
    lines = [f"vaskor lane {channel}"] + includes(env, channel)
    lines += driver.driver_lines([1] * count + list(bits), start_delay=start,
                                 outputs=("txp", "txn"))
    lines += [f"xchannel txp txn padp padn 0 channel_{channel}"]
    lines += receiver_lines(band, dac, long_mode=channel == "long")
    lines += prop_enable(t_source, delay_ui)
    return lines + list(initial)


def evaluate(waves, vdd, setup):
    """Words, errors, phase track, pull-in, latency and energy of one lane run."""
    bits = list(setup["bits"])
    t_source, lock = setup["t_source"], setup["lock"]
    aperture, delay_ui = setup["aperture"], setup["delay_ui"]
    t = waves["time"]
    times, data, edge = sample_words(t, waves, vdd)

    # data and edge words against the bits sent
    sent = numpy.array(bits[SETTLE_BITS:SETTLE_BITS + COMPARED_BITS])
    errors, compared, delay = measure.compare_bits(sent, data, max_delay=data.size - COMPARED_BITS)
    if delay < 1:
        raise bench.BenchError(f"{setup['channel']}: no edge bit before the first compared bit")
    window = numpy.array(bits[SETTLE_BITS - 1:SETTLE_BITS + COMPARED_BITS])
    edge_errors = measure.edge_violations(window, edge[delay - 1:delay - 1 + COMPARED_BITS])

    # phase at the start and while data is still present at the end
    ci_edges = measure.crossings(t, waves["v(xrx.ci)"], vdd / 2, "rise")
    track = phase_track(ci_edges, t_source, lock, aperture, delay_ui)
    arrival = t_source + (delay_ui + 1) * UI - aperture
    data_end = t_source + (len(bits) + delay_ui) * UI - aperture
    start_phase, end_phase, moved = pull_in(track, ci_edges, arrival, data_end, setup["offset"])

    # latency of the demultiplexers: last compared bit's word against its source time
    word_time = numpy.diff(times).mean()
    last = SETTLE_BITS + COMPARED_BITS - 1
    last_word = times[(delay + COMPARED_BITS - 1) // 8]
    latency = (last_word - t_source) / UI - last
    t_start = times[delay // 8] - word_time
    energy = measure.energy_pj_per_bit(t, waves["i(vdd)"], vdd, t_start, last_word, 1 / UI)
    return {
        "data": data, "edge": edge, "errors": errors, "edge_errors": edge_errors,
        "compared": compared, "delay": delay, "ci_edges": ci_edges, "track": track,
        "start_phase": start_phase, "end_phase": end_phase, "moved": moved,
        "latency": latency, "energy": energy,
    }


def rates(counters, uis):
    """Time points and Newton iterations a UI from ngspice's counters."""
    return counters["points"] / uis, counters["iterations"] / uis


def receiver_finfets(lines, folder):
    total, blocks = spice.finfet_count("\n".join(lines), folder, "xrx")
    shown = ", ".join(f"{name} {count}" for name, count in blocks.items() if count)
    return total, shown


def run(env, channel, band, dac, bits, t_source, lock, aperture, delay_ui, offset, initial,
        loaded_edges):
    """One transistor lane run; returns its errors, bits, phases, energy, counts and CPU."""
    name = f"lane_{channel}"
    step = max_step(env["corner"])
    tstop = stop_time(t_source)
    uis = tstop / UI
    lines = deck_lines(env, channel, band, dac, bits, t_source, delay_ui, initial)
    finfets, blocks = receiver_finfets(lines, env["folder"])
    print(f"{channel}: {finfets} FinFETs in the receiver ({blocks}), {SETTLE_BITS} settling "
          f"bits before {COMPARED_BITS} compared, {uis:.1f} UI at a "
          f"{step * 1e12:g} ps maximum step")

    # The setup is written ahead of the run, so that make lane_step can read a
    # deck again whatever became of this run.
    setup = {"channel": channel, "bits": [int(bit) for bit in bits], "t_source": t_source,
             "lock": lock, "aperture": aperture, "delay_ui": delay_ui, "offset": offset,
             "tstop": tstop}
    record = {"setup": setup, "corner": env["corner"], "band": int(band), "dac": int(dac),
              "vdd": env["vdd"], "step": step, "finfets": finfets}
    (env["folder"] / f"{name}.json").write_text(json.dumps(record, indent=1))

    before = bench.cpu_seconds()
    solver, log = simulate(lines, tstop, SAVES, env["folder"], name, step)
    cpu = bench.cpu_seconds() - before
    counters = spice.transient_counters(log)
    waves = read_whole(env["folder"] / f"{name}.raw", tstop)
    result = evaluate(waves, env["vdd"], setup)
    drift = clock_drift(result["ci_edges"], loaded_edges, t_source + delay_ui * UI)
    points, iterations = rates(counters, uis)

    t = waves["time"]
    numpy.savez(env["folder"] / f"{name}.npz", t=t,
                ctle=waves["v(xrx.ctlep)"] - waves["v(xrx.ctlen)"],
                la=waves["v(xrx.lap)"] - waves["v(xrx.lan)"], ui=UI, t_source=t_source,
                bits=numpy.array(bits), track=result["track"], edges=result["ci_edges"])
    moved = result["moved"]
    print(f"{channel}: {result['compared']} bits compared at a delay of {result['delay']} bits, "
          f"{result['errors']} data errors, {result['edge_errors']} edge errors, sampling phase "
          f"{result['start_phase']:+.3f} -> {result['end_phase']:+.3f} UI from the model's lock "
          f"(pull-in {moved:+.3f} UI from the {side(offset)} side), last compared bit out "
          f"{result['latency']:.1f} UI after it was sent")
    print(f"{channel}: {counters['points']} time points ({counters.get('accepted', '?')} "
          f"accepted, {counters.get('rejected', '?')} rejected) and {counters['iterations']} "
          f"Newton iterations over {uis:.1f} UI, {points:.1f} points and {iterations:.1f} "
          f"iterations a UI at a {step * 1e12:g} ps maximum step, {cpu:.0f} CPU s "
          f"({cpu / uis:.2f} a UI) under {'KLU' if solver == 'klu' else 'Sparse'}")
    print(f"{channel}: the last ci edge before the data reached the samplers came "
          f"{drift * 1e12:+.2f} ps from the loaded clock run's")

    summary = {
        "errors": result["errors"] + result["edge_errors"] + (0 if moved >= PULL_IN_MIN else 1),
        "bits": result["compared"],
        "pull_in": moved,
        "start_phase": result["start_phase"],
        "phase_offset": result["end_phase"],
        "energy": result["energy"],
        "latency_ui": result["latency"],
        "cpu": cpu,
        "uis": uis,
        "finfets": finfets,
        "points": counters["points"],
        "iterations": counters["iterations"],
        "points_per_ui": points,
        "iterations_per_ui": iterations,
        "step": step,
        "solver": solver,
    }
    record.update(summary, counters=counters)
    (env["folder"] / f"{name}.json").write_text(json.dumps(record, indent=1))
    return summary
