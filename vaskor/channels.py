# ==============================================================================
# vaskor/channels.py   Differential channel models for the benches
# ==============================================================================
import dataclasses
import math
import pathlib

import numpy as np
import skrf
from scipy.optimize import brentq, nnls

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------
Z0             = 50.0
F_NYQUIST      = 4.25e9
SECTION_DELAY  = 10e-12
SKIN_CORNERS   = (0.2e9, 1.5e9, 10e9)
DIEL_CORNERS   = (1e9, 5e9, 25e9)
FIT_FREQUENCY  = np.linspace(0.02e9, 16e9, 400)

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK_FOLDER = ROOT / "benches" / "channels"
PLOT_FILE = ROOT / "doc" / "plots" / "channel_loss.png"


@dataclasses.dataclass(frozen=True)
class Trace:
    sections: int
    dc_loss_db: float


@dataclasses.dataclass(frozen=True)
class Connector:
    inductance: float
    capacitance: float


@dataclasses.dataclass(frozen=True)
class ChannelSpec:
    name: str
    title: str
    target_db: float
    skin_share: float
    segments: tuple


# The skin share stays at 0.4 or more for the long channel. With a delay this
# short, more dielectric loss needs R-C branches that take the whole line
# capacitance at 4.25 GHz, so the generator refuses it.
CHANNELS = {
    "channel_short": ChannelSpec(
        name="channel_short",
        title="Short channel (package trace)",
        target_db=-3.0,
        skin_share=0.7,
        segments=(Trace(sections=8, dc_loss_db=0.15),),
    ),
    "channel_long": ChannelSpec(
        name="channel_long",
        title="Long channel (host board trace and connector)",
        target_db=-16.0,
        skin_share=0.5,
        segments=(Trace(sections=20, dc_loss_db=0.35),
                  Connector(inductance=0.30e-9, capacitance=0.18e-12),
                  Trace(sections=6, dc_loss_db=0.1)),
    ),
}


# ------------------------------------------------------------------------------
# Ladder elements
# ------------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Element:
    """One two-terminal part of a series arm or one branch of a shunt arm.

    kind is "R", "L", "C", "RL" (R parallel L) or "RC" (R in series with C).
    """
    kind: str
    resistance: float = 0.0
    inductance: float = 0.0
    capacitance: float = 0.0

    def impedance(self, omega):
        if self.kind == "R":
            return np.full_like(omega, self.resistance, dtype=complex)
        if self.kind == "L":
            return 1j * omega * self.inductance
        if self.kind == "RL":
            z_l = 1j * omega * self.inductance
            return z_l * self.resistance / (z_l + self.resistance)
        raise ValueError(f"{self.kind} is not a series element")

    def admittance(self, omega):
        if self.kind == "C":
            return 1j * omega * self.capacitance
        if self.kind == "RC":
            y_c = 1j * omega * self.capacitance
            return y_c / (1 + y_c * self.resistance)
        raise ValueError(f"{self.kind} is not a shunt branch")


@dataclasses.dataclass(frozen=True)
class Stage:
    shunt: bool
    elements: tuple


def _branch_shapes(corners, frequency):
    omega = 2 * np.pi * np.asarray(frequency)
    ratio = omega[:, None] / (2 * np.pi * np.asarray(corners))[None, :]
    return ratio**2 / (1 + ratio**2)


def _fit_weights(corners, target):
    """Non-negative weights of first-order branches fitting target(f).

    The real part of R parallel L, and of the conductance of R series C, is
    its saturated value times (f/fc)^2 / (1 + (f/fc)^2). The fit works on
    absolute error, so the shape is held where the loss is large.
    """
    weights, _ = nnls(_branch_shapes(corners, FIT_FREQUENCY), target)
    scale = _branch_shapes(corners, [F_NYQUIST])[0] @ weights
    return weights / scale


SKIN_WEIGHTS = _fit_weights(SKIN_CORNERS, np.sqrt(FIT_FREQUENCY / F_NYQUIST))
DIEL_WEIGHTS = _fit_weights(DIEL_CORNERS, FIT_FREQUENCY / F_NYQUIST)


# ------------------------------------------------------------------------------
# Section values
# ------------------------------------------------------------------------------
def _trace_stages(trace, skin_ohms, diel_siemens):
    """Stages of one trace, pi sections with a half shunt at each end.

    The series arm holds the external L, the DC resistance and a Foster chain
    of parallel R-L branches (skin effect, R about sqrt(f)). The shunt arm
    holds the static C and series R-C branches (dielectric, G about f).
    skin_ohms and diel_siemens are what these branches add to one section at
    4.25 GHz. The external L and the static C are trimmed so that a section
    has exactly Z0 and SECTION_DELAY at 4.25 GHz.
    """
    omega = 2 * np.pi * F_NYQUIST
    r_dc = 2 * Z0 * (10 ** (trace.dc_loss_db / 20) - 1) / trace.sections

    skin = []
    for corner, weight in zip(SKIN_CORNERS, SKIN_WEIGHTS):
        if weight * skin_ohms > 0:
            resistance = weight * skin_ohms
            skin.append(Element("RL", resistance=resistance,
                                inductance=resistance / (2 * np.pi * corner)))
    internal_l = sum(float(np.imag(e.impedance(np.array([omega]))[0])) / omega for e in skin)
    external_l = Z0 * SECTION_DELAY - internal_l
    series = (Element("L", inductance=external_l), Element("R", resistance=r_dc)) + tuple(skin)

    diel = []
    for corner, weight in zip(DIEL_CORNERS, DIEL_WEIGHTS):
        if weight * diel_siemens > 0:
            conductance = weight * diel_siemens
            diel.append(Element("RC", resistance=1 / conductance,
                                capacitance=conductance / (2 * np.pi * corner)))
    branch_c = sum(float(np.imag(e.admittance(np.array([omega]))[0])) / omega for e in diel)
    static_c = SECTION_DELAY / Z0 - branch_c
    if external_l <= 0 or static_c <= 0:
        raise ValueError("loss too high for the section delay")
    shunt = (Element("C", capacitance=static_c),) + tuple(diel)

    half = tuple(_halve(e) for e in shunt)
    stages = [Stage(True, half)]
    for index in range(trace.sections):
        stages.append(Stage(False, series))
        stages.append(Stage(True, shunt if index < trace.sections - 1 else half))
    return stages


def _halve(element):
    return dataclasses.replace(element, resistance=2 * element.resistance,
                               capacitance=element.capacitance / 2)


def _connector_stages(connector):
    half = (Element("C", capacitance=connector.capacitance / 2),)
    return [Stage(True, half), Stage(False, (Element("L", inductance=connector.inductance),)),
            Stage(True, half)]


def _stages(spec, scale):
    skin_db = scale * spec.skin_share
    diel_db = scale * (1 - spec.skin_share)
    sections = sum(s.sections for s in spec.segments if isinstance(s, Trace))

    # matched-line loss, alpha = R / 2 Z0 + G Z0 / 2, shared over the sections
    skin_ohms = 2 * Z0 * skin_db / (20 / math.log(10)) / sections
    diel_siemens = 2 / Z0 * diel_db / (20 / math.log(10)) / sections

    stages = []
    for segment in spec.segments:
        if isinstance(segment, Trace):
            stages += _trace_stages(segment, skin_ohms, diel_siemens)
        else:
            stages += _connector_stages(segment)
    return stages


# ------------------------------------------------------------------------------
# Response
# ------------------------------------------------------------------------------
def _abcd(stages, frequency):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    abcd = np.zeros((omega.size, 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    for stage in stages:
        step = np.zeros_like(abcd)
        step[:, 0, 0] = step[:, 1, 1] = 1
        if stage.shunt:
            step[:, 1, 0] = sum(e.admittance(omega) for e in stage.elements)
        else:
            step[:, 0, 1] = sum(e.impedance(omega) for e in stage.elements)
        abcd = abcd @ step
    return abcd


def ladder_s21(stages, frequency):
    """S21 of a ladder, given as a list of stages, between 50 ohm ends."""
    abcd = _abcd(stages, frequency)
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    return 2 / (a + b / Z0 + c * Z0 + d)


def _solve_scale(spec):
    """Total trace loss in dB that puts |S21| at 4.25 GHz on the target."""
    def error(scale):
        s21 = ladder_s21(_stages(spec, scale), [F_NYQUIST])[0]
        return 20 * np.log10(abs(s21)) - spec.target_db
    return brentq(error, 0.0, 1.5 * abs(spec.target_db), xtol=1e-9)


_STAGE_CACHE = {}


def ladder(name):
    """Stages of one leg of the named channel, input end first."""
    if name not in CHANNELS:
        raise KeyError(f"unknown channel {name!r}")
    if name not in _STAGE_CACHE:
        spec = CHANNELS[name]
        _STAGE_CACHE[name] = _stages(spec, _solve_scale(spec))
    return _STAGE_CACHE[name]


def s21(name, frequency):
    """Differential S21 (100 ohm) of the named channel at frequency in Hz.

    The legs are identical and uncoupled, so this equals the single-ended S21
    of one leg between 50 ohm ends.
    """
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    if np.any(frequency < 0) or not np.all(np.isfinite(frequency)):
        raise ValueError("frequency must be finite and not negative")
    return ladder_s21(ladder(name), frequency)


def network(name, frequency):
    """One leg of the named channel as a scikit-rf two-port, 50 ohm."""
    grid = skrf.Frequency.from_f(np.asarray(frequency, dtype=float), unit="Hz")
    abcd = _abcd(ladder(name), grid.f)
    return skrf.Network(frequency=grid, s=skrf.network.a2s(abcd, Z0), z0=Z0, name=name)


def delay(name):
    """Group delay at 1 GHz in seconds."""
    frequency = np.array([0.99e9, 1.01e9])
    phase = np.unwrap(np.angle(s21(name, frequency)))
    return -(phase[1] - phase[0]) / (2 * np.pi * (frequency[1] - frequency[0]))


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def _value(number):
    return f"{number:.6e}"


def _leg_lines(stages, leg, first, last):
    lines = []
    node = first
    count = sum(1 for s in stages if not s.shunt)
    index = 0
    shunt_count = {}

    for stage in stages:
        if stage.shunt:
            taken = shunt_count.get(node, 0)
            for number, element in enumerate(stage.elements, start=taken):
                tag = f"{leg}{index}_g{number}"
                if element.kind == "C":
                    lines.append(f"c{tag:<10} {node:<10} {'ref':<10} {_value(element.capacitance)}")
                else:
                    middle = f"{leg}{index}_d{number}"
                    lines.append(f"r{tag:<10} {node:<10} {middle:<10} {_value(element.resistance)}")
                    lines.append(f"c{tag:<10} {middle:<10} {'ref':<10} {_value(element.capacitance)}")
            shunt_count[node] = taken + len(stage.elements)
            continue

        index += 1
        end = last if index == count else f"{leg}{index}"
        start = node
        for number, element in enumerate(stage.elements):
            stop = end if number == len(stage.elements) - 1 else f"{leg}{index}_s{number}"
            tag = f"{leg}{index}_{number}"
            if element.kind == "L":
                lines.append(f"l{tag:<10} {start:<10} {stop:<10} {_value(element.inductance)}")
            elif element.kind == "R":
                lines.append(f"r{tag:<10} {start:<10} {stop:<10} {_value(element.resistance)}")
            else:
                lines.append(f"r{tag:<10} {start:<10} {stop:<10} {_value(element.resistance)}")
                lines.append(f"l{tag:<10} {start:<10} {stop:<10} {_value(element.inductance)}")
            start = stop
        node = end
    return lines


def netlist(name):
    """Text of benches/channels/<name>.sp."""
    spec = CHANNELS[name]
    stages = ladder(name)
    s21_nyquist = 20 * np.log10(abs(s21(name, [F_NYQUIST])[0]))
    rule = "* " + "=" * 78
    lines = [
        rule,
        f"* {name}.sp   {spec.title.split(' (')[0]}, generated by vaskor/channels.py, do not edit",
        rule,
        f"* |S21| at 4.25 GHz {s21_nyquist:.2f} dB between 50 ohm ends, "
        f"group delay {delay(name) * 1e12:.0f} ps at 1 GHz",
        f".subckt {name} inp inn outp outn ref",
        "",
        "* ------------------------------------------------------------------------------",
        "* Positive leg",
        "* ------------------------------------------------------------------------------",
    ]
    lines += _leg_lines(stages, "p", "inp", "outp")
    lines += [
        "",
        "* ------------------------------------------------------------------------------",
        "* Negative leg",
        "* ------------------------------------------------------------------------------",
    ]
    lines += _leg_lines(stages, "n", "inn", "outn")
    lines += [".ends", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------
def plot(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.linspace(10e6, 16e9, 800)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for name, spec in CHANNELS.items():
        axes.plot(frequency / 1e9, 20 * np.log10(np.abs(s21(name, frequency))),
                  label=spec.title)
    axes.axvline(F_NYQUIST / 1e9, color="grey", linestyle="--", linewidth=0.8)
    axes.text(F_NYQUIST / 1e9 + 0.15, -1.5, "4.25 GHz", fontsize=8, color="grey")
    axes.set_xlim(0, 16)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("|Sdd21| (dB)")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main():
    """Rewrite both channel decks and the loss plot."""
    DECK_FOLDER.mkdir(parents=True, exist_ok=True)
    for name in CHANNELS:
        (DECK_FOLDER / f"{name}.sp").write_text(netlist(name))
    PLOT_FILE.parent.mkdir(parents=True, exist_ok=True)
    plot(PLOT_FILE)
    for name in CHANNELS:
        print(f"{name}: |S21(4.25 GHz)| = {20 * np.log10(abs(s21(name, [F_NYQUIST])[0])):.3f} dB, "
              f"delay = {delay(name) * 1e12:.1f} ps")


if __name__ == "__main__":
    main()
