# ==============================================================================
# vaskor/ring.py   Ring oscillator decks, frequency and code search
# ==============================================================================

import math
from pathlib import Path

import numpy

from vaskor import measure, spice

PROJECT = Path(__file__).resolve().parent.parent
CIRCUITS = PROJECT / "circuits"

BANDS = 8
CODES = 256
COUNT_PPM = 195.3

# Frequency runs
SETTLE = 1.0e-9
PERIODS = 14
MAX_STEP = "1p"

# Start states, as fractions of the ring supply. The normal start has one
# stage caught mid-transition. The latched start puts both outputs of each
# stage at 1, 0, 1, 0 along the ring. Its 10 mV split between ri and rib stands
# in for noise, because a start with both sides equal stays on the balanced
# point in a noiseless simulator.
HIGH = 0.4
NORMAL_START = {"ri": 0.0, "rib": HIGH, "xring.s2p": HIGH, "xring.s2n": 0.0}
LATCHED_START = {"ri": HIGH + 0.01, "rib": HIGH, "xring.s2p": 0.0, "xring.s2n": 0.0,
                 "rq": HIGH, "rqb": HIGH, "xring.s4p": 0.0, "xring.s4n": 0.0}

RING_SAVES = ["v(ri)", "v(rib)", "v(rq)", "v(rqb)", "v(vring)"]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def _check_codes(band, dac):
    if not (isinstance(band, int) and 0 <= band < BANDS):
        raise ValueError(f"band must be an integer 0 to {BANDS - 1}, got {band!r}")
    if not (isinstance(dac, int) and 0 <= dac < CODES):
        raise ValueError(f"dac must be an integer 0 to {CODES - 1}, got {dac!r}")


def sources(band, dac, up=(0, 0), dn=(0, 0)):
    """Supply, reference current and static control levels of a ring deck."""
    _check_codes(band, dac)
    lines = [
        "vdd    vdd   0     {vdd}",
        "iref   vdd   nref  dc 40u",
        "Nref   nref  nref  0  0  nmos_lvt  nfin=4  l=20n",
    ]
    for bit in range(8):
        lines.append(f"vdac{bit}  dac{bit}  0  {{vdd*{(dac >> bit) & 1}}}")
    for bit in range(3):
        lines.append(f"vband{bit} band{bit} 0  {{vdd*{(band >> bit) & 1}}}")
    for name, levels in (("up", up), ("dn", dn)):
        for index, level in enumerate(levels):
            if level not in (0, 1):
                raise ValueError(f"{name}{index} must be 0 or 1, got {level!r}")
            lines.append(f"v{name}{index}   {name}{index}  0  {{vdd*{level}}}")
    return "\n".join(lines)


def ring_core(proportional="up0 dn0 up1 dn1"):
    """DAC, ring and the four clock buffers that load it."""
    return f"""xdac   dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 nref vring vdd 0   ring_dac
xring  vring {proportional} band0 band1 band2 ri rib rq rqb vdd 0   ring
xbi    ri   ci   vdd 0   clk_buf
xbib   rib  cib  vdd 0   clk_buf
xbq    rq   cq   vdd 0   clk_buf
xbqb   rqb  cqb  vdd 0   clk_buf
cw_vring  vring  0  {{wire_cap}}
cw_nref   nref   0  {{wire_cap}}
cw_ci     ci     0  {{wire_cap}}
cw_cib    cib    0  {{wire_cap}}
cw_cq     cq     0  {{wire_cap}}
cw_cqb    cqb    0  {{wire_cap}}"""


def initial_conditions(start):
    return ".ic " + " ".join(f"v({node})={value:g}" for node, value in start.items())


def deck(header, netlist, body, stop, saves, raw_name, start=NORMAL_START,
         parents=("ring",), title="ring oscillator run"):
    """A transient deck around body that writes the saved vectors to raw_name."""
    includes = [f".include {header}", f".include {netlist}"]
    includes += [f".include {CIRCUITS / (parent + '.sp')}" for parent in parents]
    return f"""* {title}
{chr(10).join(includes)}

{body}

{initial_conditions(start)}
.options rshunt=1e12
.tran {MAX_STEP} {stop:.4g}

.control
save {' '.join(saves)}
run
write {raw_name} {' '.join(saves)}
.endc
.end
"""


def ring_deck(header, netlist, band, dac, raw_name, up=(0, 0), dn=(0, 0), stop=None,
              start=NORMAL_START, extra_load_deck="", nominal_hz=4.25e9):
    """Deck of the DAC, ring and buffers at one band and code."""
    if stop is None:
        stop = SETTLE + (PERIODS + 3) / nominal_hz
    body = sources(band, dac, up, dn) + "\n" + ring_core() + "\n" + extra_load_deck
    return deck(header, netlist, body, stop, RING_SAVES, raw_name, start,
                title=f"ring at band {band} code {dac}")


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

def differential_frequency(wave, positive="v(ri)", negative="v(rib)", settle=SETTLE):
    """Frequency of positive - negative after settle, from its zero crossings."""
    t = wave["time"]
    keep = t >= settle
    return measure.frequency(t[keep], wave[positive][keep] - wave[negative][keep],
                             0.0, skip=1)


def full_swing_cycles(wave, node="v(ri)", after=2.0e-9):
    """Cycles of node after a time that cross 20% and 80% of the mean supply."""
    t = wave["time"]
    keep = t >= after
    if numpy.count_nonzero(keep) < 2:
        raise ValueError(f"the run ends before {after:g} s")
    supply = float(numpy.mean(wave["v(vring)"][keep]))
    low = measure.crossings(t[keep], wave[node][keep], 0.2 * supply, "fall")
    high = measure.crossings(t[keep], wave[node][keep], 0.8 * supply, "rise")

    # A cycle is a rise through 80% that follows a fall through 20%
    cycles = 0
    for rise in high:
        if numpy.any(low < rise):
            cycles += 1
            low = low[low > rise]
    return cycles


def run_ring(header, netlist, folder, band, dac, up=(0, 0), dn=(0, 0),
             extra_load_deck="", name=None):
    """Measured frequency in Hz at one band and code."""
    if name is None:
        name = f"ring_b{band}_c{dac}_u{up[0]}{up[1]}_d{dn[0]}{dn[1]}"
    folder = Path(folder)
    text = ring_deck(header, netlist, band, dac, f"{name}.raw", up, dn,
                     extra_load_deck=extra_load_deck)
    spice.run(text, folder, name)
    return differential_frequency(spice.read_raw(folder / f"{name}.raw"))


# ------------------------------------------------------------------------------
# Code search
# ------------------------------------------------------------------------------

class RingTable:
    """Measured frequencies by (band, code), each run once."""

    def __init__(self, header, netlist, folder, extra_load_deck=""):
        self.header = header
        self.netlist = netlist
        self.folder = Path(folder)
        self.extra_load_deck = extra_load_deck
        self.frequencies = {}

    def __call__(self, band, dac):
        key = (band, dac)
        if key not in self.frequencies:
            self.frequencies[key] = run_ring(self.header, self.netlist, self.folder,
                                             band, dac,
                                             extra_load_deck=self.extra_load_deck)
        return self.frequencies[key]


def _band_for(table, target_hz):
    """The band whose code-128 frequency is nearest the target, by binary search."""
    low, high = 0, BANDS - 1
    while high - low > 1:
        middle = (low + high) // 2
        if table(middle, 128) >= target_hz:
            low = middle
        else:
            high = middle
    distances = {band: abs(math.log(table(band, 128) / target_hz))
                 for band in (low, high)}
    return min(distances, key=distances.get)


def _code_for(table, band, target_hz, steps=4):
    """The code of one band whose measured frequency is nearest the target."""
    code = 128
    other = 255 if table(band, 128) < target_hz else 0
    for _ in range(steps):
        f_code, f_other = table(band, code), table(band, other)
        if f_code == f_other:
            break
        estimate = code + (target_hz - f_code) * (other - code) / (f_other - f_code)
        estimate = int(round(min(max(estimate, 0), CODES - 1)))
        if estimate == code:
            break
        other, code = code, estimate
    measured = [key[1] for key in table.frequencies if key[0] == band]
    return min(measured, key=lambda c: abs(table(band, c) - target_hz))


def find_codes(header, netlist, folder, target_hz, extra_load_deck="", table=None):
    """Band and DAC codes that bring the ring nearest target_hz.

    header, netlist   paths of the corner header and the leaf netlist, as
                      signoff gives them in SIGNOFF_HEADER and SIGNOFF_NETLIST
    folder            run folder for the decks, logs and raw files
    target_hz         wanted ring frequency in Hz (4.25e9 for the lane)
    extra_load_deck   SPICE lines added to every deck, for example more load on
                      ci, cib, cq, cqb or on the ring taps ri, rib, rq, rqb
    table             a RingTable to reuse and extend, in place of a new one

    The band is found by binary search at code 128, keeping the nearer of the
    two bracketing bands, and the code by secant steps within that band.
    Returns (band, dac, freq_hz), where freq_hz is the measured frequency.
    """
    if table is None:
        table = RingTable(header, netlist, folder, extra_load_deck)
    band = _band_for(table, target_hz)
    dac = _code_for(table, band, target_hz)
    return band, dac, table(band, dac)
