# ==============================================================================
# vaskor/ring.py   Ring oscillator decks, frequency and code search
# ==============================================================================

import math
from pathlib import Path

import numpy

from vaskor import measure, spice

PROJECT = Path(__file__).resolve().parent.parent
CIRCUITS = PROJECT / "circuits"

BANDS      = 8
CODES      = 256
COUNT      = 195.3e-6

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------
SETTLE_TIME = 1.0e-9
PERIODS     = 6
MAX_STEP    = "1p"
NOMINAL_HZ  = 4.25e9

# Fractional frequency change for one DAC code, a starting slope for searches
DAC_SLOPE_GUESS = 3.2e-4

# Start states, as fractions of vdd. Runs start from these with uic, because
# the operating point of the ring (latches at their balanced point) failed to
# converge at ss_cold with no .ic or with only the taps held. The normal start has stage 2 caught
# mid-transition. The latched start puts both outputs of successive stages at
# 1, 0, 1, 0, and its 2% split between ri and rib stands in for noise, because
# a start with both sides equal stays on the balanced point in a noiseless
# simulator.
HIGH = 0.6
BIAS_START = {"vring": HIGH, "xdac.pbias": 0.55}
NORMAL_START = dict(BIAS_START, **{"ri": 0.0, "rib": HIGH,
                                   "xring.s2p": HIGH, "xring.s2n": 0.0})
LATCHED_START = dict(BIAS_START, **{"ri": HIGH + 0.02, "rib": HIGH,
                                    "xring.s2p": 0.0, "xring.s2n": 0.0,
                                    "rq": HIGH, "rqb": HIGH,
                                    "xring.s4p": 0.0, "xring.s4n": 0.0})

RING_SAVES = ["v(ri)", "v(rib)", "v(rq)", "v(rqb)", "v(vring)"]


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------
def _check_codes(band, dac):
    if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < BANDS:
        raise ValueError(f"band must be an integer 0 to {BANDS - 1}, got {band!r}")
    if isinstance(dac, bool) or not isinstance(dac, int) or not 0 <= dac < CODES:
        raise ValueError(f"dac must be an integer 0 to {CODES - 1}, got {dac!r}")


def _levels(name, levels):
    if len(levels) != 2 or any(level not in (0, 1) for level in levels):
        raise ValueError(f"{name} must be two levels of 0 or 1, got {levels!r}")
    return levels


def sources(band, dac, up=(0, 0), dn=(0, 0), proportional=True):
    """Supply, 40 uA reference into its diode, and the static control levels.

    With proportional=False the up and dn nets are left for the caller to drive.
    """
    _check_codes(band, dac)
    lines = [
        "vdd     vdd    0      {vdd}",
        "iref    vdd    nref   dc 40u",
        "Nref    nref   nref   0  0  nmos_lvt  nfin=4  l=20n",
        "cw_nref nref   0      {wire_cap}",
    ]
    for bit in range(8):
        lines.append(f"vdac{bit}   dac{bit}   0      {{vdd*{(dac >> bit) & 1}}}")
    for bit in range(3):
        lines.append(f"vband{bit}  band{bit}  0      {{vdd*{(band >> bit) & 1}}}")
    if proportional:
        for name, levels in (("up", _levels("up", up)), ("dn", _levels("dn", dn))):
            for index, level in enumerate(levels):
                lines.append(f"v{name}{index}    {name}{index}    0      {{vdd*{level}}}")
    return "\n".join(lines)


def ring_core():
    """DAC, ring and the four clock buffers that load it."""
    return """xdac    dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 nref vring vdd 0   ring_dac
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


def initial_conditions(prefix="", start=NORMAL_START):
    """.ic lines for a start state, with node names under an instance prefix.

    prefix is the instance path of a clock parent (for example "xrx.xclock"),
    or "" where the DAC and ring are placed at the top of the deck.
    """
    lead = f"{prefix}." if prefix else ""
    values = " ".join(f"v({lead}{node})={{{value:g}*vdd}}" for node, value in start.items())
    return [f".ic {values}"]


def deck(header, netlist, body, stop, saves, raw_name, start=NORMAL_START, prefix="",
         parents=("ring",), title="ring oscillator run"):
    """A transient deck around body, started with uic, that writes the saved vectors."""
    includes = [f".include {header}", f".include {netlist}"]
    includes += [f".include {CIRCUITS / (parent + '.sp')}" for parent in parents]
    return "\n".join([f"* {title}"] + includes + ["", body, ""]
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


def ring_deck(header, netlist, band, dac, raw_name, up=(0, 0), dn=(0, 0), stop=None,
              start=NORMAL_START, extra_load_deck=""):
    """Deck of the DAC, ring and buffers at one band and code."""
    if stop is None:
        stop = SETTLE_TIME + (PERIODS + 2) / NOMINAL_HZ
    body = "\n".join([sources(band, dac, up, dn), ring_core(), extra_load_deck])
    return deck(header, netlist, body, stop, RING_SAVES, raw_name, start,
                title=f"ring at band {band} code {dac}")


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------
def differential_frequency(wave, positive="v(ri)", negative="v(rib)", settle=SETTLE_TIME):
    """Frequency of positive - negative after settle, from its zero crossings."""
    t = wave["time"]
    late = t >= settle
    return measure.frequency(t[late], wave[positive][late] - wave[negative][late],
                             0.0, skip=1)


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


def run_ring(header, netlist, folder, band, dac, up=(0, 0), dn=(0, 0),
             extra_load_deck="", name=None):
    """Measured ring frequency in Hz at one band and code."""
    if name is None:
        name = f"ring_b{band}_c{dac}_u{up[0]}{up[1]}_d{dn[0]}{dn[1]}"
    folder = Path(folder)
    text = ring_deck(header, netlist, band, dac, f"{name}.raw", up, dn,
                     extra_load_deck=extra_load_deck)
    spice.run(text, folder, name)
    return differential_frequency(spice.read_raw(folder / f"{name}.raw"))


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
# Code search
# ------------------------------------------------------------------------------
class RingTable:
    """Measured frequencies by (band, code), each simulated once."""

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

    def band_range(self, band):
        """Lowest and highest measured frequency of one band."""
        measured = [f for (b, _), f in self.frequencies.items() if b == band]
        if not measured:
            raise ValueError(f"band {band} has no measured code")
        return min(measured), max(measured)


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
    measured = [c for (b, c) in table.frequencies if b == band]
    return min(measured, key=lambda c: abs(table(band, c) - target_hz))


def find_codes(header, netlist, folder, target_hz, extra_load_deck="", table=None):
    """Band and DAC code that bring the ring nearest target_hz.

    header           path of the corner header (SIGNOFF_HEADER)
    netlist          path of the leaf netlist (SIGNOFF_NETLIST)
    folder           run folder for the decks, logs and raw files
    target_hz        wanted ring frequency in Hz, 4.25e9 for the lane
    extra_load_deck  SPICE lines added to every deck, for example more load on
                     the buffer outputs ci, cib, cq, cqb or the taps ri, rib, rq, rqb
    table            a RingTable to reuse and extend, in place of a new one

    Each run is the DAC, the ring and its four clock buffers. The band comes
    from a binary search at code 128, keeping the nearer of the two bracketing
    bands, and the code from secant steps within that band. Returns
    (band, dac, freq_hz) with the measured frequency at those codes.
    """
    if table is None:
        table = RingTable(header, netlist, folder, extra_load_deck)
    band = _band_for(table, target_hz)
    dac = _code_for(table, band, target_hz)
    return band, dac, table(band, dac)
