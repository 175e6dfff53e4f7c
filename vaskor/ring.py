# ==============================================================================
# vaskor/ring.py   Clock measurements on the transistor ring
# ==============================================================================

import math
import time
from pathlib import Path

import numpy

from vaskor import measure, spice
from vaskor.dac import CODES, DAC_NETS, line_levels, supply_lines
from vaskor.ringtable import COUNT, RingTable  # noqa: F401

PROJECT  = Path(__file__).resolve().parent.parent
CIRCUITS = PROJECT / "circuits"

BANDS       = 8
TARGET_HZ   = 4.25e9
BIT_RATE    = 8.5e9
UI          = 1.0 / BIT_RATE
WINDOW_LOW  = 4.15e9
WINDOW_HIGH = 4.35e9
MAX_STEP    = "1p"
EDGE        = 10e-12
SETTLE_TIME = 1.0e-9

# A 2 ps step was tried on the clock runs and not kept. It read every
# frequency 325 to 633 ppm low at tt and stopped every held run at ff_cold on
# "timestep too small". With chgtol=1e-16 the lock and proportional runs went
# through, but a DAC carry step moved 27 ppm and the model's jitter tolerance
# 10%, and the latched start still stopped (scratch reruns at tt, signoff sim
# at ff_cold, ring and model benches, schematic).

# ------------------------------------------------------------------------------
# Segment timing
# ------------------------------------------------------------------------------
# vring settles with a time constant near 130 ps after a code change, and a
# band change leaves a longer tail, longest where the band number rises. Each
# segment lasts long enough for its last period to read within about 50 ppm
# of segments held 1.6 ns at tt. A segment must also hold two periods.
# A jump of many codes moves vring by several mV, and every DAC cell node
# follows it, so the cells' shared gate, pbias_dac, is pulled through their
# drain capacitance. The jump from code 128 to 255 read 123 ppm low after
# 1.1 ns and 21 ppm low after 1.4 ns (band 7 at tt), so such jumps hold
# 1.4 ns.
START_SETTLE     = 1.6e-9
CODE_SETTLE      = 1.4e-9
BAND_UP_SETTLE   = 1.1e-9
BAND_DOWN_SETTLE = 0.95e-9
NEAR_SETTLE      = 0.7e-9
NEAR_CODES       = 8
READ_PERIODS     = 1

# ------------------------------------------------------------------------------
# Loaded clock and proportional path
# ------------------------------------------------------------------------------
LOADED_STOP   = 2.1e-9
LOADED_READ   = 2
CLOCK_PARENTS = ("ring", "divider", "clock")
DATA_HIGH     = 0.15
DATA_LOW      = 0.25
DATA_EDGE     = 20e-12
VOTE_START    = 0.6e-9
VOTE_SPAN_UI  = 16.5
VOTE_WORDS    = 3
LEG_UI        = 2.0
TAIL_UI       = (3.3, 6.3)
VOTES_END_UI  = 1.0
MATCH_LIMIT   = 0.01e-12

# ------------------------------------------------------------------------------
# Start states
# ------------------------------------------------------------------------------
# Values are fractions of vdd. Runs with uic start from these, because the
# operating point of the ring alone with no .ic or with only the taps held
# failed to converge at ss_cold. The normal start has stage 2 caught
# mid-transition. The latched start puts both outputs of successive stages at
# 1, 0, 1, 0, and its 2% split between ri and rib stands in for noise, because
# a start with both sides equal stays on the balanced point in a noiseless
# simulator.
HIGH = 0.6
BIAS_START = {"vring": HIGH, "xdac.pbias": 0.55, "xdac.pbias_dac": 0.7}
NORMAL_START = dict(BIAS_START, **{"ri": 0.0, "rib": HIGH,
                                   "xring.s2p": HIGH, "xring.s2n": 0.0})
LATCHED_START = dict(BIAS_START, **{"ri": HIGH + 0.02, "rib": HIGH,
                                    "xring.s2p": 0.0, "xring.s2n": 0.0,
                                    "rq": HIGH, "rqb": HIGH,
                                    "xring.s4p": 0.0, "xring.s4n": 0.0})

# Segment runs, the loaded clock and the lane hold these with .ic and find the
# rest at the operating point, which settles in 1.6 ns where a uic start took
# 2.2 ns. Each buffer's coupled input starts about 0.14 V above its tap's
# level at the operating point (rq sits high there), as in steady
# oscillation. From the rails the coupling capacitors took 2 ns to recharge,
# and the duty cycle with them.
CLOCK_START = {"ri": 0.0, "rib": HIGH, "xring.s2p": HIGH, "xring.s2n": 0.0,
               "xbi.g1": 0.2, "xbib.g1": 0.8, "xbq.g1": 0.8, "xbqb.g1": 0.2}

RING_SAVES = ["v(ri)", "v(rib)", "v(rq)", "v(rqb)", "v(vring)"]
CLOCK_SAVES = ["v(ci)", "v(cib)", "v(cq)", "v(cqb)", "v(vdd)"]
TAPS = ("ri", "rib", "rq", "rqb")
LEGS = ("up0", "dn0", "up1", "dn1")


class RingError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------
def _check_codes(band, dac):
    if isinstance(band, bool) or not isinstance(band, (int, numpy.integer)) \
            or not 0 <= band < BANDS:
        raise RingError(f"band must be an integer 0 to {BANDS - 1}, got {band!r}")
    if isinstance(dac, bool) or not isinstance(dac, (int, numpy.integer)) \
            or not 0 <= dac < CODES:
        raise RingError(f"dac must be an integer 0 to {CODES - 1}, got {dac!r}")
    return int(band), int(dac)


def code_levels(band, dac):
    """Levels of both lines of every DAC cell and of band0..2 for one band and code."""
    band, dac = _check_codes(band, dac)
    levels = line_levels(dac)
    levels.update({f"band{bit}": (band >> bit) & 1 for bit in range(3)})
    return levels


def sources(band, dac, proportional=True):
    """Supply, 40 uA reference into its diode, the code levels and, unless the
    caller drives them, the up and dn nets held low."""
    lines = supply_lines()
    for net, level in code_levels(band, dac).items():
        lines.append(f"v{net:<7} {net:<6} 0      {{vdd*{level}}}")
    if proportional:
        lines += [f"v{net:<7} {net:<6} 0      0" for net in LEGS]
    return "\n".join(lines)


def pwl_lines(schedule, nets, edge=EDGE):
    """PWL sources for nets from a schedule of (time, {net: level}) in time order.

    Each level is 0 or 1 (of vdd) and holds until the next change, which
    takes edge. A net missing from a step keeps its level.
    """
    if not schedule:
        raise RingError("the schedule is empty")
    times = [float(time) for time, _ in schedule]
    if times[0] != 0.0 or any(later - earlier <= edge for earlier, later in zip(times, times[1:])):
        raise RingError("the schedule must start at 0 and its steps must lie more than "
                        "one edge apart")
    lines = []
    for net in nets:
        level = None
        points = []
        for time, levels in schedule:
            new = levels.get(net, level)
            if new not in (0, 1):
                raise RingError(f"net {net} at {time:g} s has level {new!r}, not 0 or 1")
            if level is None:
                points.append(f"0 {{vdd*{new}}}")
            elif new != level:
                points.append(f"{time:.6g} {{vdd*{level}}} {time + edge:.6g} {{vdd*{new}}}")
            level = new
        lines.append(f"v{net:<7} {net:<6} 0      pwl({' '.join(points)})")
    return lines


def ring_core():
    """DAC, ring and the four clock buffers that load it."""
    return "xdac    " + " ".join(DAC_NETS) + """ nref vring vdd 0   ring_dac
xring   vring up0 dn0 up1 dn1 band0 band1 band2 ri rib rq rqb vdd 0   ring
xbi     ri   ci   vdd 0   clk_buf
xbib    rib  cib  vdd 0   clk_buf
xbq     rq   cq   vdd 0   clk_buf
xbqb    rqb  cqb  vdd 0   clk_buf
cw_vring  vring  0  {wire_cap}
cw_ci     ci     0  {wire_cap}
cw_cib    cib    0  {wire_cap}
cw_cq     cq     0  {wire_cap}
cw_cqb    cqb    0  {wire_cap}"""


def clock_lines(proportional=True):
    """The clock parent, with its up and dn nets grounded unless the caller drives them."""
    half = len(DAC_NETS) // 2
    lines = [
        "xclock  nref " + " ".join(DAC_NETS[:half]),
        "+       " + " ".join(DAC_NETS[half:]),
        "+       band0 band1 band2",
        "+       up0 dn0 up1 dn1 ci cib cq cqb ck2 ck2b ck_hw ck_hwb vdd 0   clock",
    ]
    if proportional:
        lines += [f"v{net:<7} {net:<6} 0      0" for net in LEGS]
    nets = ["ci", "cib", "cq", "cqb", "ck2", "ck2b", "ck_hw", "ck_hwb"]
    return lines + [f"cw_{net:<6} {net:<6} 0  {{wire_cap}}" for net in nets]


def initial_conditions(prefix="", start=NORMAL_START):
    """.ic lines for a start state, with node names under an instance prefix.

    prefix is the instance path of a clock parent (for example "xrx.xclock"),
    or "" where the DAC and ring are placed at the top of the deck.
    """
    lead = f"{prefix}." if prefix else ""
    parts = []
    for node, value in start.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise RingError(f"start value of {node} must be a finite number, got {value!r}")
        parts.append(f"v({lead}{node})={{{value:g}*vdd}}")
    return [".ic " + " ".join(parts)]


def lane_start(prefix="xrx.xclock"):
    """The .ic line that the loaded clock starts from, for a lane deck."""
    return initial_conditions(prefix, CLOCK_START)


def includes(header, netlist, parents):
    return ([f".include {header}", f".include {netlist}"]
            + [f".include {CIRCUITS / (parent + '.sp')}" for parent in parents])


def deck(header, netlist, body, stop, saves, raw_name, start=NORMAL_START, prefix="",
         parents=("ring",), title="ring oscillator run"):
    """A transient deck around body, started with uic, that writes the saved vectors."""
    return "\n".join([f"* {title}"] + includes(header, netlist, parents) + ["", body, ""]
                     + initial_conditions(prefix, start) + [
        f".tran {MAX_STEP} {stop:.4g} uic",
        "",
        ".control",
        f"save {' '.join(saves)}",
        "run",
        f"write {raw_name} {' '.join(saves)}",
        ".endc",
        ".end",
        ""])


def held_deck(header, netlist, body, stop, saves, raw_name, prefix="", parents=("ring",),
              title="clock run"):
    """A transient deck that holds CLOCK_START with .ic and finds the rest at its
    operating point, as the lane does."""
    # rshunt: decks that hold the demultiplexers find no operating point at
    # -20 C without it.
    return "\n".join([f"* {title}"] + includes(header, netlist, parents) + ["", body, ""]
                     + initial_conditions(prefix, CLOCK_START) + [
        ".options rshunt=1e9",
        "",
        ".control",
        f"save {' '.join(saves)}",
        f"tran {MAX_STEP} {stop * 1e12:.1f}p 0 {MAX_STEP}",
        f"write {raw_name} {' '.join(saves)}",
        ".endc",
        ".end",
        ""])


def ring_deck(header, netlist, band, dac, raw_name, stop, start=NORMAL_START):
    """Deck of the DAC, ring and buffers at one band and code, started with uic."""
    body = "\n".join([sources(band, dac), ring_core()])
    return deck(header, netlist, body, stop, RING_SAVES, raw_name, start,
                title=f"ring at band {band} code {dac}")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
_RUNS = {}
_LOG = []


def run_log():
    """(name, simulated s, CPU s) of each run made by this process."""
    return list(_LOG)


def run_line(name, stop, cpu):
    """One log line for a clock run: its name, stop in ns and UI, and CPU seconds."""
    for label, value in (("stop", stop), ("CPU time", cpu)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value < 0:
            raise RingError(f"{label} of {name} must be a finite number of seconds, got {value!r}")
    if not stop > 0:
        raise RingError(f"stop of {name} must be positive, got {stop!r}")
    return f"clock run {name}: {stop * 1e9:.3f} ns, {stop / UI:.1f} UI, {cpu:.1f} CPU s"


def run_deck(text, folder, name, stop):
    """Run a deck once per process and return its waves, refused if it ended early.

    A second deck under a name already run in the folder is refused, because
    it would overwrite the first run's files.
    """
    folder = Path(folder)
    key = (str(folder.resolve()), name)
    if key in _RUNS:
        known, waves = _RUNS[key]
        if known != text:
            raise RingError(f"{name} was already run in {folder} from another deck")
        return waves
    # ngspice's own CPU and this thread's reading, so that runs made at once
    # from several threads each count their own time
    before = time.thread_time()
    _, cpu = spice.run_timed(text, folder, name)
    waves = spice.read_raw(folder / f"{name}.raw")
    end = float(waves["time"][-1])
    if end < stop - 2e-12:
        raise RingError(f"{name} ends at {end * 1e9:.4f} ns of {stop * 1e9:.4f} ns")
    cpu += time.thread_time() - before
    _RUNS[key] = (text, waves)
    _LOG.append((name, stop, cpu))
    print(run_line(name, stop, cpu), flush=True)
    return waves


# ------------------------------------------------------------------------------
# Crossings and frequency
# ------------------------------------------------------------------------------
def crossings(t, v, level=0.0, direction="rise"):
    """Times where v crosses level, from a cubic through the four nearest points.

    Linear interpolation between 1 ps points reads single periods about 15 ppm
    apart in a steady ring. The cubic brings that to 2 ppm.
    """
    t = numpy.asarray(t, dtype=float)
    v = numpy.asarray(v, dtype=float) - float(level)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise RingError("a waveform needs matching one-dimensional time and value arrays")
    if not (numpy.all(numpy.isfinite(t)) and numpy.all(numpy.isfinite(v))):
        raise RingError("a waveform holds a value that is not finite")
    if numpy.any(numpy.diff(t) <= 0):
        raise RingError("time is not strictly increasing")
    if direction not in ("rise", "fall"):
        raise RingError(f"direction must be rise or fall, got {direction!r}")

    above = v >= 0
    if direction == "rise":
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    if index.size == 0:
        return numpy.empty(0)

    low, high = t[index], t[index + 1]
    if t.size < 4:
        return low - v[index] * (high - low) / (v[index + 1] - v[index])

    # four points around each crossing, moved inwards at the ends of the wave
    first = numpy.clip(index - 1, 0, t.size - 4)
    nodes = t[first[:, None] + numpy.arange(4)]
    values = v[first[:, None] + numpy.arange(4)]

    def cubic(x):
        total = numpy.zeros_like(x)
        for j in range(4):
            term = values[:, j].copy()
            for m in range(4):
                if m != j:
                    term *= (x - nodes[:, m]) / (nodes[:, j] - nodes[:, m])
            total += term
        return total

    sign = 1.0 if direction == "rise" else -1.0
    for _ in range(45):
        middle = 0.5 * (low + high)
        past = sign * cubic(middle) >= 0
        high = numpy.where(past, middle, high)
        low = numpy.where(past, low, middle)
    return 0.5 * (low + high)


def _ring_crossings(wave, nodes=TAPS, prefix=""):
    """Crossings of the I (ri - rib) and Q (rq - rqb) differences, both directions."""
    lead = f"{prefix}." if prefix else ""
    try:
        t = wave["time"]
        i = wave[f"v({lead}{nodes[0]})"] - wave[f"v({lead}{nodes[1]})"]
        q = wave[f"v({lead}{nodes[2]})"] - wave[f"v({lead}{nodes[3]})"]
    except KeyError as error:
        raise RingError(f"the run did not save {error}") from None
    return {f"{name}_{direction}": crossings(t, signal, 0.0, direction)
            for name, signal in (("i", i), ("q", q)) for direction in ("rise", "fall")}


def window_frequency(edges, start, end, periods=READ_PERIODS):
    """Ring frequency from the last whole periods before end, over all four crossings.

    edges holds the crossing times of each of the four kinds (I and Q, rising
    and falling). Every kind must show periods + 1 crossings after start.
    """
    if not end > start:
        raise RingError(f"window {start:g} to {end:g} s is empty")
    values = []
    for kind, times in sorted(edges.items()):
        inside = times[(times > start) & (times <= end)][-(periods + 1):]
        if inside.size < periods + 1:
            raise RingError(f"no oscillation: {kind} crosses {inside.size} times between "
                            f"{start * 1e9:.3f} and {end * 1e9:.3f} ns")
        span = numpy.diff(inside)
        if span.max() > 1.5 * span.min():
            raise RingError(f"{kind} periods between {start * 1e9:.3f} and {end * 1e9:.3f} ns "
                            f"differ by more than half")
        values.append((inside[-1] - inside[0]) / periods)
    period = float(numpy.mean(values))
    if max(values) - min(values) > 0.02 * period:
        raise RingError(f"the four crossings between {start * 1e9:.3f} and {end * 1e9:.3f} ns "
                        f"disagree on the period by more than 2%")
    return 1.0 / period


def segment_frequencies(wave, segments, periods=READ_PERIODS, prefix=""):
    """Frequency at the end of each (start, end) segment of a ring run."""
    edges = _ring_crossings(wave, prefix=prefix)
    last = float(wave["time"][-1])
    frequencies = []
    for start, end in segments:
        if end > last + 1e-12:
            raise RingError(f"segment ends at {end * 1e9:.3f} ns, after the run ({last * 1e9:.3f} ns)")
        frequencies.append(window_frequency(edges, start, end, periods))
    return frequencies


def full_swing_cycles(wave, node="v(ri)", supply="v(vring)", after=2.0e-9):
    """Cycles of node after a time that fall through 20% and rise through 80%
    of the mean ring supply."""
    t = wave["time"]
    late = t >= after
    if numpy.count_nonzero(late) < 2:
        raise ValueError(f"the run ends before {after:g} s")
    level = float(numpy.mean(wave[supply][late]))
    falls = measure.crossings(t[late], wave[node][late], 0.2 * level, "fall")
    rises = measure.crossings(t[late], wave[node][late], 0.8 * level, "rise")

    cycles = 0
    for rise in rises:
        if numpy.any(falls < rise):
            cycles += 1
            falls = falls[falls > rise]
    return cycles


def cover_percent(ranges, low_hz, high_hz):
    """Share in percent of low_hz to high_hz inside the union of (low, high) ranges."""
    if not high_hz > low_hz:
        raise ValueError(f"the window {low_hz:g} to {high_hz:g} Hz is empty")
    if any(not high > low for low, high in ranges):
        raise ValueError("every range must be given as (low, high) with high above low")
    pieces = sorted((max(low, low_hz), min(high, high_hz)) for low, high in ranges
                    if high > low_hz and low < high_hz)
    covered, reach = 0.0, low_hz
    for low, high in pieces:
        if high <= reach:
            continue
        covered += high - max(low, reach)
        reach = high
    return 100.0 * covered / (high_hz - low_hz)


# ------------------------------------------------------------------------------
# Segment runs
# ------------------------------------------------------------------------------
def settle_time(previous, current):
    """Segment length after moving from one (band, code) to another."""
    if previous is None:
        return START_SETTLE
    (band_a, code_a), (band_b, code_b) = previous, current
    if abs(code_a - code_b) >= NEAR_CODES:
        return CODE_SETTLE
    if band_b > band_a:
        return BAND_UP_SETTLE
    if band_b < band_a:
        return BAND_DOWN_SETTLE
    return NEAR_SETTLE


def table_order(keys):
    """Codes in rising order, and the bands of each code alternately down and up,
    so that most steps move one band at a fixed DAC current."""
    order = []
    for index, code in enumerate(sorted({code for _, code in keys})):
        bands = sorted((band for band, c in keys if c == code), reverse=index % 2 == 0)
        order += [(band, code) for band in bands]
    return order


def schedule(steps):
    """Start times and (start, end) windows from (duration, levels) steps."""
    plan, windows, time = [], [], 0.0
    for duration, levels in steps:
        if not duration > 0:
            raise RingError(f"a segment lasts {duration!r} s")
        plan.append((time, levels))
        windows.append((time, time + duration))
        time += duration
    return plan, windows


def segment_run(header, netlist, folder, name, steps, body, nets, parents=("ring",),
                title="segment run"):
    """One held-start run through (duration, levels) steps; frequency at each step's end."""
    plan, windows = schedule(steps)
    stop = windows[-1][1]
    text = held_deck(header, netlist, "\n".join(pwl_lines(plan, nets) + body), stop,
                     RING_SAVES, f"{name}.raw", parents=parents, title=title)
    return segment_frequencies(run_deck(text, folder, name, stop), windows)


CODE_NETS = DAC_NETS + [f"band{bit}" for bit in range(3)]
_MEASURED = {}


def _checked_keys(codes):
    keys = []
    for key in codes:
        try:
            band, code = key
        except (TypeError, ValueError):
            raise RingError(f"a code must be a (band, code) pair, got {key!r}") from None
        keys.append(_check_codes(band, code))
    if not keys:
        raise RingError("no codes to measure")
    return list(dict.fromkeys(keys))


def measure_table(header, netlist, folder, codes):
    """Ring-only frequency in Hz at each (band, code), in one segmented run.

    The DAC, ring and four clock buffers run through the codes in table_order,
    switched by PWL sources, and each frequency is read over the last period
    of its segment.
    """
    keys = _checked_keys(codes)
    order = table_order(keys)
    steps, previous = [], None
    for key in order:
        steps.append((settle_time(previous, key), code_levels(*key)))
        previous = key
    body = supply_lines() + [f"v{net:<7} {net:<6} 0      0" for net in LEGS] + [ring_core()]
    name = "table_" + "_".join(f"b{band}c{code}" for band, code in order[:4])
    if len(order) > 4:
        name += f"_{len(order)}"
    frequencies = segment_run(header, netlist, folder, name, steps, body, CODE_NETS,
                              title=f"ring table of {len(order)} codes")
    result = dict(zip(order, frequencies))
    for key, hertz in result.items():
        _MEASURED[(str(header), str(netlist), str(folder), key)] = hertz
    return result


def measure_code(header, netlist, folder, band, code):
    """Ring-only frequency in Hz at one code, from a table run already made or one of its own."""
    key = _check_codes(band, code)
    known = _MEASURED.get((str(header), str(netlist), str(folder), key))
    if known is not None:
        return known
    return measure_table(header, netlist, folder, [key])[key]


# ------------------------------------------------------------------------------
# Loaded clock
# ------------------------------------------------------------------------------
def data_lines(changes=(), edge=DATA_EDGE):
    """Sampler input steady at 1 from t = 0, then flipped at each time in changes.

    The source stands in for the LA output, 100 mVppd around vdd - 0.2 V
    behind its 255 ohm load.
    """
    times = [float(time) for time in changes]
    if any(not math.isfinite(time) or time <= edge for time in times) \
            or any(later - earlier <= edge for earlier, later in zip(times, times[1:])):
        raise RingError("data changes must be finite, after the first edge, rising and apart")
    lines = []
    for net, high, low in (("inp", DATA_HIGH, DATA_LOW), ("inn", DATA_LOW, DATA_HIGH)):
        levels = [high, low]
        points = [f"0 {{vdd-{high}}}"]
        for index, time in enumerate(times):
            old, new = levels[index % 2], levels[(index + 1) % 2]
            points.append(f"{time - edge / 2:.6g} {{vdd-{old}}} {time + edge / 2:.6g} {{vdd-{new}}}")
        lines.append(f"v{net}    {net}s   0      pwl({' '.join(points)})")
        lines.append(f"r{net}    {net}s   {net}   {{255*res_scale}}")
    return lines


def phase_detector_lines(prop_en, demux=True):
    """alexander_pd on the clock, prop_en at a fixed level, and both 2:8 demux on ck2 and ck_hw."""
    lines = [
        f"vprop   prop_en 0      {{vdd*{1 if prop_en else 0}}}",
        "xpd     inp inn ci cib cq cqb prop_en d0 e0 d1 e1 up0 dn0 up1 dn1 vdd 0   alexander_pd",
    ]
    nets = ["inp", "inn", "d0", "e0", "d1", "e1", "up0", "dn0", "up1", "dn1"]
    if demux:
        words = {name: [f"{name}{bit}" for bit in range(8)] for name in ("data", "edge")}
        lines += [
            "xdata   d0 d1 ci cib ck2 ck2b ck_hw ck_hwb " + " ".join(words["data"])
            + " vdd 0   demux_2to8",
            "xedge   e0 e1 ci cib ck2 ck2b ck_hw ck_hwb " + " ".join(words["edge"])
            + " vdd 0   demux_2to8",
        ]
        outputs = words["data"] + words["edge"]
        nets += outputs
        lines += [f"cl_{net:<6} {net:<6} 0  0.3f" for net in outputs]
    return lines + [f"cw_{net:<6} {net:<6} 0  {{wire_cap}}" for net in nets]


def loaded_run(header, netlist, folder, band, code, stop, prop_en=False, changes=(),
               demux=True):
    """Waves of the clock parent with the lane's clock load, held at CLOCK_START."""
    band, code = _check_codes(band, code)
    if not stop > 0:
        raise RingError(f"stop must be positive, got {stop!r}")
    body = supply_lines() + [f"v{net:<7} {net:<6} 0      {{vdd*{level}}}"
                             for net, level in code_levels(band, code).items()]
    body += clock_lines(proportional=False)
    body += data_lines(changes) + phase_detector_lines(prop_en, demux)
    saves = [f"v(xclock.{tap})" for tap in TAPS] + CLOCK_SAVES
    kind = ("votes" if changes else "steady") if prop_en else "loaded"
    name = f"{kind}_b{band}_c{code}_{stop * 1e12:.0f}ps" + ("" if demux else "_pd")
    parents = CLOCK_PARENTS + (("alexander_pd", "demux_2to8") if demux else ("alexander_pd",))
    text = held_deck(header, netlist, "\n".join(body), stop, saves,
                     f"{name}.raw", prefix="xclock", parents=parents,
                     title=f"clock at band {band} code {code} with its lane load")
    return run_deck(text, folder, name, stop)


def ci_edges(wave):
    """Rising crossings of ci through half the supply."""
    half = 0.5 * float(numpy.median(wave["v(vdd)"]))
    return crossings(wave["time"], wave["v(ci)"], half, "rise")


def loaded_clock(header, netlist, folder, band, code, stop):
    """Frequency and ci rising edges of the clock with the lane's whole clock load.

    The clock parent drives alexander_pd (prop_en low, steady ones at its
    input) and both demux_2to8, started from CLOCK_START as the lane starts.
    The frequency is read from the ring's taps over the last two periods.
    """
    wave = loaded_run(header, netlist, folder, band, code, stop)
    edges = _ring_crossings(wave, prefix="xclock")
    frequency = window_frequency(edges, 0.0, stop, LOADED_READ)
    return frequency, ci_edges(wave)


def load_factor(header, netlist, folder, band, code):
    """Loaded over ring-only frequency at one code."""
    loaded, _ = loaded_clock(header, netlist, folder, band, code, LOADED_STOP)
    return loaded / measure_code(header, netlist, folder, band, code)


# ------------------------------------------------------------------------------
# Proportional path
# ------------------------------------------------------------------------------
def phase_advance(reference, other, prefix=""):
    """Times and advance in s of other's ring over reference's, crossing by crossing."""
    ours, theirs = _ring_crossings(reference, prefix=prefix), _ring_crossings(other, prefix=prefix)
    times, advance = [], []
    for kind, edges in ours.items():
        matched = theirs[kind]
        if edges.size < 2 or matched.size < 2:
            raise RingError(f"no oscillation: {kind} crosses {edges.size} and {matched.size} times")
        nearest = numpy.clip(numpy.searchsorted(edges, matched), 1, edges.size - 1)
        pick = numpy.where(numpy.abs(edges[nearest - 1] - matched) < numpy.abs(edges[nearest] - matched),
                           nearest - 1, nearest)
        close = numpy.abs(edges[pick] - matched) < 0.25 * numpy.median(numpy.diff(edges))
        times.append(matched[close])
        advance.append(edges[pick][close] - matched[close])
    times, advance = numpy.concatenate(times), numpy.concatenate(advance)
    order = numpy.argsort(times)
    return times[order], advance[order]


def _tail_level(times, advance, start, end):
    """Level that a decaying tail of advance settles to, from an exponential fit."""
    inside = (times >= start) & (times <= end)
    if numpy.count_nonzero(inside) < 5:
        raise RingError(f"only {numpy.count_nonzero(inside)} crossings to fit the tail between "
                        f"{start * 1e9:.3f} and {end * 1e9:.3f} ns")
    x, y = times[inside] - start, advance[inside]
    best = None
    for tau in numpy.geomspace(30e-12, 600e-12, 120):
        basis = numpy.column_stack([numpy.ones_like(x), numpy.exp(-x / tau)])
        solution = numpy.linalg.lstsq(basis, y, rcond=None)[0]
        error = float(numpy.sum((basis @ solution - y) ** 2))
        if best is None or error < best[0]:
            best = (error, float(solution[0]))
    return best[1]


def vote_response(times, advance, later_edge, ui, before):
    """Step and latency of one vote from the ring's phase advance.

    later_edge is the later of the vote's two sampling edges and before the
    advance's level before the vote. The step is the settled change in
    advance over the 2 UI that the leg is held, so it keeps the vring
    recovery that follows the pulse. The latency runs from later_edge to
    where the ramp starts, found by carrying its steepest chord back to the
    level before the vote. Returns (step, latency_ui, settled level).
    """
    if not ui > 0:
        raise RingError(f"UI must be positive, got {ui!r}")
    ramp = (times >= later_edge) & (times <= later_edge + (LEG_UI + 2.0) * ui)
    if numpy.count_nonzero(ramp) < 4:
        raise RingError("too few crossings after the vote to find its ramp")
    x, swing = times[ramp], advance[ramp] - before
    peak = swing[int(numpy.argmax(numpy.abs(swing)))]
    settled = _tail_level(times, advance, later_edge + TAIL_UI[0] * ui,
                          later_edge + TAIL_UI[1] * ui)
    if abs(peak) < 0.02e-12 or abs(settled - before) < 0.01e-12:
        raise RingError(f"no response to the vote at {later_edge * 1e9:.3f} ns "
                        f"({peak * 1e12:+.4f} ps)")
    step = (settled - before) / (LEG_UI * ui)

    slopes = numpy.sign(peak) * numpy.diff(swing) / numpy.diff(x)
    steepest = int(numpy.argmax(slopes))
    start = x[steepest] - numpy.sign(peak) * swing[steepest] / slopes[steepest]
    return step, (start - later_edge) / ui, settled


def vote_changes(reference):
    """Data change times for one UP and one DN vote, their later sampling edges, and the UI.

    The input starts at 1. Falling between the d0 (ci) and e0 (cq) sampling
    edges of a word makes d0 = 1 and e0 = 0, an UP vote on up0 whose later
    edge is cq. Rising between the e0 (cq) and d1 (cib) edges VOTE_WORDS words
    on makes e0 = 0 and d1 = 1, a DN vote on dn0 whose later edge is cib.
    Every other vote stays 0.
    """
    t = reference["time"]
    half = 0.5 * float(numpy.median(reference["v(vdd)"]))
    rising = {net: crossings(t, reference[f"v({net})"], half, "rise")
              for net in ("ci", "cq", "cib")}
    ci = rising["ci"]
    first = numpy.nonzero(ci >= VOTE_START)[0]
    if first.size == 0 or first[0] + VOTE_WORDS + 1 >= ci.size:
        raise RingError("the reference run has too few ci edges for the votes")
    word = int(first[0])
    ui = 0.5 * float(numpy.mean(numpy.diff(ci[word:word + VOTE_WORDS + 2])))

    def following(net, time):
        later = rising[net][rising[net] > time]
        if later.size == 0:
            raise RingError(f"no {net} edge after {time * 1e9:.3f} ns in the reference run")
        return float(later[0])

    up_edge = following("cq", ci[word])
    dn_early = following("cq", ci[word + VOTE_WORDS])
    dn_edge = following("cib", dn_early)
    changes = (0.5 * (ci[word] + up_edge), 0.5 * (dn_early + dn_edge))
    return changes, (up_edge, dn_edge), ui


def proportional(header, netlist, folder, band, code):
    """Signed UP and DN steps and the latency in UI, through the real phase detector.

    Two runs of the clock parent driving alexander_pd with prop_en high are
    alike but for the data: steady ones in one, and in the other one UP vote
    on up0 and, three words later, one DN vote on dn0. The ring's phase
    advance over the steady run gives each vote's step and latency (see
    vote_response). The 2:8 demultiplexers are left out of both runs, because
    they moved the advance by less than 0.001 ps at tt and more than doubled
    the cost.
    The latency is the mean of the UP and DN votes.
    """
    ui = 0.5 / measure_code(header, netlist, folder, band, code)
    reference_stop = VOTE_START + VOTE_SPAN_UI * ui
    reference = loaded_run(header, netlist, folder, band, code, reference_stop, prop_en=True,
                           demux=False)
    changes, (up_edge, dn_edge), ui = vote_changes(reference)

    # The votes run ends a UI after the DN tail's fit, which the reference has
    # placed, rather than at the reference's worst-case stop.
    stop = min(reference_stop, dn_edge + (TAIL_UI[1] + VOTES_END_UI) * ui)
    votes = loaded_run(header, netlist, folder, band, code, stop, prop_en=True,
                       changes=changes, demux=False)
    times, advance = phase_advance(reference, votes, prefix="xclock")

    early = times < changes[0]
    if numpy.count_nonzero(early) < 4:
        raise RingError("too few crossings before the first vote")
    if numpy.max(numpy.abs(advance[early])) > MATCH_LIMIT:
        raise RingError(f"the runs differ by {numpy.max(numpy.abs(advance[early])) * 1e12:.4f} ps "
                        f"before the first vote, so they are not alike")
    if times[-1] < dn_edge + TAIL_UI[1] * ui:
        raise RingError("the run ends before the DN vote has settled")
    up_step, up_latency, level = vote_response(times, advance, up_edge, ui, 0.0)
    dn_step, dn_latency, _ = vote_response(times, advance, dn_edge, ui, level)
    return up_step, dn_step, 0.5 * (up_latency + dn_latency)


# ------------------------------------------------------------------------------
# Slope span around the lock code
# ------------------------------------------------------------------------------
# The slope from DAC current to counts is read over 16 codes around the lock
# code. The steered cells leave no glitch at a unary boundary, so a step of
# 16 codes read within 22 ppm after 1.0 ns and a step of one code within
# 5 ppm after 0.8 ns (band 3 at tt), and each code of a span or pair is held
# 1.0 ns.
SPAN_CODES    = 16
SPAN_START    = 1.7e-9
SPAN_SETTLE   = 1.0e-9
VRING_PERIODS = 2


def lock_pair(dac):
    """The codes (low, high) whose step is read at a lock code."""
    _check_codes(0, dac)
    return (dac, dac + 1) if dac < CODES - 1 else (dac - 1, dac)


def slope_span(dac):
    """The codes (low, high), SPAN_CODES apart, around a lock code."""
    _check_codes(0, dac)
    low = min(max(dac - SPAN_CODES // 2, 0), CODES - 1 - SPAN_CODES)
    return low, low + SPAN_CODES


def late_mean(wave, node, end, span):
    """Mean of a node over the span before end."""
    late = (wave["time"] > end - span) & (wave["time"] <= end)
    values = wave[node][late]
    if values.size < 10 or not numpy.all(numpy.isfinite(values)):
        raise RingError(f"{node} holds too few finite points in the {span * 1e9:.3f} ns "
                        f"before {end * 1e9:.3f} ns")
    return float(numpy.mean(values))


def span_run(header, netlist, folder, band, dac):
    """Ring-only frequencies at the ends of the slope span around a lock code,
    and vring between them, as ({code: Hz}, V).

    The run opens on the high end and reads the low end and then the high
    end again, each after a step of the span. vring is the mean of its
    levels over the last VRING_PERIODS periods of the two reads.
    """
    band, dac = _check_codes(band, dac)
    low, high = slope_span(dac)
    steps = [(SPAN_START, code_levels(band, high)), (SPAN_SETTLE, code_levels(band, low)),
             (SPAN_SETTLE, code_levels(band, high))]
    plan, windows = schedule(steps)
    body = supply_lines() + [f"v{net:<7} {net:<6} 0      0" for net in LEGS] + [ring_core()]
    name, stop = f"span_b{band}_c{low}_{high}", windows[-1][1]
    text = held_deck(header, netlist, "\n".join(pwl_lines(plan, CODE_NETS) + body), stop,
                     RING_SAVES, f"{name}.raw",
                     title=f"ring at codes {low} and {high} of band {band}")
    wave = run_deck(text, folder, name, stop)
    frequencies = segment_frequencies(wave, windows)
    vring = 0.5 * sum(late_mean(wave, "v(vring)", windows[index][1],
                                VRING_PERIODS / frequencies[index]) for index in (1, 2))
    return {low: frequencies[1], high: frequencies[2]}, vring


# ------------------------------------------------------------------------------
# Code search
# ------------------------------------------------------------------------------
def _target(target_hz):
    if isinstance(target_hz, bool) or not isinstance(target_hz, (int, float, numpy.floating)) \
            or not math.isfinite(target_hz) or target_hz <= 0:
        raise RingError(f"the target must be a positive frequency in Hz, got {target_hz!r}")
    return float(target_hz)


def _band_for(table, target_hz):
    """Binary search of the band at code 128, keeping the nearer bracketing band."""
    low, high = 0, BANDS - 1
    while high - low > 1:
        middle = (low + high) // 2
        if table(middle, 128) >= target_hz:
            low = middle
        else:
            high = middle
    error = {band: abs(math.log(table(band, 128) / target_hz)) for band in (low, high)}
    return min(error, key=error.get)


def _code_for(table, band, target_hz, steps=4):
    """Secant steps on the code within one band, keeping the nearest measured code."""
    code = 128
    other = CODES - 1 if table(band, code) < target_hz else 0
    for _ in range(steps):
        f_code, f_other = table(band, code), table(band, other)
        if f_code == f_other:
            break
        estimate = code + (target_hz - f_code) * (other - code) / (f_other - f_code)
        estimate = int(round(min(max(estimate, 0), CODES - 1)))
        if estimate in (code, other):
            break
        other, code = code, estimate
    measured = [c for (b, c) in table.points if b == band]
    return min(measured, key=lambda c: abs(table(band, c) - target_hz))


def find_codes(header, netlist, folder, target_hz, table=None):
    """Band and DAC code that bring the ring nearest target_hz, as (band, dac, Hz).

    The band comes from a binary search at code 128, keeping the nearer of
    the two bracketing bands, and the code from secant steps within that
    band. table is a RingTable whose measure callback supplies codes not yet
    measured; without one, each code is a run of measure_code.
    """
    target_hz = _target(target_hz)
    if table is None:
        table = RingTable({}, lambda band, code: measure_code(header, netlist, folder, band, code))
    if table.measure is None:
        raise RingError("the code search needs a table with a measure callback")
    band = _band_for(table, target_hz)
    dac = _code_for(table, band, target_hz)
    return band, dac, table(band, dac)
