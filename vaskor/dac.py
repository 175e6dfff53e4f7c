# ==============================================================================
# vaskor/dac.py   Ring DAC lines, steps and switching kicks
# ==============================================================================

import collections
import math
from pathlib import Path

import numpy

from vaskor import bench, spice
from vaskor.ringtable import COUNT

CODES      = 256
LOW_BITS   = 4
UNITS      = 15
UNIT_CODES = 2 ** LOW_BITS
BOUNDARIES = tuple(UNIT_CODES * cell - 1 for cell in range(1, UNITS + 1))
RING_NETS  = ([f"lsb{bit}n" for bit in range(LOW_BITS)]
              + [f"unit{cell}n" for cell in range(UNITS)])
DUMMY_NETS = ([f"lsb{bit}" for bit in range(LOW_BITS)]
              + [f"unit{cell}" for cell in range(UNITS)])
DAC_NETS   = RING_NETS + DUMMY_NETS


class DacError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Line levels
# ------------------------------------------------------------------------------
def check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, numpy.integer)) \
            or not 0 <= code < CODES:
        raise DacError(f"a DAC code must be an integer 0 to {CODES - 1}, got {code!r}")
    return int(code)


def line_levels(code):
    """Level (0 or 1 of vdd) of every DAC line for one code.

    A low lsbJn or unitKn steers its cell into vring, and a low lsbJ or unitK
    into the dummy node, so each pair is complementary. Bit J of the code
    sets lsbJ high, and unit K is on while the code's top four bits exceed K.
    """
    code = check_code(code)
    on = [(code >> bit) & 1 for bit in range(LOW_BITS)]
    on += [int(code >> LOW_BITS > cell) for cell in range(UNITS)]
    levels = {net: 1 - state for net, state in zip(RING_NETS, on)}
    levels.update({net: state for net, state in zip(DUMMY_NETS, on)})
    return levels


def supply_lines():
    """Supply and the 40 uA reference into its diode at nref."""
    return [
        "vdd     vdd    0      {vdd}",
        "iref    vdd    nref   dc 40u",
        "Nref    nref   nref   0  0  nmos_lvt  nfin=4  l=20n",
        "cw_nref nref   0      {wire_cap}",
    ]


# ------------------------------------------------------------------------------
# DC sweep
# ------------------------------------------------------------------------------
# One LSB is about 0.06% of the current into vring, and ngspice's default
# reltol of 1e-3 would leave two LSB of error in each point. The sweep deck
# holds the DAC alone, so it is cheap to solve to 1e-7 (under 0.0002 LSB).
SWEEP_OPTIONS = ".options reltol=1e-7 abstol=1e-15 vntol=1e-10 rshunt=1e12"
SWEEP_OFFSET  = 0.25


def gate_sources():
    """B-sources that set both lines of every cell from the code held on net code.

    The code is offset by a quarter so that floor() never meets a swept
    value a rounding error below an integer.
    """
    code = f"(v(code)+{SWEEP_OFFSET})"
    on = [f"(floor({code}/{2 ** bit})-2*floor({code}/{2 ** (bit + 1)}))"
          for bit in range(LOW_BITS)]
    on += [f"(floor({code}/{2 ** LOW_BITS}) > {cell} ? 1 : 0)" for cell in range(UNITS)]
    lines = []
    for ring_net, dummy_net, state in zip(RING_NETS, DUMMY_NETS, on):
        lines.append(f"b{ring_net:<8} {ring_net:<8} 0  v = v(vdd)*(1-{state})")
        lines.append(f"b{dummy_net:<8} {dummy_net:<8} 0  v = v(vdd)*{state}")
    return lines


def sweep_deck(header, netlist, vring, raw_name, supply=None, cell="ring_dac", extra=()):
    """DC sweep of the DAC's output current over every code with vring held.

    supply holds the lines that set vdd and nref, by default the 40 uA
    reference into its diode. extra holds further subcircuits, such as a
    seeded copy of the DAC.
    """
    if isinstance(vring, bool) or not isinstance(vring, (int, float, numpy.floating)) \
            or not math.isfinite(vring) or not 0 < vring < 1.5:
        raise DacError(f"vring must be a level in V, got {vring!r}")
    lines = [f"* DAC current over every code, vring held at {vring:.4f} V",
             f".include {header}", f".include {netlist}", ""] + list(extra)
    lines += list(supply) if supply is not None else supply_lines()
    lines += ["vcode   code   0      0"] + gate_sources()
    lines += [f"xdac    {' '.join(DAC_NETS)} nref vring vdd 0   {cell}",
              f"vhold   vring  0      {float(vring):.6f}",
              SWEEP_OPTIONS,
              ".control",
              f"dc vcode 0 {CODES - 1} 1",
              f"write {raw_name} i(vhold)",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def sweep_currents(plot):
    """DAC current into vring at each code from a sweep's plot."""
    current = plot.get("i(vhold)")
    if current is None:
        raise DacError("the sweep holds no current of vhold")
    current = numpy.real(numpy.asarray(current))
    if current.shape != (CODES,):
        raise DacError(f"the sweep holds {current.size} points, not {CODES}")
    if not numpy.all(numpy.isfinite(current)) or not numpy.all(current > 0):
        raise DacError("the sweep holds a current that is not finite and positive")
    return current


def dac_sweep(header, netlist, folder, vring, name="dac_sweep", **deck_options):
    """DAC current in A at every code, from one DC sweep."""
    folder = Path(folder)
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    before = bench.cpu_seconds()
    spice.run(sweep_deck(header, netlist, vring, raw.name, **deck_options), folder, name)
    currents = sweep_currents(spice.read_raw(raw))
    print(f"dac sweep {name}: {CODES} codes at vring {vring:.4f} V, "
          f"{bench.cpu_seconds() - before:.1f} CPU s", flush=True)
    return currents


# ------------------------------------------------------------------------------
# Steps in counts
# ------------------------------------------------------------------------------
def count_slope(f_low, f_high, i_low, i_high):
    """Frequency-detector counts per A of DAC current, from two measured codes.

    The frequency ratio is taken as a logarithm, so a span of many codes
    gives the local slope rather than its chord.
    """
    values = (f_low, f_high, i_low, i_high)
    if any(isinstance(value, bool) or not isinstance(value, (int, float, numpy.floating))
           or not math.isfinite(value) for value in values):
        raise DacError(f"the slope needs four finite numbers, got {values!r}")
    if not (f_low > 0 and f_high > 0):
        raise DacError(f"the slope needs positive frequencies, got {f_low!r} and {f_high!r}")
    if i_high == i_low:
        raise DacError("the pair's currents are equal, so the slope is undefined")
    slope = math.log(f_high / f_low) / COUNT / (i_high - i_low)
    if not slope > 0:
        raise DacError(f"the ring slows as its current rises ({slope:g} counts/A)")
    return slope


def step_counts(currents, slope):
    """Step from each code to the next in counts, index c holding c to c + 1."""
    currents = numpy.asarray(currents, dtype=float)
    if currents.shape != (CODES,) or not numpy.all(numpy.isfinite(currents)):
        raise DacError(f"a sweep needs {CODES} finite currents")
    if isinstance(slope, bool) or not math.isfinite(slope) or not slope > 0:
        raise DacError(f"the slope must be positive, got {slope!r}")
    return numpy.diff(currents) * slope


def step_extremes(steps):
    """(largest, its code, smallest, its code) of a step array; the first of equals.

    A step's code is its lower code.
    """
    steps = numpy.asarray(steps, dtype=float)
    if steps.ndim != 1 or steps.size == 0 or not numpy.all(numpy.isfinite(steps)):
        raise DacError("no finite steps to take the extremes of")
    high, low = int(numpy.argmax(steps)), int(numpy.argmin(steps))
    return float(steps[high]), high, float(steps[low]), low


UI_PER_CYCLE = 2
KINDS        = ("i_fall", "i_rise", "q_fall", "q_rise")

# ------------------------------------------------------------------------------
# Ring walk plans
# ------------------------------------------------------------------------------
# The walk and charge runs take their deck pieces from vaskor/ring.py at call
# time, because ring imports this module for the line levels.
#
# Each code of a walk is held for one segment, read from settle after its
# switch to its end. A move of more than one code lasts approach, and a jump
# of more than one unit cell lasts jump, each with the same read window.
#
# The old DAC rang pbias_dac for about 0.7 ns after every unit boundary (the
# off cells' drains recharged), so KICKING reads from 0.7 ns. After a
# one-code step the steered cells leave only vring's tail, which QUIET reads
# from 0.2 ns with the tail term. A move of 16 codes pulls pbias_dac, and
# the segment after it read 139 ppm from the same code's next segment when
# held 0.7 ns and 21 ppm when held 1.2 ns (band 3 at tt), so QUIET holds
# such moves 1.3 ns. Over 19 crossings at tt and ss_cold, QUIET with 1.2 ns
# moves read every kick within 0.00015 UI of segments held 2.0 ns and read
# from 1.2 ns, 0.00001 UI apart on average, as close as KICKING came. The
# same long run read through 0.5 ns windows instead of 0.8 ns moved by up
# to 0.00013 UI, which is the reading's own scatter.
#
# A read of 0.5 ns holds too few crossings for a line below about 3.5 GHz.
# WIDE reads 0.7 ns and holds its moves and jumps longer, for the end bands,
# where band 7 runs at 3.2 GHz and the walks jump seven cells. At ss_cold it
# read codes 0, 128 and 255 of band 7 within 2 ppm of 2.0 ns holds.
#
# Every plan opens with 2.2 ns, because the held start still ran 30 ppm fast
# at 1.6 ns and 13 ppm at 2.0 ns (band 3, code 88, tt) and that drift leaks
# into the first kicks.
Plan = collections.namedtuple("Plan", "start segment settle jump approach")

KICKING = Plan(start=2.2e-9, segment=1.2e-9, settle=0.7e-9, jump=1.4e-9, approach=1.2e-9)
QUIET   = Plan(start=2.2e-9, segment=0.7e-9, settle=0.2e-9, jump=1.8e-9, approach=1.3e-9)
WIDE    = Plan(start=2.2e-9, segment=0.9e-9, settle=0.2e-9, jump=2.2e-9, approach=1.6e-9)

# vring's time constant is fitted to each walk from this grid, because a 30%
# error in it moved a 0.018 UI kick read from 0.2 ns by 0.0005 UI. A tail
# term that has fallen below TAIL_FLOOR of its size by the read window is
# left out, because its column is then too small to solve for.
TAILS      = tuple(numpy.geomspace(60e-12, 300e-12, 34))
TAIL_FLOOR = 1e-3

# FIT_LIMIT is in cycles (RMS of a segment's crossings about its line),
# AGREE_LIMIT in UI (spread of one kick over the four crossing kinds) and
# FREQUENCY_LIMIT a share (spread of the steady frequency over the segments
# that hold one code). The last catches a plan too short for the cell: on
# the unsteered DAC the quiet plan read the frequency of code 239 806 ppm
# apart before the up switch and after the back switch. A 0.5 ns read
# window fixes a segment's steady frequency to about 15 ppm, so on the
# steered DAC one code read 6 to 36 ppm apart from segment to segment, in
# walks whose kicks agreed within 0.00015 UI with segments held 2 ns, and a
# ramp read 1.0 and 1.2 ns segments 27 to 31 ppm apart (scratch walks at tt
# and ss_hot); 60 ppm passes that scatter and still refuses a plan that
# leaves a tail unsettled.
FIT_LIMIT       = 2e-5
AGREE_LIMIT     = 2e-4
FREQUENCY_LIMIT = 60e-6

# ------------------------------------------------------------------------------
# DAC charge runs
# ------------------------------------------------------------------------------
# The current into vring still moved 12 nA 1.0 ns after a switch at code 224
# and under 1 nA at 1.2 ns, so each segment lasts 1.3 ns and its steady
# current is read over the last 0.2 ns. At reltol 1e-5 and a 20 ps step the
# DAC alone read every charge within 0.004 fC of 3 ns holds at reltol 1e-6
# and a 1 ps step, at half the CPU of a 10 ps step.
CHARGE_START   = 0.3e-9
CHARGE_SEGMENT = 1.3e-9
CHARGE_JUMP    = 1.6e-9
CHARGE_READ    = 0.2e-9
CHARGE_EDGE    = 20e-12
CHARGE_STEP    = "20p"
CHARGE_OPTIONS = ".options reltol=1e-5 abstol=1e-13"

# Largest charge error, in C, that a read window's drift may imply over its
# segment before the charge read on it is widened by that error. A current that
# is still moving leaves the charge uncertain, so the figure grows away from
# zero by the estimate rather than failing the run: a cell that settles slowly
# reads as a larger kick, never as no figure.
CHARGE_SETTLE_LIMIT = 0.01e-15


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
def _edges(edges):
    if not isinstance(edges, dict):
        raise DacError("crossings must be given as a dict of the four kinds")
    missing = [kind for kind in KINDS if kind not in edges]
    if missing:
        raise DacError(f"crossings lack the kinds {', '.join(missing)}")
    checked = {}
    for kind in KINDS:
        times = numpy.asarray(edges[kind], dtype=float)
        if times.ndim != 1 or not numpy.all(numpy.isfinite(times)):
            raise DacError(f"{kind} crossings are not a row of finite times")
        if numpy.any(numpy.diff(times) <= 0):
            raise DacError(f"{kind} crossings do not rise in time")
        checked[kind] = times
    return checked


def _bounds(bounds):
    bounds = numpy.asarray(bounds, dtype=float)
    if bounds.ndim != 1 or bounds.size < 3 or not numpy.all(numpy.isfinite(bounds)):
        raise DacError("a walk needs at least three finite bounds (two segments)")
    if numpy.any(numpy.diff(bounds) <= 0):
        raise DacError("the bounds of a walk must rise in time")
    return bounds


def _per_segment(value, count, name):
    values = numpy.broadcast_to(numpy.asarray(value, dtype=float), (count,)).copy() \
        if numpy.ndim(value) == 0 else numpy.asarray(value, dtype=float)
    if values.shape != (count,) or not numpy.all(numpy.isfinite(values)) \
            or numpy.any(values < 0):
        raise DacError(f"{name} needs one finite, non-negative value or one per segment "
                        f"({count})")
    return values


def _lows(crossings):
    try:
        crossings = list(crossings)
    except TypeError:
        raise DacError(f"crossings must be a list of lower codes, got {crossings!r}") from None
    lows = []
    for low in crossings:
        if isinstance(low, bool) or not isinstance(low, (int, numpy.integer)) \
                or not 0 <= low < CODES - 1:
            raise DacError(f"a crossing is named by its lower code, 0 to {CODES - 2}, "
                            f"got {low!r}")
        lows.append(int(low))
    if not lows:
        raise DacError("no crossings to walk")
    return sorted(set(lows))


# ------------------------------------------------------------------------------
# Phase kick from crossings
# ------------------------------------------------------------------------------
def segment_line(edges, opening, first, last, tail=None):
    """Steady phase line of one segment, from its crossings between first and last.

    The crossing count of each kind is fitted with its own offset, one
    frequency and, where tail is given, one term that decays with tail from
    the segment's opening switch. Returns (frequency in Hz, {kind: count of
    the line at last}, RMS misfit in cycles).
    """
    edges = _edges(edges)
    rows, counts, times = [], [], []
    for column, kind in enumerate(KINDS):
        inside = numpy.nonzero((edges[kind] > first) & (edges[kind] <= last))[0]
        if inside.size == 0:
            raise DacError(f"{kind} does not cross between {first * 1e9:.3f} and "
                            f"{last * 1e9:.3f} ns")
        rows += [column] * inside.size
        counts.append(inside.astype(float))
        times.append(edges[kind][inside])
    rows, counts, times = numpy.array(rows), numpy.concatenate(counts), numpy.concatenate(times)

    columns = [(rows == column).astype(float) for column in range(len(KINDS))]
    columns.append((times - last) * 1e9)
    if tail is not None and math.exp(-(first - opening) / tail) > TAIL_FLOOR:
        columns.append(numpy.exp(-(times - opening) / tail))
    basis = numpy.column_stack(columns)
    if counts.size < basis.shape[1] + 1:
        raise DacError(f"{counts.size} crossings between {first * 1e9:.3f} and "
                        f"{last * 1e9:.3f} ns are too few for a line")

    solution = numpy.linalg.lstsq(basis, counts, rcond=None)[0]
    misfit = float(numpy.sqrt(numpy.mean((basis @ solution - counts) ** 2)))
    offsets = {kind: float(solution[column]) for column, kind in enumerate(KINDS)}
    return float(solution[len(KINDS)]) * 1e9, offsets, misfit


def _tails(tails):
    tails = () if tails is None else tuple(float(tail) for tail in numpy.atleast_1d(tails))
    if any(not (math.isfinite(tail) and tail > 0) for tail in tails):
        raise DacError(f"tail time constants must be positive, got {tails!r}")
    return tails


def walk_lines(edges, bounds, settle, tail=None, lead=None):
    """(frequency, {kind: count}, last, misfit) of every segment of a walk for one tail.

    bounds holds the segment bounds t0 < t1 < ... < tN, of which t1 to tN-1
    are switching instants. Segment i is read from settle (one value or one
    per segment) after ti to lead before ti+1, so that no crossing read lies
    on a line edge. The opening segment is read without a tail term.
    """
    from vaskor import ring
    edges, bounds = _edges(edges), _bounds(bounds)
    count = bounds.size - 1
    settle = _per_segment(settle, count, "settle")
    lead = ring.EDGE / 2 if lead is None else float(lead)
    lines = []
    for index in range(count):
        opening, closing = bounds[index], bounds[index + 1]
        first = opening + settle[index]
        last = closing - lead if index + 1 < count else closing
        if not first < last:
            raise DacError(f"segment {index} from {opening * 1e9:.3f} to {closing * 1e9:.3f} ns "
                            f"leaves nothing to read after settling")
        frequency, counts, misfit = segment_line(edges, opening, first, last,
                                                 tail if index else None)
        lines.append((frequency, counts, last, misfit))
    return lines


Walk = collections.namedtuple("Walk", "kicks tail spread disagreement frequencies")


def read_walk(edges, bounds, settle, tails=TAILS, lead=None, labels=None):
    """Kick in UI at each inner bound of a walk, with the checks of its reading.

    A kick is the ring's phase after the switch over an ideal step of
    frequency at the switching instant, positive when the ring gained phase,
    and the mean of the four kinds. Of tails, the time constant whose lines
    fit the whole walk best is kept. labels names the steady state of each
    segment (its code), and segments after the opening one that share a label
    must share a frequency. Returns Walk(kicks, tail, widest spread over the
    kinds in UI, widest frequency spread over a label, each segment's steady
    frequency in Hz).
    """
    def score(fit):
        return sum(line[3] ** 2 for line in fit[1])

    tails = sorted(_tails(tails))
    fits = [(tail, walk_lines(edges, bounds, settle, tail, lead)) for tail in tails]

    # parabola in log(tail) through the best candidate and its neighbours
    if len(fits) >= 3:
        best = min(range(1, len(fits) - 1), key=lambda index: score(fits[index]))
        (x0, x1, x2) = numpy.log(tails[best - 1:best + 2])
        (y0, y1, y2) = [score(fit) for fit in fits[best - 1:best + 2]]
        below = (x1 - x0) * (y1 - y2) - (x1 - x2) * (y1 - y0)
        if below != 0:
            above = (x1 - x0) ** 2 * (y1 - y2) - (x1 - x2) ** 2 * (y1 - y0)
            vertex = math.exp(min(max(x1 - 0.5 * above / below, x0), x2))
            fits.append((vertex, walk_lines(edges, bounds, settle, vertex, lead)))
    fits.append((None, walk_lines(edges, bounds, settle, None, lead)))
    tail, lines = min(fits, key=score)

    bounds = _bounds(bounds)
    for index, (_, _, _, misfit) in enumerate(lines):
        if misfit > FIT_LIMIT:
            raise DacError(f"segment {index} from {bounds[index] * 1e9:.3f} to "
                            f"{bounds[index + 1] * 1e9:.3f} ns is not steady: its crossings "
                            f"lie {misfit:.2g} cycles from a line")

    disagreement = 0.0
    if labels is not None:
        labels = list(labels)
        if len(labels) != len(lines):
            raise DacError(f"{len(labels)} labels for {len(lines)} segments")
        spreads = {}
        for label in dict.fromkeys(labels[1:]):
            hertz = [line[0] for line, name in zip(lines[1:], labels[1:]) if name == label]
            spreads[label] = (max(hertz) - min(hertz)) / numpy.mean(hertz)
        worst = max(spreads, key=spreads.get)
        if spreads[worst] > FREQUENCY_LIMIT:
            raise DacError(f"the segments at {worst} read frequencies {spreads[worst] * 1e6:.0f} "
                            f"ppm apart, so they have not settled for this plan")
        disagreement = spreads[worst]

    kicks = numpy.empty((len(lines) - 1, len(KINDS)))
    for index in range(len(lines) - 1):
        switch = bounds[index + 1]
        (f_before, before, end_before, _), (f_after, after, end_after, _) = lines[index:index + 2]
        for column, kind in enumerate(KINDS):
            at_before = before[kind] + f_before * (switch - end_before)
            at_after = after[kind] + f_after * (switch - end_after)
            kicks[index, column] = UI_PER_CYCLE * (at_after - at_before)
    spread = kicks.max(axis=1) - kicks.min(axis=1)
    worst = int(numpy.argmax(spread))
    if spread[worst] > AGREE_LIMIT:
        raise DacError(f"the crossing kinds disagree on the kick at "
                        f"{bounds[worst + 1] * 1e9:.3f} ns by {spread[worst]:.2g} UI")
    return Walk(kicks.mean(axis=1), tail, float(spread[worst]), disagreement,
                [line[0] for line in lines])


def phase_kicks(edges, bounds, settle, tails=TAILS, lead=None, labels=None):
    """Kick in UI at each inner bound of a walk (see read_walk)."""
    return read_walk(edges, bounds, settle, tails, lead, labels).kicks


# ------------------------------------------------------------------------------
# Charge kick from the current into vring
# ------------------------------------------------------------------------------
def _integral(t, y, start, end):
    """Trapezoid integral of y from start to end, with the ends interpolated."""
    inside = (t > start) & (t < end)
    x = numpy.concatenate([[start], t[inside], [end]])
    values = numpy.concatenate([[numpy.interp(start, t, y)], y[inside], [numpy.interp(end, t, y)]])
    return float(numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(x)))


def switch_charges(t, current, bounds, read, edge):
    """Charge in C beyond an ideal current step at each inner bound of a walk.

    bounds holds the segment bounds, the inner ones at the middle of each
    line edge. Each segment's steady current is its mean over the read window
    that ends where the next edge starts. The ideal step changes from the
    old steady current to the new at the switching instant.

    Where a read window's current still moves, its drift times the segment's
    length estimates the charge error; past CHARGE_SETTLE_LIMIT the charge of
    the switch into that segment is widened away from zero by the estimate,
    and a line says so.
    """
    t = numpy.asarray(t, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or t.size < 4:
        raise DacError("the current needs matching rows of time and value")
    if not (numpy.all(numpy.isfinite(t)) and numpy.all(numpy.isfinite(current))):
        raise DacError("the current holds a value that is not finite")
    if numpy.any(numpy.diff(t) <= 0):
        raise DacError("time does not rise")
    bounds = _bounds(bounds)
    if not (math.isfinite(read) and read > 0 and math.isfinite(edge) and edge >= 0):
        raise DacError("read and edge must be positive times")
    if bounds[0] < t[0] or bounds[-1] > t[-1] + 1e-15:
        raise DacError(f"the walk runs from {bounds[0] * 1e9:.3f} to {bounds[-1] * 1e9:.3f} ns, "
                        f"outside the wave")

    count = bounds.size - 1
    steady, ends, errors = [], [], []
    for index in range(count):
        end = bounds[index + 1] - edge / 2 if index + 1 < count else bounds[-1]
        start = end - read
        if start <= bounds[index] + edge / 2:
            raise DacError(f"segment {index} is shorter than its read window")
        level = _integral(t, current, start, end) / read
        drift = (_integral(t, current, start + read / 2, end)
                 - _integral(t, current, start, start + read / 2)) / (read / 2)
        error = abs(drift) * (end - bounds[index])
        if error > CHARGE_SETTLE_LIMIT:
            print(f"segment {index}: the current still moves by {drift * 1e9:.3g} nA over "
                  f"its read window, so its charge is widened by {error * 1e15:.4f} fC",
                  flush=True)
        else:
            error = 0.0
        steady.append(level)
        ends.append(end)
        errors.append(error)

    charges = numpy.empty(count - 1)
    for index in range(count - 1):
        switch, end = bounds[index + 1], ends[index + 1]
        total = _integral(t, current, switch - edge / 2, end)
        charge = total - steady[index] * edge / 2 - steady[index + 1] * (end - switch)
        charges[index] = charge + math.copysign(errors[index + 1], charge)
    return charges


def injection(time, charge, width=20e-12, node="vring"):
    """A triangular current pulse of charge (C) into node, starting at time."""
    if not (math.isfinite(time) and time > 0 and math.isfinite(charge)
            and math.isfinite(width) and width > 0):
        raise DacError("an injection needs a positive start, a finite charge and a width")
    peak = 2 * charge / width
    return (f"iinject 0      {node}  pwl(0 0 {time:.6g} 0 {time + width / 2:.6g} {peak:.6g} "
            f"{time + width:.6g} 0)")


# ------------------------------------------------------------------------------
# Walks
# ------------------------------------------------------------------------------
def walk_codes(lows):
    """Codes of a walk over crossings, each up and back: low, low + 1, low, next low, ..."""
    codes = []
    for low in _lows(lows):
        codes += [low, low + 1, low]
    return codes


def crossing_table(lows, kicks):
    """{low: (up, back)} from the kicks at every switch of walk_codes(lows)."""
    lows = _lows(lows)
    kicks = numpy.asarray(kicks, dtype=float)
    if kicks.shape != (3 * len(lows) - 1,):
        raise DacError(f"a walk over {len(lows)} crossings has {3 * len(lows) - 1} switches, "
                        f"got {kicks.size} kicks")
    return {low: (float(kicks[3 * index]), float(kicks[3 * index + 1]))
            for index, low in enumerate(lows)}


def _many_cells(code_a, code_b):
    return abs((code_a >> LOW_BITS) - (code_b >> LOW_BITS)) > 1


def walk_steps(codes, first, segment, jump, approach=None):
    """(duration, code) of each segment of a walk.

    A move of one code lasts segment, a move of more codes within one unit
    cell approach (segment where None), and a jump of more cells jump.
    """
    codes = list(codes)
    if not codes or any(isinstance(code, bool) or not isinstance(code, (int, numpy.integer))
                        or not 0 <= code < CODES for code in codes):
        raise DacError(f"a walk needs codes 0 to {CODES - 1}, got {codes!r}")
    approach = segment if approach is None else approach
    steps = [(first, codes[0])]
    for previous, code in zip(codes, codes[1:]):
        if _many_cells(previous, code):
            steps.append((jump, code))
        else:
            steps.append((approach if abs(code - previous) > 1 else segment, code))
    return steps


def plan_steps(codes, plan):
    """walk_steps of codes under a walk plan."""
    return walk_steps(codes, plan.start, plan.segment, plan.jump, plan.approach)


def walk_frequencies(codes, frequencies):
    """{code: Hz} from a walk's segments, the mean over each code's segments
    after the opening one."""
    codes, frequencies = list(codes), list(frequencies)
    if len(codes) != len(frequencies) or len(codes) < 2:
        raise DacError(f"{len(codes)} codes for {len(frequencies)} segment frequencies")
    by_code = collections.defaultdict(list)
    for code, hertz in zip(codes[1:], frequencies[1:]):
        if isinstance(hertz, bool) or not isinstance(hertz, (int, float, numpy.floating)) \
                or not math.isfinite(hertz) or not hertz > 0:
            raise DacError(f"code {code} has no positive frequency, got {hertz!r}")
        by_code[code].append(float(hertz))
    return {code: float(numpy.mean(values)) for code, values in by_code.items()}


def wave_walk(wave, steps, windows, plan, labels, name="walk"):
    """Walk read from the waves of a ring run through walk_steps' segments.

    windows holds each segment's (start, end) as ring.schedule gives them,
    and every read window lasts plan.segment - plan.settle, whatever the
    segment's length.
    """
    from vaskor import ring
    if len(steps) != len(windows):
        raise DacError(f"{len(steps)} steps for {len(windows)} windows")
    stop = windows[-1][1]
    bounds = [0.0] + [start + ring.EDGE / 2 for start, _ in windows[1:]] + [stop]
    read = plan.segment - plan.settle
    settle = [duration - read for duration, _ in steps]
    walk = read_walk(ring._ring_crossings(wave), bounds, settle, labels=labels)
    tail = "none" if walk.tail is None else f"{walk.tail * 1e12:.0f} ps"
    print(f"kick walk {name}: tail {tail}, kinds within {walk.spread:.1e} UI, "
          f"codes within {walk.disagreement * 1e6:.1f} ppm", flush=True)
    return walk


def ring_walk(header, netlist, folder, band, codes, name, plan=KICKING, extra=(),
              labels=None):
    """Walk of a held-start ring-only run through codes (see read_walk).

    The DAC, ring and four clock buffers run as in ring.measure_table, each
    code held for one segment of plan. A code may repeat, which makes a null
    switch, and extra holds further deck lines such as an injection. labels
    replaces the codes as the names of the segments' steady states, for runs
    whose extra lines change the frequency.
    """
    from vaskor import ring
    codes = list(codes)
    if len(codes) < 2:
        raise DacError("a walk needs at least two codes")
    steps = plan_steps(codes, plan)
    schedule, windows = ring.schedule([(duration, ring.code_levels(band, code))
                                       for duration, code in steps])
    stop = windows[-1][1]
    body = supply_lines() + [f"v{net:<7} {net:<6} 0      0" for net in ring.LEGS]
    body += [ring.ring_core()] + list(extra)
    text = ring.held_deck(header, netlist,
                          "\n".join(ring.pwl_lines(schedule, ring.CODE_NETS) + body),
                          stop, ring.RING_SAVES, f"{name}.raw",
                          title=f"ring walk over {len(codes)} codes of band {band}")
    wave = ring.run_deck(text, folder, name, stop)
    return wave_walk(wave, steps, windows, plan, codes if labels is None else labels, name)


def kick_walk(header, netlist, folder, band, crossings, name=None, plan=KICKING,
              opening=None, closing=None):
    """({low: (up_ui, down_ui)}, {code: Hz}) of each crossing, from one walk.

    One held-start ring-only run at band walks the crossings in rising order,
    each from low to low + 1 and back, and moves on to the next low. The run
    may open on the code opening and close on the code closing, whose
    frequencies join those of walk_frequencies. The opening code's is read
    at the end of the start.
    """
    lows = _lows(crossings)
    codes = walk_codes(lows)
    if opening is not None:
        codes = [check_code(opening)] + codes
    if closing is not None:
        codes = codes + [check_code(closing)]
    if name is None:
        name = f"kicks_b{band}_c{lows[0]}_{len(lows)}_{plan.segment * 1e12:.0f}ps"
    walk = ring_walk(header, netlist, folder, band, codes, name, plan)
    offset = 0 if opening is None else 1
    table = crossing_table(lows, walk.kicks[offset:offset + 3 * len(lows) - 1])
    hertz = walk_frequencies(codes, walk.frequencies)
    if opening is not None:
        hertz.setdefault(codes[0], walk.frequencies[0])
    return table, hertz


def ring_kicks(header, netlist, folder, band, crossings, name=None, plan=KICKING):
    """Phase kick in UI of each crossing up and back, as {low: (up_ui, down_ui)}."""
    return kick_walk(header, netlist, folder, band, crossings, name, plan)[0]


def ramp_codes(first, last):
    """Codes of a ramp from first up to last and back, one code a step."""
    first, last = check_code(first), check_code(last)
    if not last > first:
        raise DacError(f"a ramp needs its last code above its first, got {first} and {last}")
    return list(range(first, last + 1)) + list(range(last - 1, first - 1, -1))


def ramp_table(first, last, kicks):
    """{low: (up, back)} for every crossing of a ramp from the kicks at its switches."""
    count = check_code(last) - check_code(first)
    kicks = numpy.asarray(kicks, dtype=float)
    if kicks.shape != (2 * count,):
        raise DacError(f"a ramp over {count} crossings has {2 * count} switches, "
                       f"got {kicks.size} kicks")
    return {first + index: (float(kicks[index]), float(kicks[2 * count - 1 - index]))
            for index in range(count)}


def ramp_kicks(header, netlist, folder, band, first, last, name=None, plan=QUIET):
    """Phase kick in UI of every crossing from first to last, up and back, as
    {low: (up_ui, down_ui)}, from one walk that ramps up one code a step and
    comes back the same way.

    Every segment follows a one-code step, so no segment carries the slow
    tail that a move of several codes leaves on pbias_dac.
    """
    codes = ramp_codes(first, last)
    if name is None:
        name = f"ramp_b{band}_c{first}_{last}_{plan.segment * 1e12:.0f}ps"
    walk = ring_walk(header, netlist, folder, band, codes, name, plan)
    return ramp_table(first, last, walk.kicks)


Worst = collections.namedtuple("Worst", "value key low direction")


def worst_crossing(tables, directions=("up", "back")):
    """The kick of largest magnitude, with its sign, over {key: {low: (up, back)}}.

    key names a band, a seed or a die. directions limits the search to up,
    back or both. Of equal magnitudes the first in the tables' order is kept.
    """
    if any(direction not in ("up", "back") for direction in directions) or not directions:
        raise DacError(f"directions are up and back, got {directions!r}")
    worst = None
    for key, table in dict(tables).items():
        for low, pair in dict(table).items():
            if len(pair) != 2:
                raise DacError(f"{key}, crossing {low}: need an up and a back kick, got {pair!r}")
            for direction, value in zip(("up", "back"), pair):
                if direction not in directions:
                    continue
                if isinstance(value, bool) or not isinstance(value, (int, float, numpy.floating)) \
                        or not math.isfinite(value):
                    raise DacError(f"{key}, crossing {low} {direction}: {value!r} is not a "
                                    f"finite kick")
                if worst is None or abs(value) > abs(worst.value):
                    worst = Worst(float(value), key, low, direction)
    if worst is None:
        raise DacError("no kicks to take the worst of")
    return worst


def crossing_name(low, direction):
    """'low to low + 1' going up, 'low + 1 to low' coming back."""
    if direction not in ("up", "back"):
        raise DacError(f"directions are up and back, got {direction!r}")
    return f"{low} to {low + 1}" if direction == "up" else f"{low + 1} to {low}"


# ------------------------------------------------------------------------------
# DAC charge
# ------------------------------------------------------------------------------
def charge_deck(header, netlist, vring, steps, raw_name, supply=None, cell="ring_dac",
                extra=()):
    """Transient of the DAC alone through (duration, code) steps, with vring held."""
    from vaskor import ring
    if isinstance(vring, bool) or not isinstance(vring, (int, float, numpy.floating)) \
            or not math.isfinite(vring) or not 0 < vring < 1.5:
        raise DacError(f"vring must be a level in V, got {vring!r}")
    schedule, windows = ring.schedule([(duration, line_levels(code))
                                       for duration, code in steps])
    stop = windows[-1][1]
    lines = [f"* DAC charge kicks, vring held at {vring:.4f} V",
             f".include {header}", f".include {netlist}", ""] + list(extra)
    lines += list(supply) if supply is not None else supply_lines()
    lines += ring.pwl_lines(schedule, DAC_NETS, edge=CHARGE_EDGE)
    lines += [f"xdac    {' '.join(DAC_NETS)} nref vring vdd 0   {cell}",
              f"vhold   vring  0      {float(vring):.6f}",
              CHARGE_OPTIONS,
              ".control",
              "save i(vhold)",
              f"tran {CHARGE_STEP} {stop * 1e12:.1f}p 0 {CHARGE_STEP}",
              f"write {raw_name} i(vhold)",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines), windows


def charge_kicks(header, netlist, folder, vring, crossings, name=None, supply=None,
                 cell="ring_dac", extra=()):
    """Charge in fC into vring beyond the new code's steady current, as
    {low: (up_fc, down_fc)}.

    The DAC alone drives vring held at a level and walks the crossings as
    ring_kicks does, with CHARGE_EDGE line edges. supply and extra serve a
    seeded bias and DAC copy, as in dac_sweep.
    """
    from vaskor import ring
    lows = _lows(crossings)
    codes = walk_codes(lows)
    if name is None:
        name = f"charge_c{lows[0]}_{len(lows)}_{vring * 1e3:.0f}mv"
    steps = walk_steps(codes, CHARGE_START, CHARGE_SEGMENT, CHARGE_JUMP)
    text, windows = charge_deck(header, netlist, vring, steps, f"{name}.raw", supply, cell, extra)
    stop = windows[-1][1]
    wave = ring.run_deck(text, folder, name, stop)
    if "i(vhold)" not in wave:
        raise DacError(f"{name} did not save the current of vhold")

    bounds = [0.0] + [start + CHARGE_EDGE / 2 for start, _ in windows[1:]] + [stop]
    charges = switch_charges(wave["time"], wave["i(vhold)"], bounds, CHARGE_READ, CHARGE_EDGE)
    return crossing_table(lows, charges * 1e15)
