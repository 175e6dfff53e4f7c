# ==============================================================================
# vaskor/eye.py   Front-end waveforms and eyes of the model
# ==============================================================================
import math

import numpy
from scipy import special

from vaskor import driver, measure

UI            = driver.BIT_PERIOD
RESPONSE_SPAN = 128
PHASES        = 32
TARGET_RATE   = 1e-12
STAGES        = (("pad", "mid"), ("mid_alone", "ctle_alone"))


class EyeError(ValueError):
    pass


def _vector(values, name):
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise EyeError(f"{name} is not a numeric array") from None
    if array.ndim != 1 or array.size < 2:
        raise EyeError(f"{name} must be a one-dimensional array of two or more values")
    if not numpy.all(numpy.isfinite(array)):
        raise EyeError(f"{name} holds a value that is not finite")
    return array


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise EyeError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise EyeError(f"{name} must be finite and positive, got {value}")
    return value


def symbols(bits):
    """+1 and -1 for the bits 1 and 0, with None (electrical idle) as 0."""
    if isinstance(bits, numpy.ndarray) and bits.dtype.kind in "iu":
        wrong = numpy.nonzero((bits != 0) & (bits != 1))[0]
        if wrong.size:
            raise EyeError(f"bit {wrong[0]} is {bits[wrong[0]]}, not 0, 1 or None")
        return 2.0 * bits - 1.0
    values = []
    for index, bit in enumerate(bits):
        if bit is None:
            values.append(0.0)
        elif bit in (0, 1) and not isinstance(bit, bool):
            values.append(2.0 * bit - 1.0)
        else:
            raise EyeError(f"bit {index} is {bit!r}, not 0, 1 or None")
    return numpy.array(values)


# ------------------------------------------------------------------------------
# Eye height, one function for model and transistors
# ------------------------------------------------------------------------------
def eye_height(t, v, bits, t_first, max_delay=8, phases=64):
    """Height in volts, phase and delay in UI of the most open noise-off eye.

    The lowest 1 less the highest 0 at the phase where that is largest, over
    every bit of bits, with bit k taken to start at t_first + (k + delay) UI.
    """
    return measure.eye_height(t, v, UI, bits, t_first, phases=phases, max_delay=max_delay,
                              min_bits=len(bits))


# ------------------------------------------------------------------------------
# Front-end model
# ------------------------------------------------------------------------------
class FrontEndModel:
    """Each CTLE stage as its linear response followed by its measured static transfer.

    t and first_symbol are the small-signal response at the first stage's
    output to one +1 symbol of the driver from a balanced line, on a uniform
    grid from the start of the bit's ramp. kernel holds the second stage's
    impulse response times the grid step, at the lags kernel_t on the same
    step. The static sweep (pad, mid, ctle, la) gives each stage's transfer,
    taken as F(y / g) on the stage's small-signal output y, where g is the
    slope of F at zero. The sampler input follows from the CTLE output
    through the LA's static transfer and its delay.
    """

    def __init__(self, t, first_symbol, kernel_t, kernel, static, la_delay_s):
        t = _vector(t, "t")
        response = _vector(first_symbol, "first_symbol")
        if t.size != response.size:
            raise EyeError(f"the symbol response has {response.size} points and t {t.size}")
        step = t[1] - t[0]
        if t[0] != 0 or step <= 0 or not numpy.allclose(numpy.diff(t), step, rtol=1e-6,
                                                        atol=0):
            raise EyeError("the symbol response must start at 0 on a uniform grid")
        keep = t <= RESPONSE_SPAN * UI
        self.t = t[keep]
        self.response = response[keep]
        self.step = step

        kernel_t = _vector(kernel_t, "kernel_t")
        kernel = _vector(kernel, "kernel")
        if kernel_t.size != kernel.size:
            raise EyeError(f"the kernel has {kernel.size} points and its lags {kernel_t.size}")
        lead = -kernel_t[0] / step
        if not numpy.allclose(numpy.diff(kernel_t), step, rtol=1e-6, atol=0) or lead < 0 \
                or abs(lead - round(lead)) > 1e-6:
            raise EyeError("the kernel's lags must lie on the response's grid from 0 or before")
        self.kernel = kernel
        self.kernel_lead = int(round(lead))

        keys = ("pad", "mid", "ctle", "la", "mid_alone", "ctle_alone")
        try:
            sweep = {key: _vector(static[key], f"static {key}") for key in keys}
        except (KeyError, TypeError):
            raise EyeError("the static transfer must hold " + ", ".join(keys)) from None
        if len({values.size for values in sweep.values()}) != 1:
            raise EyeError("the static transfer's vectors differ in length")
        for name in ("pad", "mid", "ctle", "mid_alone"):
            if numpy.any(numpy.diff(sweep[name]) <= 0):
                raise EyeError(f"the static transfer's {name} does not rise through the sweep")
        for name in ("pad", "mid_alone"):
            if not sweep[name][0] < 0 < sweep[name][-1]:
                raise EyeError(f"the static sweep of {name} does not span zero")
        self.sweep = sweep
        self.gains = []
        for inside, outside in STAGES:
            slope = numpy.gradient(sweep[outside], sweep[inside])
            self.gains.append(float(numpy.interp(0.0, sweep[inside], slope)))
        self.gain = self.gains[0] * self.gains[1]
        self.la_delay = float(la_delay_s)
        if not math.isfinite(self.la_delay) or not 0 <= self.la_delay < UI:
            raise EyeError(f"the LA delay must lie in 0 to 1 UI, got {la_delay_s}")

    # --------------------------------------------------------------------------
    # Stages
    # --------------------------------------------------------------------------
    def compress(self, linear, stage):
        """Stage output (0 first, 1 second) from its small-signal output."""
        inside, outside = STAGES[stage]
        equivalent = numpy.asarray(linear) / self.gains[stage]
        x, y = self.sweep[inside], self.sweep[outside]
        if equivalent.min() < x[0] or equivalent.max() > x[-1]:
            raise EyeError(f"stage {stage + 1} needs its static transfer at "
                           f"{equivalent.min():.3f} to {equivalent.max():.3f} V, beyond its "
                           f"sweep of {x[0]:.3f} to {x[-1]:.3f} V")
        return numpy.interp(equivalent, x, y)

    def limit(self, ctle):
        """Sampler input from the CTLE output through the LA's static transfer."""
        return numpy.interp(ctle, self.sweep["ctle"], self.sweep["la"])

    def _superpose(self, values, times, periodic=False):
        total = numpy.zeros_like(times)
        if not periodic:
            indices = range(values.size)
        else:
            first = int(math.floor((times.min() - self.t[-1]) / UI)) - 1
            indices = range(first, int(math.ceil(times.max() / UI)) + 2)
        for k in indices:
            symbol = values[k % values.size]
            if symbol:
                total += symbol * numpy.interp(times - k * UI, self.t, self.response,
                                               left=0.0, right=0.0)
        return total

    def _ctle_grid(self, values, count, periodic):
        """CTLE output on the grid n * step, n < count, from symbol 0's ramp on."""
        grid = numpy.arange(count) * self.step
        first = self.compress(self._superpose(values, grid, periodic), 0)
        if periodic:
            wrapped = numpy.zeros(count)
            lags = numpy.arange(self.kernel.size) - self.kernel_lead
            numpy.add.at(wrapped, lags % count, self.kernel)
            second = numpy.fft.irfft(numpy.fft.rfft(first) * numpy.fft.rfft(wrapped), count)
        else:
            full = numpy.convolve(first, self.kernel)
            second = full[self.kernel_lead:self.kernel_lead + count]
        return grid, self.compress(second, 1)

    # --------------------------------------------------------------------------
    # Waveforms
    # --------------------------------------------------------------------------
    def ctle(self, bits, times):
        """CTLE output at times (s after bit 0's ramp starts), the line idle before bit 0."""
        return self.ctle_symbols(symbols(bits), times)

    def ctle_symbols(self, values, times):
        """CTLE output for symbol values in units of the driver's swing (2 for a full pulse)."""
        values = numpy.asarray(values, dtype=float)
        if values.ndim != 1 or not numpy.all(numpy.isfinite(values)):
            raise EyeError("symbol values must be a finite one-dimensional list")
        times = numpy.asarray(times, dtype=float)
        count = int(math.ceil(max(times.max(), 0.0) / self.step)) + self.kernel_lead + 2
        grid, levels = self._ctle_grid(values, count, periodic=False)
        return numpy.interp(times, grid, levels, left=levels[0])

    def sampler(self, bits, times):
        times = numpy.asarray(times, dtype=float)
        return self.limit(self.ctle(bits, times - self.la_delay))

    def delay_ui(self, bits=None, phases=PHASES):
        """Delay that puts the sampler input's crossings at whole positions.

        The main cursor's peak half a UI into its bit sets the whole UIs, so
        that row n of a table holds bit n. With bits given, the fraction is
        then moved so that the circular mean of the repeating pattern's zero
        crossings at the sampler input falls on a whole position, which
        centres the eye on phase 0.5.
        """
        peak = self.t[int(numpy.argmax(self.response))]
        peak += (int(numpy.argmax(self.kernel)) - self.kernel_lead) * self.step
        coarse = float((peak + self.la_delay) / UI - 0.5)
        if bits is None:
            return coarse
        table, _ = self.wave(bits, "sampler", phases, coarse)
        flat = table.reshape(-1)
        following = numpy.roll(flat, -1)
        index = numpy.nonzero(numpy.sign(flat) != numpy.sign(following))[0]
        if index.size == 0:
            raise EyeError("the sampler input never crosses zero")
        fraction = flat[index] / (flat[index] - following[index])
        angles = 2 * math.pi * (index + fraction) / phases
        mean = math.atan2(numpy.sin(angles).mean(), numpy.cos(angles).mean()) / (2 * math.pi)
        return coarse + mean

    def wave(self, bits, node="sampler", phases=PHASES, delay_ui=None):
        """Table of the repeating pattern: row n, column j at position n + j / phases.

        Position x maps to the time (x + delay_ui) UI after bit 0's ramp starts
        at the driver. Returns the table and delay_ui.
        """
        if node not in ("ctle", "sampler"):
            raise EyeError(f"node must be ctle or sampler, got {node!r}")
        if not numpy.all(symbols(bits)):
            raise EyeError("a repeating pattern can't hold idle bits")
        if delay_ui is None:
            delay_ui = self.delay_ui(bits, phases)
        period = len(bits) * UI
        count = int(round(period / self.step))
        if abs(count * self.step - period) > 1e-3 * self.step:
            raise EyeError("the pattern period is not a whole number of grid steps")
        grid, values = self._ctle_grid(symbols(bits), count, periodic=True)
        positions = numpy.arange(len(bits) * phases) / phases
        times = (positions + delay_ui) * UI
        if node == "sampler":
            times = times - self.la_delay
        level = numpy.interp(numpy.mod(times, period), grid, values, period=period)
        if node == "sampler":
            level = self.limit(level)
        return level.reshape(len(bits), phases), float(delay_ui)


# ------------------------------------------------------------------------------
# Statistical eye
# ------------------------------------------------------------------------------
def combined_sigma(noise_v, offset_sigma_v):
    """Root sum of squares of the noise and a sampler offset sigma across dice.

    An offset that is Gaussian across dice and independent of the noise
    moves the threshold, and the error probability averaged over dice is
    that of one Gaussian of this sigma about the fixed threshold.
    """
    noise_v = _positive(noise_v, "noise_v")
    try:
        offset_sigma_v = float(offset_sigma_v)
    except (TypeError, ValueError):
        raise EyeError(f"offset_sigma_v must be a number, got {offset_sigma_v!r}") from None
    if not math.isfinite(offset_sigma_v) or offset_sigma_v < 0:
        raise EyeError(f"offset_sigma_v must be finite and not negative, got {offset_sigma_v}")
    return math.hypot(noise_v, offset_sigma_v)


def error_rate(levels, bits, threshold, sigma):
    """Mean error probability of the bits at their noise-free levels.

    Gaussian noise of sigma volts is added to each level, and a bit is wrong
    when the level lies on the wrong side of threshold.
    """
    levels = numpy.asarray(levels, dtype=float)
    signs = symbols(bits)
    if levels.shape[0] != signs.size:
        raise EyeError(f"{levels.shape[0]} levels for {signs.size} bits")
    sigma = _positive(sigma, "sigma")
    margin = signs.reshape((-1,) + (1,) * (levels.ndim - 1)) * (levels - threshold)
    return special.ndtr(-margin / sigma).mean(axis=0)


def statistical_eye(table, bits, sigma, rate=TARGET_RATE, resolution=0.1e-3):
    """Vertical opening at an error rate, and its phase, from a pattern table.

    table holds the noise-off level of each bit (rows) at each phase
    (columns). At each phase the opening is the span of thresholds at which
    the mean error probability under Gaussian noise of sigma stays at or
    below rate. Returns (height in volts, phase in UI), with a height of 0
    where no threshold reaches the rate.
    """
    table = numpy.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[0] != len(bits) or table.shape[1] < 1:
        raise EyeError(f"the table must hold one row a bit, got shape {table.shape}")
    if not numpy.all(numpy.isfinite(table)):
        raise EyeError("the table holds a value that is not finite")
    rate = _positive(rate, "rate")
    resolution = _positive(resolution, "resolution")
    signs = symbols(bits)
    if signs.min() == signs.max():
        raise EyeError("the bits hold no 0 or no 1")
    thresholds = numpy.arange(table.min(), table.max() + resolution, resolution)

    best = (0.0, 0.0)
    for column in range(table.shape[1]):
        levels = table[:, column]
        ones, zeros = levels[signs > 0], levels[signs < 0]
        if ones.min() <= zeros.max():
            continue
        inside = thresholds[(thresholds > zeros.max()) & (thresholds < ones.min())]
        passing = _passing(levels, bits, ones, zeros, inside, sigma, rate)
        if passing:
            height = float(passing[1] - passing[0] + resolution)
            if height > best[0]:
                best = (height, column / table.shape[1])
    return best


def _passing(levels, bits, ones, zeros, thresholds, sigma, rate, stride=16):
    """First and last of the thresholds whose error rate is rate or less, or None.

    The rate is the zeros' part, which falls as the threshold rises, plus the
    ones' part, which rises. Between two thresholds a stride apart it is
    therefore at least the zeros' part at the upper one plus the ones' part at
    the lower one, and at most the reverse. Only the strides where these
    bounds straddle rate are worked out threshold by threshold, with the
    same sums as a full sweep. The bounds keep a margin of 1e-9 of rate,
    far above rounding, so that a stride skipped or taken whole would have
    gone the same way in the full sweep.
    """
    if thresholds.size <= stride:
        found = numpy.nonzero(error_rate(levels[:, None], bits, thresholds[None, :], sigma)
                              <= rate)[0]
        return (thresholds[found[0]], thresholds[found[-1]]) if found.size else None

    nodes = numpy.unique(numpy.append(numpy.arange(0, thresholds.size, stride),
                                      thresholds.size - 1))
    at = thresholds[nodes]
    falling = special.ndtr((zeros[:, None] - at[None, :]) / sigma).sum(axis=0) / len(bits)
    rising = special.ndtr((at[None, :] - ones[:, None]) / sigma).sum(axis=0) / len(bits)
    margin = 1e-9 * rate
    first = last = None
    for index in range(nodes.size - 1):
        low, high = nodes[index], nodes[index + 1]
        if falling[index + 1] + rising[index] > rate + margin:
            continue
        if falling[index] + rising[index + 1] <= rate - margin:
            found = (low, high)
        else:
            part = thresholds[low:high + 1]
            inside = numpy.nonzero(error_rate(levels[:, None], bits, part[None, :], sigma)
                                   <= rate)[0]
            if inside.size == 0:
                continue
            found = (low + inside[0], low + inside[-1])
        if first is None:
            first = found[0]
        last = found[1]
    return None if first is None else (thresholds[first], thresholds[last])


def bathtub(table, bits, sigma, jitter_ui=0.0, phase_density=None, points=9, oversample=4):
    """Mean error probability against sampling phase, threshold at zero.

    table is the sampler-input pattern table, read linearly between its
    phases at oversample points a column. jitter_ui is white Gaussian jitter
    of each sampling instant, averaged by Gauss-Hermite quadrature of points
    nodes. phase_density, where given, is (offsets in UI, weights) of the
    loop's sampling phase about its mean, and the curve is averaged over it.
    Returns (phases in UI, rates).
    """
    table = numpy.asarray(table, dtype=float)
    count, columns = table.shape
    if count != len(bits):
        raise EyeError(f"the table has {count} rows for {len(bits)} bits")
    flat = numpy.append(table.reshape(-1), table[0, 0])
    grid = numpy.arange(flat.size) / columns

    def level(positions):
        return numpy.interp(numpy.mod(positions, count), grid, flat)

    if jitter_ui < 0 or not math.isfinite(jitter_ui):
        raise EyeError(f"jitter_ui must be finite and not negative, got {jitter_ui}")
    if jitter_ui > 0:
        nodes, weights = numpy.polynomial.hermite_e.hermegauss(points)
        weights = weights / weights.sum()
        jitters = list(zip(nodes * jitter_ui, weights))
    else:
        jitters = [(0.0, 1.0)]
    if phase_density is None:
        offsets = [(0.0, 1.0)]
    else:
        values, weights = (numpy.asarray(part, dtype=float) for part in phase_density)
        if values.shape != weights.shape or not numpy.all(weights >= 0) or weights.sum() <= 0:
            raise EyeError("the phase density must hold matching offsets and weights")
        offsets = list(zip(values, weights / weights.sum()))

    phases = numpy.arange(columns * oversample) / (columns * oversample)
    bit_index = numpy.arange(count)[:, None]
    rates = numpy.zeros(phases.size)
    for offset, offset_weight in offsets:
        for jitter, jitter_weight in jitters:
            levels = level(bit_index + phases[None, :] + offset + jitter)
            rates += offset_weight * jitter_weight * error_rate(levels, bits, 0.0, sigma)
    return phases, rates
