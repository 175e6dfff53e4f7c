# ==============================================================================
# vaskor/dac.py   Ring DAC lines, DC sweep and steps
# ==============================================================================

import math
from pathlib import Path

import numpy

from vaskor import bench, spice
from vaskor.ringtable import COUNT

CODES      = 256
LOW_BITS   = 4
UNITS      = 15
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
