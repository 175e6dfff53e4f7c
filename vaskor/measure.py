# ==============================================================================
# vaskor/measure.py   Waveform and bit-stream measurements for the benches
# ==============================================================================

import numpy


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def number(value, name, positive=False, error=ValueError):
    """value as a float; error is raised if it is no number, not finite, or
    (with positive) not above zero. The model's modules pass their own error."""
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise error(f"{name} must be a number, got {value!r}") from None
    if not numpy.isfinite(value):
        raise error(f"{name} is not finite: {value}")
    if positive and value <= 0:
        raise error(f"{name} must be positive, got {value}")
    return value


def _count(value, name, minimum=0):
    if isinstance(value, bool) or not isinstance(value, (int, numpy.integer)):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if value < minimum:
        raise ValueError(f"{name} must be at least {minimum}, got {value}")
    return int(value)


def _array(values, name):
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a numeric array") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if not numpy.all(numpy.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def waveform(t, *signals, names=("v",)):
    """Times and signals as float arrays, checked: finite, one value a time, rising times."""
    t = _array(t, "t")
    if t.size < 2:
        raise ValueError(f"t has {t.size} points, at least 2 are needed")
    if numpy.any(numpy.diff(t) <= 0):
        raise ValueError("t is not strictly increasing")
    arrays = []
    for signal, name in zip(signals, names):
        array = _array(signal, name)
        if array.size != t.size:
            raise ValueError(f"{name} has {array.size} points and t has {t.size}")
        arrays.append(array)
    return (t, *arrays)


def _bits(values, name):
    array = numpy.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty one-dimensional sequence")
    try:
        numeric = array.astype(float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} holds a value that is not a bit") from None
    if not numpy.all((numeric == 0) | (numeric == 1)):
        raise ValueError(f"{name} holds a value other than 0 or 1")
    return numeric.astype(numpy.int8)


# ------------------------------------------------------------------------------
# Edges and clocks
# ------------------------------------------------------------------------------

def crossings(t, v, level, direction="rise"):
    """Linearly interpolated times where v crosses level."""
    t, v = waveform(t, v)
    level = number(level, "level")
    if direction not in ("rise", "fall", "both"):
        raise ValueError(f"direction must be rise, fall or both, got {direction!r}")

    above = v >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    if direction == "rise":
        selected = rising
    elif direction == "fall":
        selected = falling
    else:
        selected = rising | falling

    index = numpy.nonzero(selected)[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def _rising_after_skip(t, v, level, skip, name="v"):
    skip = _count(skip, "skip")
    edges = crossings(t, v, level, "rise")[skip:]
    if edges.size < 4:
        raise ValueError(f"{name} has {max(edges.size - 1, 0)} whole periods after "
                         f"skipping {skip} edges, at least 3 are needed")

    # A glitch or a missing edge shows as one period far from the others
    periods = numpy.diff(edges)
    typical = numpy.median(periods)
    if numpy.any(numpy.abs(periods - typical) > 0.25 * typical):
        raise ValueError(f"{name} has a period more than 25% from its median "
                         f"({typical:.4g} s)")
    return edges


def frequency(t, v, level, skip=2) -> float:
    """Mean frequency over the rising crossings after the first skip."""
    edges = _rising_after_skip(t, v, level, skip)
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def duty_cycle(t, v, level, skip=2) -> float:
    """Time above level over whole periods, in percent."""
    edges = _rising_after_skip(t, v, level, skip)
    falls = crossings(t, v, level, "fall")

    high = 0.0
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise ValueError(f"period starting at {start:.4g} s has {inside.size} "
                             f"falling crossings")
        high += inside[0] - start
    return float(100.0 * high / (edges[-1] - edges[0]))


def skew(t, a, b, level, nominal, skip=2) -> float:
    """Mean delay from each rising edge of a to the next of b, less nominal."""
    t, a, b = waveform(t, a, b, names=("a", "b"))
    nominal = number(nominal, "nominal")
    skip = _count(skip, "skip")
    edges_a = crossings(t, a, level, "rise")[skip:]
    edges_b = crossings(t, b, level, "rise")

    following = numpy.searchsorted(edges_b, edges_a, side="left")
    paired = following < edges_b.size
    if numpy.count_nonzero(paired) < 3:
        raise ValueError(f"only {numpy.count_nonzero(paired)} edges of a are followed "
                         f"by an edge of b, at least 3 are needed")
    delays = edges_b[following[paired]] - edges_a[paired]
    return float(delays.mean() - nominal)


def edge_time(t, v, low, high, direction="rise", skip=2) -> float:
    """Mean transition time between the levels low and high."""
    low = number(low, "low")
    high = number(high, "high")
    if not low < high:
        raise ValueError(f"low ({low}) must be below high ({high})")
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be rise or fall, got {direction!r}")
    skip = _count(skip, "skip")

    # Each transition runs from its start level to the first crossing of its
    # end level, which must come before the next start (a runt fails).
    first, last = (low, high) if direction == "rise" else (high, low)
    starts = crossings(t, v, first, direction)[skip:]
    ends = crossings(t, v, last, direction)
    following = numpy.searchsorted(ends, starts, side="left")
    paired = following < ends.size
    if not numpy.any(paired):
        raise ValueError(f"no whole {direction} transition after skipping {skip}")
    finish = ends[following[paired]]
    following_starts = starts[1:finish.size + 1]
    if numpy.any(finish[:following_starts.size] > following_starts):
        raise ValueError(f"a {direction} transition does not reach {last}")
    return float(numpy.mean(finish - starts[paired]))


# ------------------------------------------------------------------------------
# Sampling and bit comparison
# ------------------------------------------------------------------------------

def sample(t, v, times, threshold):
    """Bits of v at the given times, 1 where v is above threshold."""
    t, v = waveform(t, v)
    times = _array(times, "times")
    threshold = number(threshold, "threshold")
    if times.size == 0:
        raise ValueError("times is empty")
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("a sampling time lies outside the waveform")
    return (numpy.interp(times, t, v) > threshold).astype(numpy.int8)


def compare_bits(sent, received, max_delay, min_bits=127):
    """Errors, bits compared and delay, with received lagging sent.

    At delay d, received[i] is compared with sent[i - d] wherever both exist.
    The delay with the fewest errors is chosen, the smallest on a tie.
    Polarity is never searched.
    """
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    max_delay = _count(max_delay, "max_delay")
    min_bits = _count(min_bits, "min_bits", 1)

    best = None
    for delay in range(max_delay + 1):
        overlap = min(received.size - delay, sent.size)
        if overlap < min_bits:
            raise ValueError(f"only {max(overlap, 0)} bits overlap at delay {delay}, "
                             f"at least {min_bits} are needed")
        errors = int(numpy.count_nonzero(received[delay:delay + overlap]
                                         != sent[:overlap]))
        if best is None or errors < best[0]:
            best = (errors, overlap, delay)
    return best


def edge_violations(data, edge) -> int:
    """Edge samples that differ from two equal data bits on either side."""
    data = _bits(data, "data")
    edge = _bits(edge, "edge")
    if data.size < 2:
        raise ValueError("data needs at least 2 bits")
    if edge.size not in (data.size - 1, data.size):
        raise ValueError(f"edge has {edge.size} bits for {data.size} data bits")

    edge = edge[:data.size - 1]
    steady = data[:-1] == data[1:]
    return int(numpy.count_nonzero(steady & (edge != data[:-1])))


# ------------------------------------------------------------------------------
# Eye and pulse response
# ------------------------------------------------------------------------------

def eye_height(t, v, ui, bits, t_first, phases=64, max_delay=16, min_bits=127):
    """Height in volts, phase in UI and delay in UI of the most open eye.

    Bit k is taken to start at t_first + (k + delay) * ui. Only UIs that lie
    wholly within the waveform are counted, and every searched delay must
    leave at least min_bits of them.
    """
    t, v = waveform(t, v)
    ui = number(ui, "ui", positive=True)
    t_first = number(t_first, "t_first")
    bits = _bits(bits, "bits")
    phases = _count(phases, "phases", 1)
    max_delay = _count(max_delay, "max_delay")
    min_bits = _count(min_bits, "min_bits", 1)
    offsets = numpy.arange(phases) / phases

    best = None
    for delay in range(max_delay + 1):
        starts = t_first + (numpy.arange(bits.size) + delay) * ui
        whole = (starts >= t[0]) & (starts + ui <= t[-1])
        if numpy.count_nonzero(whole) < min_bits:
            raise ValueError(f"only {numpy.count_nonzero(whole)} whole UIs at delay "
                             f"{delay}, at least {min_bits} are needed")
        used = bits[whole]
        if used.min() == used.max():
            raise ValueError(f"the bits at delay {delay} hold no 0 or no 1")

        times = starts[whole, None] + offsets[None, :] * ui
        samples = numpy.interp(times, t, v)
        heights = samples[used == 1].min(axis=0) - samples[used == 0].max(axis=0)
        phase = int(numpy.argmax(heights))
        if best is None or heights[phase] > best[0]:
            best = (float(heights[phase]), float(offsets[phase]), delay)
    return best


def pulse_response_peak(t, v):
    """Time and value of the largest sample of a pulse response."""
    t, v = waveform(t, v)
    index = int(numpy.argmax(v))
    return float(t[index]), float(v[index])


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------

def energy_pj_per_bit(t, i_supply, vdd, t_start, t_stop, bitrate) -> float:
    """Energy from the supply per bit over [t_start, t_stop], in pJ.

    The supply current follows ngspice, negative while the source delivers
    power. A mean that is zero or positive points to a wiring fault and fails.
    """
    t, current = waveform(t, i_supply, names=("i_supply",))
    vdd = number(vdd, "vdd", positive=True)
    bitrate = number(bitrate, "bitrate", positive=True)
    t_start = number(t_start, "t_start")
    t_stop = number(t_stop, "t_stop")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(f"window {t_start:.4g} to {t_stop:.4g} s is not inside "
                         f"the waveform ({t[0]:.4g} to {t[-1]:.4g} s)")

    inside = (t > t_start) & (t < t_stop)
    times = numpy.concatenate(([t_start], t[inside], [t_stop]))
    values = numpy.interp(times, t, current)
    charge = numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(times))
    mean = charge / (t_stop - t_start)
    if mean >= 0:
        raise ValueError(f"mean supply current is {mean:.4g} A, the source is not "
                         f"delivering power")
    return float(-mean * vdd / bitrate * 1e12)
