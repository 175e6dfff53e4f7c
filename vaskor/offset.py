# ==============================================================================
# vaskor/offset.py   Comparator offset by bisection over seeds
# ==============================================================================
import math

import numpy

from vaskor import measure
from vaskor.bench import BenchError


class OffsetError(BenchError):
    pass


def _checked(decisions, seeds, level_name):
    """Decisions as seed to bool, refused if a seed is missing, extra or not a bool."""
    if not isinstance(decisions, dict):
        raise OffsetError(f"decisions at {level_name} must be a mapping of seed to bool")
    missing = [seed for seed in seeds if seed not in decisions]
    extra = [seed for seed in decisions if seed not in seeds]
    if missing or extra:
        raise OffsetError(f"decisions at {level_name}: seeds missing {missing or 'none'}, "
                          f"not asked for {extra or 'none'}")
    garbled = [seed for seed in seeds if not isinstance(decisions[seed], (bool, numpy.bool_))]
    if garbled:
        raise OffsetError(f"decisions at {level_name} for seeds {garbled} are not true or false")
    return {seed: bool(decisions[seed]) for seed in seeds}


def bisect(decide, seeds, low, high, steps):
    """Input-referred offset of every seed, and the final bracket width.

    decide(levels) takes a level for each of some seeds and returns, for
    each of them, whether the output is high. The offset is the level where
    the output turns high, so a comparator that needs a positive input to
    call a one has a positive offset. Every step halves every bracket. Each
    final bracket must have read a 0 at its low end and a 1 at its high end,
    so an end that no step has read is read at the close.
    """
    seeds = list(seeds)
    if not seeds or len(set(seeds)) != len(seeds):
        raise OffsetError(f"bisection needs distinct seeds, got {seeds}")
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise OffsetError(f"bracket {low!r} to {high!r} is not a finite rising pair")
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise OffsetError(f"bisection needs a whole number of steps, got {steps!r}")

    # halving
    brackets = {seed: [low, high] for seed in seeds}
    read = {seed: [False, False] for seed in seeds}
    for step in range(steps):
        middles = {seed: 0.5 * sum(bracket) for seed, bracket in brackets.items()}
        decided = _checked(decide(middles), seeds, f"step {step + 1}")
        for seed, high_out in decided.items():
            brackets[seed][int(high_out)] = middles[seed]
            read[seed][int(high_out)] = True

    # ends that no step read
    for end, level, wanted in ((0, low, False), (1, high, True)):
        unread = [seed for seed in seeds if not read[seed][end]]
        if not unread:
            continue
        decided = _checked(decide({seed: level for seed in unread}), unread, f"{level:+g}")
        open_seeds = [seed for seed in unread if decided[seed] != wanted]
        if open_seeds:
            raise OffsetError(f"the output of seeds {open_seeds} is {int(not wanted)} at both "
                              f"ends of the bracket {low:+g} to {high:+g}, so their offset "
                              f"is outside it")

    offsets = {seed: 0.5 * sum(bracket) for seed, bracket in brackets.items()}
    return offsets, (high - low) / 2 ** steps


def clock_edge(t, clk, vdd, after):
    """First rising crossing of half the supply after a time."""
    edges = measure.crossings(t, clk, vdd / 2, "rise")
    edges = edges[edges > after]
    if edges.size == 0:
        raise OffsetError(f"the clock does not rise after {after * 1e12:.1f} ps")
    return float(edges[0])


def split(t, positive, negative, when):
    """positive - negative at a time, linearly interpolated."""
    t = numpy.asarray(t, dtype=float)
    waves = [numpy.asarray(wave, dtype=float) for wave in (positive, negative)]
    if t.ndim != 1 or t.size < 2 or any(wave.shape != t.shape for wave in waves):
        raise OffsetError("a split needs matching one-dimensional waveforms")
    if not all(numpy.all(numpy.isfinite(wave)) for wave in [t] + waves):
        raise OffsetError("a waveform holds a value that is not finite")
    if not t[0] <= when <= t[-1]:
        raise OffsetError(f"the read at {when * 1e12:.1f} ps is outside the run, "
                          f"{t[0] * 1e12:.1f} to {t[-1] * 1e12:.1f} ps")
    return float(numpy.interp(when, t, waves[0]) - numpy.interp(when, t, waves[1]))


def corners(t, v, tolerance):
    """Indices of a piecewise-linear copy of a waveform within tolerance of
    every sample, both ends kept."""
    try:
        t, v = measure.waveform(t, v)
    except ValueError as error:
        raise OffsetError(f"a waveform to copy: {error}") from None
    kept = [0]
    start = 0
    while start < t.size - 1:
        end = start + 1
        while end + 1 < t.size:
            span = slice(start, end + 2)
            line = numpy.interp(t[span], [t[start], t[end + 1]], [v[start], v[end + 1]])
            if numpy.max(numpy.abs(line - v[span])) > tolerance:
                break
            end += 1
        kept.append(end)
        start = end
    return kept


def summary(offsets):
    """Mean, sample sigma, and the seed with the largest offset and that offset."""
    if not isinstance(offsets, dict) or len(offsets) < 2:
        raise OffsetError("a spread needs offsets of two seeds or more")
    values = numpy.array(list(offsets.values()), dtype=float)
    if not numpy.all(numpy.isfinite(values)):
        raise OffsetError("an offset is not a finite number")
    worst = max(offsets, key=lambda seed: abs(offsets[seed]))
    return float(values.mean()), float(values.std(ddof=1)), worst, float(offsets[worst])
