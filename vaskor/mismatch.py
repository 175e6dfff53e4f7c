# ==============================================================================
# vaskor/mismatch.py   Seeded threshold mismatch on FinFET subcircuits
# ==============================================================================
import math
import re

import numpy

SIGMA_ONE_FIN = 8e-3
SEEDS         = tuple(range(32))

_DEVICE = re.compile(r"^N\S*\s")
_NFIN   = re.compile(r"\bnfin\s*=\s*(\{[^}]*\}|\S+)", re.IGNORECASE)


class MismatchError(ValueError):
    pass


def subcircuit(text, cell):
    """The lines of one .subckt definition in a netlist, from .subckt to .ends."""
    lines = text.splitlines()
    start = [i for i, line in enumerate(lines)
             if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line, re.IGNORECASE)]
    if len(start) != 1:
        raise MismatchError(f"netlist holds {len(start)} definitions of {cell}, not one")
    for end in range(start[0] + 1, len(lines)):
        if re.match(r"\.ends\b", lines[end], re.IGNORECASE):
            return lines[start[0]:end + 1]
    raise MismatchError(f"{cell} has no .ends")


def seeded(text, cell, seed, name=None, sigma=SIGMA_ONE_FIN):
    """A copy of cell, renamed, with delvtrand drawn for every FinFET.

    Each device gets its own normal draw z from the seed, in netlist order,
    and delvtrand = z * sigma / sqrt(nfin). nfin may be an expression of the
    cell's parameters, so the scaling is left to ngspice. Returns the text of
    the copy and the draws.
    """
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise MismatchError(f"seed must be a non-negative integer, got {seed!r}")
    if not math.isfinite(sigma) or sigma <= 0:
        raise MismatchError(f"sigma must be positive, got {sigma!r}")
    name = name or f"{cell}_seed{seed}"
    rng = numpy.random.default_rng(seed)
    lines = subcircuit(text, cell)
    out = [re.sub(rf"^(\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{name}", lines[0],
                  flags=re.IGNORECASE)]
    draws = []
    for line in lines[1:]:
        body = line.split("$")[0].rstrip()
        if _DEVICE.match(body):
            if "delvtrand" in body.lower():
                raise MismatchError(f"{cell} already sets delvtrand: {body}")
            fins = _NFIN.search(body)
            if not fins:
                raise MismatchError(f"{cell} has a FinFET without nfin: {body}")
            z = float(rng.standard_normal())
            draws.append(z)
            nfin = fins.group(1).strip("{}")
            body += f" delvtrand={{{z:.6f}*{sigma:g}/sqrt({nfin})}}"
        out.append(body)
    if not draws:
        raise MismatchError(f"{cell} holds no FinFET to seed")
    return "\n".join(out) + "\n", draws


def spread(values, name):
    """Mean and sample sigma over the seeds; a missing or non-finite value fails."""
    array = numpy.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise MismatchError(f"{name} needs at least two seeds, got {array.size}")
    if not numpy.all(numpy.isfinite(array)):
        raise MismatchError(f"{name} holds a value that is not finite")
    return float(array.mean()), float(array.std(ddof=1))


def bias_supply(bias_name, current="50u"):
    """Bench current into a seeded bias cell with en high, as the receiver holds it."""
    return [
        "vdd     vdd    0      {vdd}",
        "vref    ref    0      {vdd}",
        f"iref    ref    ibias  dc {current}",
        f"xbias   ibias  vdd    nbias_ctle nbias_la nref vdd 0   {bias_name}",
    ] + [f"cw_{net:<10} {net:<10} 0  {{wire_cap}}"
         for net in ("ibias", "nref", "nbias_ctle", "nbias_la")]
