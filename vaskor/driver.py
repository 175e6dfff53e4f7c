# ==============================================================================
# vaskor/driver.py   PRBS7 bench driver for the lane benches
# ==============================================================================
import math
import numbers
import re

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------
BIT_PERIOD         = 1 / 8.5e9
EDGE_TIME          = 20e-12
RAMP_TIME          = EDGE_TIME / 0.8
SOURCE_RESISTANCE  = 50.0
LEG_AMPLITUDE      = 0.3
COUPLING_CAP       = 10e-9
PRBS7_SEED         = 0x7F

_NAME = re.compile(r"^[A-Za-z0-9_]+$")


# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------
def prbs7(count, seed=PRBS7_SEED):
    """count bits of PRBS7, x^7 + x^6 + 1, as a list of 0 and 1.

    The seed holds the seven bits before the first one, the latest in bit 0.
    Each new bit is b[n] = b[n-6] xor b[n-7]. From the default seed (all
    ones) the pattern starts 0000001000001100001010001111.
    """
    if not isinstance(count, numbers.Integral) or isinstance(count, bool) or count < 0:
        raise ValueError(f"count must be a non-negative integer, got {count!r}")
    if not isinstance(seed, numbers.Integral) or isinstance(seed, bool) or not 1 <= seed <= 0x7F:
        raise ValueError(f"seed must be a nonzero 7-bit integer, got {seed!r}")

    state = int(seed)
    bits = []
    for _ in range(count):
        bit = ((state >> 5) ^ (state >> 6)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def _check_bits(bits):
    if isinstance(bits, (str, bytes)) or not hasattr(bits, "__len__"):
        raise ValueError("bits must be a list of 0 and 1")
    if len(bits) == 0:
        raise ValueError("bits must not be empty")
    for index, bit in enumerate(bits):
        if isinstance(bit, bool) or not isinstance(bit, numbers.Integral) or bit not in (0, 1):
            raise ValueError(f"bit {index} is {bit!r}, not 0 or 1")
    return [int(bit) for bit in bits]


def _check_idle(idle_bits):
    if isinstance(idle_bits, bool) or not isinstance(idle_bits, numbers.Integral) or idle_bits < 0:
        raise ValueError(f"idle_bits must be a non-negative integer, got {idle_bits!r}")
    return int(idle_bits)


def sent_bits(bits, idle_bits=0):
    """The bit sent in each unit interval from the start delay on.

    Idle intervals are None, and the pattern follows.
    """
    return [None] * _check_idle(idle_bits) + _check_bits(bits)


# ------------------------------------------------------------------------------
# SPICE lines
# ------------------------------------------------------------------------------
def _time(seconds):
    return f"{seconds * 1e12:.4f}p"


def _pwl_points(bits, bit_period, start_delay, idle_bits):
    """Corner points of the positive leg's open-circuit voltage."""
    points = []
    level = 0.0
    for index, bit in enumerate(bits):
        new_level = LEG_AMPLITUDE if bit else -LEG_AMPLITUDE
        if new_level == level:
            continue
        start = start_delay + (idle_bits + index) * bit_period
        points.append((start, level))
        points.append((start + RAMP_TIME, new_level))
        level = new_level
    if points[0][0] > 0:
        points.insert(0, (0.0, 0.0))
    return points


def _pwl_text(points, sign):
    pairs = [f"{_time(t)} {sign * v + 0.0:+.3f}" for t, v in points]
    lines = []
    for first in range(0, len(pairs), 4):
        lines.append("+ " + "  ".join(pairs[first:first + 4]))
    lines[-1] += ")"
    return lines


def driver_lines(bits, bit_period=BIT_PERIOD, start_delay=0.0, outputs=("padp", "padn"),
                 idle_bits=0, name="drv"):
    """SPICE lines of the AC-coupled differential bench driver.

    bits          list of 0 and 1, sent in order
    bit_period    unit interval in seconds
    start_delay   time in seconds before the first interval (idle or data)
    outputs       (positive, negative) node names that the driver feeds
    idle_bits     unit intervals of electrical idle before the pattern
    name          prefix of every element and internal node

    Each leg is a PWL source behind 50 ohm and a 10 nF series capacitor. The
    open-circuit source of a leg swings +-300 mV about 0 V, so a matched
    100 ohm differential load sees 600 mVppd. Edges are linear ramps of 25 ps
    from 0 to 100%, which is 20 ps from 10 to 90%.

    Bit k occupies the unit interval that starts at
    start_delay + (idle_bits + k) * bit_period. Its ramp starts there, so the
    50% crossing of the source is 12.5 ps later. During the start delay and
    the idle bits both legs sit at 0 V (electrical idle), and after the last
    bit its level is held. The DC operating point charges the coupling
    capacitors at the idle level, so no initial conditions are needed.
    """
    bits = _check_bits(bits)
    idle_bits = _check_idle(idle_bits)
    if not isinstance(bit_period, numbers.Real) or not math.isfinite(bit_period) \
            or bit_period <= RAMP_TIME:
        raise ValueError(f"bit_period must be finite and longer than the "
                         f"{RAMP_TIME * 1e12:.1f} ps ramp, got {bit_period!r}")
    if not isinstance(start_delay, numbers.Real) or not math.isfinite(start_delay) \
            or start_delay < 0:
        raise ValueError(f"start_delay must be finite and not negative, got {start_delay!r}")
    if isinstance(outputs, str) or len(outputs) != 2:
        raise ValueError("outputs must be a pair of node names")
    positive, negative = outputs
    for node in (positive, negative, name):
        if not isinstance(node, str) or not _NAME.match(node):
            raise ValueError(f"{node!r} is not a valid SPICE name")
    if positive == negative or "0" in (positive, negative):
        raise ValueError("outputs must be two distinct nodes other than ground")

    points = _pwl_points(bits, bit_period, start_delay, idle_bits)
    lines = [f"* bench driver {name}, {len(bits)} bits, start {_time(start_delay)}, "
             f"{idle_bits} idle bits"]
    for leg, node, sign in (("p", positive, 1), ("n", negative, -1)):
        source = f"{name}_src{leg}"
        coupled = f"{name}_out{leg}"
        lines.append(f"v{name}{leg} {source} 0 PWL(")
        lines += _pwl_text(points, sign)
        lines.append(f"r{name}{leg} {source} {coupled} {SOURCE_RESISTANCE:g}")
        lines.append(f"c{name}{leg} {coupled} {node} {COUPLING_CAP:g}")
    return lines
