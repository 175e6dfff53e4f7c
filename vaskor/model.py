# ==============================================================================
# vaskor/model.py   Case from the transistors, closed loop, jitter tolerance
# ==============================================================================
import collections
import hashlib
import math
import pathlib
import re

import numpy

from vaskor import driver, environment, eye, frontend, loop, measure
from vaskor.ringtable import RingTable, TableError

UI        = driver.BIT_PERIOD
TARGET_HZ = 0.5 / UI
PRBS7     = tuple(driver.prbs7(127))
WORD_BITS = 16

# ------------------------------------------------------------------------------
# Assumptions added by the model
# ------------------------------------------------------------------------------
# White jitter of each sampling instant. Nothing on this machine simulates
# device noise in transient, so this value is assumed, not measured.
JITTER_UI = 0.01

# The noise at the sampler input is the .noise result at the front end's
# balanced operating point, Gaussian and independent from one decision to
# the next. The LA compresses it while it limits, so this is pessimistic.

# Words from a word's votes to the DAC code they move, for the logic's
# pipeline of about 116 UI with the step registered before the accumulator's
# add.
INTEGRAL_LATENCY_WORDS = 7

# Integral shift, the CTRL register's reset value.
SHIFT = 1

# Sampler offset sigma across dice, taken at every corner. It is the whole
# sampler's input offset over 32 seeds of threshold mismatch (8 mV for one fin
# over the square root of the fin count) at the LA's output common mode, from
# the design run `signoff sim signoff/vaskor.toml sampler_mc --corner tt` of
# this release (schematic, 0.5228 V common mode, 230 ohm source, mean
# +2.06 mV, with the sampler's estimated local wiring). The CTLE's and LA's
# own offsets are not included.
SAMPLER_OFFSET_SIGMA_V = 6.529e-3
OFFSET_SOURCE          = "whole sampler over 32 seeds, sampler_mc design run at tt, schematic"

# The loop runs with no sampler offsets. Their spread across dice enters every
# rate through the sampler sigma instead, and the shift that they give the
# locked phase is left out. Behind the LA's swing of about ±300 mV they move
# the decisions by well under 0.01 UI (estimated).
OFFSETS_V = (0.0, 0.0, 0.0, 0.0)

DATA_PPM        = 100.0
BANDWIDTH_SJ_UI = 0.05
TARGET_RATE     = 1e-12
SETTLE_WORDS    = 200
KEYS = ("corner", "note", "ring", "ring_load_factor", "up_step", "dn_step", "latency_ui",
        "bias_settle_s", "noise_v", "offset_sigma_v", "jitter_ui", "aperture_s", "waves",
        "kicks")


class ModelError(ValueError):
    pass


def decision_sigma(case):
    """Sigma at the sampler node: the noise and the sampler offset across dice."""
    return eye.combined_sigma(case["noise_v"], case["offset_sigma_v"])


def sigma_terms(noise_v, offset_sigma_v):
    """The noise and offset behind a rate at the sampler node, for printing beside it."""
    source = OFFSET_SOURCE if offset_sigma_v == SAMPLER_OFFSET_SIGMA_V else "as the case gives it"
    return (f"Gaussian noise {noise_v * 1e3:.2f} mV rms at the sampler input (.noise at the "
            f"balanced operating point) and sampler offset sigma {offset_sigma_v * 1e3:.2f} mV "
            f"across dice ({source}) in root sum of squares, "
            f"{eye.combined_sigma(noise_v, offset_sigma_v) * 1e3:.2f} mV; the CTLE's and LA's "
            f"own offsets are not included")


def kick_terms(case):
    """Where the loop's DAC kicks come from, for printing beside a figure."""
    kicks = case.get("kicks")
    if kicks is None:
        return f"no DAC kicks ({case.get('kicks_note', 'no reason given')})"
    return (f"DAC kicks of {len(kicks['crossings'])} crossings measured at band "
            f"{kicks['band']} ({kicks['source']})")


def assumptions(case, shift=SHIFT):
    """What a rate from the model assumes, for printing beside it."""
    terms = sigma_terms(case["noise_v"], case["offset_sigma_v"])
    return (f"estimate averaged over dice with {terms}; white jitter {case['jitter_ui']:.3f} "
            f"UI rms (assumed), the loop itself run with no sampler offsets, PRBS7, data offset "
            f"±{DATA_PPM:.0f} ppm, integral latency {INTEGRAL_LATENCY_WORDS * WORD_BITS} UI, "
            f"shift {shift}, {kick_terms(case)}")


def node_eye(front, node, noise_v):
    """Statistical eye of PRBS7 at a node: (opening in volts, phase in UI, sigma).

    The sampler node adds the sampler offset across dice to its noise. The
    CTLE node takes its own noise alone.
    """
    table, _ = front.wave(PRBS7, node)
    if node == "sampler":
        sigma = eye.combined_sigma(noise_v, SAMPLER_OFFSET_SIGMA_V)
    else:
        sigma = eye.combined_sigma(noise_v, 0.0)
    opening, phase = eye.statistical_eye(table, PRBS7, sigma)
    return opening, phase, sigma


def _finite(value, name):
    return measure.number(value, name, error=ModelError)


# ------------------------------------------------------------------------------
# Digest of the circuits behind a case
# ------------------------------------------------------------------------------
PROJECT       = pathlib.Path(__file__).resolve().parent.parent
DIGEST_FILES  = ("circuits/*.sp", "benches/channels/*.sp")
INCLUDE       = re.compile(r"(?i)^\.(include|inc|lib)\s+(?:\"([^\"]*)\"|'([^']*)'|(\S+))(.*)$")


def _read(path, what):
    try:
        return pathlib.Path(path).read_bytes()
    except OSError as error:
        raise ModelError(f"cannot read the {what} {path} for the case's digest: "
                         f"{error.strerror}") from None


def spice_lines(text, folder, root=PROJECT):
    """The lines of a SPICE text that bear on a run, free of the folders it sits in.

    Comments and blank lines are dropped and blanks run together. An included
    file stands as the SHA-256 of its content, and the project's own folder
    left in any other line as $ROOT.
    """
    lines = []
    for raw in text.splitlines():
        line = " ".join(raw.split())
        if not line or line.startswith("*"):
            continue
        match = INCLUDE.match(line)
        if match:
            name = next(part for part in match.group(2, 3, 4) if part is not None)
            path = pathlib.Path(folder) / name
            content = hashlib.sha256(_read(path, "included file")).hexdigest()
            line = f".{match[1].lower()} sha256:{content}{match[5]}"
        lines.append(line.replace(str(root), "$ROOT"))
    return lines


def subcircuits(lines):
    """A netlist's lines with its subcircuits sorted by name, after the lines outside them.

    Two subcircuits of one name keep their order, because ngspice takes the first.
    """
    outside, blocks, current, depth = [], [], [], 0
    for line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            depth += 1
        if depth:
            current.append(line)
        else:
            outside.append(line)
        if word == ".ends" and depth:
            depth -= 1
            if not depth:
                name = current[0].split()[1].lower() if len(current[0].split()) > 1 else ""
                blocks.append((name, current))
                current = []
    if depth:
        raise ModelError(f"the netlist ends inside subcircuit {current[0]!r}")
    blocks.sort(key=lambda block: block[0])
    return outside + [line for _, block in blocks for line in block]


def circuit_digest(header, netlist, root=PROJECT):
    """SHA-256 of the circuits, models and corner that a case is measured on.

    It covers the corner header and the cells' netlist that signoff hands a
    bench, and every circuit and channel file of the project, which the
    benches include by name. The netlist's own comments (signoff names the
    bench there) and the order of its subcircuits do not enter it.
    """
    root = pathlib.Path(root).resolve()
    digest = hashlib.sha256()

    def add(label, lines):
        digest.update(f"{label}\n".encode())
        digest.update("".join(line + "\n" for line in lines).encode())

    header, netlist = pathlib.Path(header), pathlib.Path(netlist)
    add("header", spice_lines(_read(header, "header").decode(errors="replace"), header.parent,
                              root))
    add("netlist", subcircuits(spice_lines(_read(netlist, "netlist").decode(errors="replace"),
                                           netlist.parent, root)))
    files = sorted({path for pattern in DIGEST_FILES for path in root.glob(pattern)})
    if not files:
        raise ModelError(f"no circuit files under {root} for the case's digest")
    for path in files:
        add(path.relative_to(root).as_posix(), [hashlib.sha256(_read(path, "circuit")).hexdigest()])
    return digest.hexdigest()


def check_digest(case):
    """The case's digest, or None where it has none; ModelError if garbled."""
    try:
        return environment.digest(case)
    except environment.CaseError as error:
        raise ModelError(str(error)) from None


def check_clock_code(case):
    """The case's clock_code as (band, code), or None where it has none; ModelError if garbled."""
    try:
        return environment.clock_code(case)
    except environment.CaseError as error:
        raise ModelError(str(error)) from None


# ------------------------------------------------------------------------------
# Front end at one corner
# ------------------------------------------------------------------------------
def front_end(env, channels=tuple(frontend.CHANNELS)):
    """Every front-end measurement of the model at env's corner, with CPU printed."""
    args = (env["header"], env["netlist"], env["folder"] / "front_end")
    start = frontend.spice_cpu()
    result = {"channels": {}}
    for channel in channels:
        before = frontend.spice_cpu()
        pulse = frontend.pulse_response(*args, channel)
        linear = frontend.small_signal_pulse(*args, channel)
        static = frontend.static_transfer(*args, channel)
        la = frontend.la_figures(static, pulse)
        noise = frontend.noise(*args, channel)
        front = eye.FrontEndModel(linear["t"], linear["mid"], linear["kernel_t"],
                                  linear["kernel"], static, la["delay_s"])

        # The full-swing pulse is not used to build the model, so predicting it
        # checks the model's compression on a measured response. With the
        # line AC-coupled, the pulse is one symbol of twice the swing.
        predicted = front.ctle_symbols([2.0], pulse["t"]).max()
        small = 2 * linear["ctle"].max()
        result["channels"][channel] = {"model": front, "la": la, "noise": noise,
                                       "pulse": pulse, "static": static}
        print(f"{channel} channel: full-swing pulse peak at the CTLE output "
              f"{pulse['ctle'].max() * 1e3:.1f} mV, model {predicted * 1e3:.1f} mV, "
              f"small-signal {small * 1e3:.1f} mV")
        print(f"{channel} channel: LA gain {la['gain']:.2f}, limit ±{la['limit_v'] * 1e3:.0f} mV, "
              f"delay {la['delay_s'] * 1e12:.1f} ps")
        print(f"{channel} channel: noise {noise['ctle_v'] * 1e3:.2f} mV rms at the CTLE output, "
              f"{noise['la_v'] * 1e3:.2f} mV at the sampler input, {noise['input_v'] * 1e3:.2f} mV "
              f"input-referred; {frontend.spice_cpu() - before:.1f} CPU s")
        opening, phase, _ = node_eye(front, "ctle", noise["ctle_v"])
        print(f"{channel} channel: statistical eye at the ctle node {opening * 1e3:.1f} mV at "
              f"phase {phase:.3f} UI, estimated at {TARGET_RATE:g} with Gaussian noise "
              f"{noise['ctle_v'] * 1e3:.2f} mV rms alone, no offset included")
        opening, phase, _ = node_eye(front, "sampler", noise["la_v"])
        print(f"{channel} channel: statistical eye at the sampler node {opening * 1e3:.1f} mV at "
              f"phase {phase:.3f} UI, estimated at {TARGET_RATE:g} averaged over dice with "
              f"{sigma_terms(noise['la_v'], SAMPLER_OFFSET_SIGMA_V)}")

    before = frontend.spice_cpu()
    settle, parts = frontend.bias_settle(*args)
    print(f"bias settles {settle * 1e9:.3f} ns after rx_en (CTLE {parts['ctle_s'] * 1e9:.3f} ns, "
          f"LA {parts['la_s'] * 1e9:.3f} ns); {frontend.spice_cpu() - before:.1f} CPU s")
    before = frontend.spice_cpu()
    common, split = frontend.la_common_mode(*args, env["vdd"])
    aperture, details = frontend.aperture(*args, env["vdd"], common)
    print(f"sampler aperture inputs at the LA's output common mode {common:.4f} V "
          f"({(env['vdd'] - common) * 1e3:.1f} mV below vdd, outputs {split * 1e3:+.4f} mV "
          f"apart), from one operating point of the front end at rest in long mode")
    print(f"sampler decides {aperture * 1e12:.2f} ps after its clock's rising crossing "
          f"(rising input {details['rise_s'] * 1e12:.2f} ps, falling "
          f"{details['fall_s'] * 1e12:.2f} ps, bracket {details['resolution_s'] * 1e12:.2f} ps); "
          f"{frontend.spice_cpu() - before:.1f} CPU s")
    print(f"sampler offset sigma {SAMPLER_OFFSET_SIGMA_V * 1e3:.3f} mV across dice, assumed at "
          f"every corner ({OFFSET_SOURCE}); the CTLE's and LA's own offsets are not included")
    print(f"front-end measurements: {frontend.spice_cpu() - start:.1f} CPU s")
    result.update({"bias_settle_s": settle, "aperture_s": aperture,
                   "offset_sigma_v": SAMPLER_OFFSET_SIGMA_V})
    return result


def measure_case(env, ring_table, ring_load_factor, up_step, dn_step, latency_ui, *, kicks,
                 kicks_note=None, clock_code=None):
    """The case dict of one corner.

    ring_table is the ring's table with the lane's clock load (a RingTable or
    its rows), or None where the ring is measured lazily. The front end is
    measured here, and the clock parts and kicks (a kicks entry, or None with
    kicks_note giving the reason) come in from the ring's measurements.
    clock_code is the (band, code) at which the clock parts were measured.
    """
    kick_keys = {"kicks": kicks}
    if kicks_note is not None:
        kick_keys["kicks_note"] = kicks_note
    check_kicks(kick_keys)
    code_keys = {} if clock_code is None else {"clock_code": list(clock_code)}
    check_clock_code(code_keys)
    if ring_table is None:
        rows = []
    elif isinstance(ring_table, RingTable):
        rows = ring_table.to_list()
    else:
        rows = RingTable.from_list(ring_table).to_list()
    digest = circuit_digest(env["header"], env["netlist"])
    front = front_end(env)

    waves = {}
    for channel, parts in front["channels"].items():
        table, delay = parts["model"].wave(PRBS7, "sampler")
        waves[channel] = {"phases": int(table.shape[1]), "delay_ui": delay,
                          "wave": table.tolist()}
    case = {
        "corner": env["corner"],
        "note": f"model bench at {env['corner']}, front end from transistors (schematic)",
        "ring": rows,
        "ring_load_factor": ring_load_factor,
        "up_step": up_step,
        "dn_step": dn_step,
        "latency_ui": latency_ui,
        "bias_settle_s": front["bias_settle_s"],
        "noise_v": front["channels"]["long"]["noise"]["la_v"],
        "offset_sigma_v": front["offset_sigma_v"],
        "jitter_ui": JITTER_UI,
        "aperture_s": front["aperture_s"],
        "waves": waves,
        "digest": digest,
        **kick_keys,
        **code_keys,
    }
    return check_case(case, need_ring=ring_table is not None)


def kicks_entry(band, source, kicks):
    """The case's kicks entry from {low: (up_ui, down_ui)} measured at one band."""
    entry = {"band": band, "source": source,
             "crossings": [[int(low), float(up), float(down)]
                           for low, (up, down) in sorted(kicks.items())]}
    check_kicks({"kicks": entry})
    return entry


def check_kicks(case):
    """The case's kick table, or None for kicks null with its note; ModelError if garbled."""
    try:
        return loop.KickTable.from_case(case)
    except loop.LoopError as error:
        raise ModelError(str(error)) from None


def check_case(case, need_ring=True):
    """The case, after checking every key; ModelError names the first fault."""
    if not isinstance(case, dict):
        raise ModelError("a case must be a JSON object")
    missing = [key for key in KEYS if key not in case]
    if missing:
        raise ModelError(f"the case lacks {', '.join(missing)}")
    for key in ("ring_load_factor", "up_step", "dn_step", "latency_ui", "bias_settle_s",
                "noise_v", "offset_sigma_v", "jitter_ui", "aperture_s"):
        _finite(case[key], key)
    for key in ("ring_load_factor", "noise_v", "offset_sigma_v", "bias_settle_s"):
        if not case[key] > 0:
            raise ModelError(f"{key} must be positive, got {case[key]}")
    if need_ring:
        try:
            RingTable.from_list(case["ring"])
        except TableError as error:
            raise ModelError(f"ring: {error}") from None
    if not isinstance(case["waves"], dict):
        raise ModelError("waves must map long and short to their tables")
    for channel in ("long", "short"):
        wave = case["waves"].get(channel)
        if not isinstance(wave, dict) or not {"phases", "delay_ui", "wave"} <= set(wave):
            raise ModelError(f"waves lacks {channel} with phases, delay_ui and wave")
        _finite(wave["delay_ui"], f"waves {channel} delay_ui")
        try:
            table = numpy.asarray(wave["wave"], dtype=float)
        except (TypeError, ValueError):
            raise ModelError(f"waves {channel}: the wave is not a table of numbers") from None
        if table.shape != (len(PRBS7), wave["phases"]):
            raise ModelError(f"waves {channel}: the wave has shape {table.shape}, not "
                             f"{len(PRBS7)} rows by {wave['phases']} phases")
        if not numpy.all(numpy.isfinite(table)):
            raise ModelError(f"waves {channel}: the wave holds a value that is not finite")
    check_kicks(case)
    check_digest(case)
    check_clock_code(case)
    return case


def die_case(case, die):
    """The case with its ring replaced by one die's measured table (ringtable.read_die).

    The die's table is ring-only, so it takes the case's load factor, as the
    case's own table did. Code 128 is added to every band that lacks it as
    the table's own interpolation, which moves no frequency, because the
    logic bench's loader asks for it.
    """
    try:
        table = die["table"].scaled(case["ring_load_factor"]).with_codes([128])
    except (TableError, TypeError, ValueError) as error:
        raise ModelError(f"die table {die['name']} on the case: {error}") from None
    note = (f"{case['note']}; ring from the die table {die['name']} ({die['corner']}, seed "
            f"{die['seed']}) times the case's load factor {case['ring_load_factor']:.6f}")
    return dict(case, ring=table.to_list(), note=note)


# ------------------------------------------------------------------------------
# Closed loop in Python
# ------------------------------------------------------------------------------
def nearest_code(table, target_hz, bands=range(8)):
    """Band and code whose table frequency is nearest target_hz, the first on a tie."""
    grid = table.grid()
    return min(((band, code) for band in bands for code in range(256)),
               key=lambda key: abs(grid[key[0]][key[1]] - target_hz))


class Receiver:
    """The bang-bang loop with the logic's integral path, one word at a time.

    The ring starts at the code nearest the data rate, as FREQ leaves it,
    within band where one is given, and the integral moves the DAC
    INTEGRAL_LATENCY_WORDS after the votes that moved it. The word in which
    a new code reaches the ring starts with that crossing's kick. codes
    keeps the code at the ring in each word.
    """

    def __init__(self, case, channel="long", data_ppm=0.0, seed=1, sj_amplitude_ui=0.0,
                 sj_frequency_hz=0.0, jitter_ui=None, phase_ui=0.5, shift=SHIFT, band=None):
        check_case(case)
        self.case = case
        self.kicks = check_kicks(case)
        self.table = RingTable.from_list(case["ring"])
        bands = range(8) if band is None else [band]
        self.band, dac = nearest_code(self.table, TARGET_HZ * (1 + data_ppm * 1e-6), bands)
        self.band_hz = self.table.grid()[self.band]
        try:
            self.integrator = loop.Integrator(dac, shift)
        except loop.LoopError as error:
            raise ModelError(str(error)) from None
        self.pending = collections.deque([dac] * INTEGRAL_LATENCY_WORDS)
        self.code = dac
        self.codes = []
        self.wave = loop.SamplerWave(case["waves"][channel]["wave"])
        self.loop = loop.Loop(self.wave, case["up_step"], case["dn_step"], case["latency_ui"],
                              noise_v=case["noise_v"], offsets_v=OFFSETS_V,
                              jitter_ui=case["jitter_ui"] if jitter_ui is None else jitter_ui,
                              data_ppm=data_ppm, phase_ui=phase_ui, seed=seed,
                              sj_amplitude_ui=sj_amplitude_ui, sj_frequency_hz=sj_frequency_hz,
                              record=True)
        self.previous = None

    def run(self, words):
        for _ in range(words):
            code = self.pending[0]
            if code != self.code and self.kicks is not None:
                self.loop.kick(self.kicks(self.code, code))
            self.code = code
            self.codes.append(code)
            data, edge, _ = self.loop.run(WORD_BITS, self.band_hz[code])
            if self.previous is not None:
                self.integrator.add(loop.votes(*self.previous, data[0]))
            self.pending.append(self.integrator.dac)
            self.pending.popleft()
            self.previous = (data, edge)
        return self

    def positions(self, start=0):
        """Sampling position less the UI count, SJ included, from UI start on."""
        phases = numpy.array(self.loop.phases[start:])
        times = numpy.array(self.loop.times[start:])
        jitter = self.loop.sj_amplitude * numpy.sin(2 * math.pi * self.loop.sj_frequency * times)
        return phases - jitter, phases, times


def phase_transfer(case, frequency_hz, amplitude_ui=BANDWIDTH_SJ_UI, data_ppm=DATA_PPM,
                   channel="long", seed=1, shift=SHIFT, band=None):
    """|ring phase / data jitter| at one SJ frequency, fitted over whole periods."""
    period_ui = 1 / (frequency_hz * UI)
    settle = max(SETTLE_WORDS, int(2 * period_ui / WORD_BITS) + 1)
    measured = max(250, int(math.ceil(4 * period_ui / WORD_BITS)))
    receiver = Receiver(case, channel, data_ppm, seed, amplitude_ui, frequency_hz, shift=shift,
                        band=band)
    receiver.run(settle + measured)
    _, phases, times = receiver.positions(settle * WORD_BITS)
    omega = 2 * math.pi * frequency_hz
    basis = numpy.stack([numpy.ones_like(times), times - times[0], numpy.sin(omega * times),
                         numpy.cos(omega * times)], axis=1)
    coefficients, *_ = numpy.linalg.lstsq(basis, phases, rcond=None)
    return float(math.hypot(coefficients[2], coefficients[3]) / amplitude_ui)


def loop_bandwidth(case, channel="long", data_ppm=DATA_PPM, low_hz=0.5e6, high_hz=2e9,
                   steps=14, shift=SHIFT, band=None):
    """SJ frequency at which the phase transfer falls to 1/sqrt(2), by bisection in log f.

    The SJ amplitude is BANDWIDTH_SJ_UI, because a bang-bang loop's gain
    falls as its input jitter grows.
    """
    level = 1 / math.sqrt(2)
    runs = {"data_ppm": data_ppm, "channel": channel, "shift": shift, "band": band}
    if phase_transfer(case, low_hz, **runs) < level:
        raise ModelError(f"the loop does not track {low_hz / 1e6:.1f} MHz jitter")
    if phase_transfer(case, high_hz, **runs) > level:
        raise ModelError(f"the loop still tracks {high_hz / 1e9:.1f} GHz jitter")
    low, high = math.log(low_hz), math.log(high_hz)
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if phase_transfer(case, math.exp(middle), **runs) >= level:
            low = middle
        else:
            high = middle
    return math.exp(0.5 * (low + high))


# ------------------------------------------------------------------------------
# Error rate estimate
# ------------------------------------------------------------------------------
def estimated_rate(receiver, start, sigma_v=None, points=9):
    """Mean error probability of the data decisions from UI start on, averaged over dice.

    Each decision takes the wave at its sampling position, white Gaussian
    jitter by Gauss-Hermite quadrature, and one Gaussian of sigma_v (by
    default the case's noise and sampler offset sigma in root sum of squares)
    about a threshold at zero. The bit that each UI must decide is fixed once
    at the start, so a slip counts as errors.
    """
    positions, _, _ = receiver.positions(start)
    sigma = decision_sigma(receiver.case) if sigma_v is None else sigma_v
    index = start + numpy.arange(positions.size)
    absolute = index + positions
    shift = int(math.floor(numpy.median(absolute[:64] - index[:64])))
    bits = numpy.array(PRBS7)[(index + shift) % len(PRBS7)]
    nodes, weights = numpy.polynomial.hermite_e.hermegauss(points)
    weights = weights / weights.sum()
    wave = receiver.wave
    flat = numpy.array(wave.flat)
    grid = numpy.arange(flat.size) / wave.phases
    rate = numpy.zeros(positions.size)
    for node, weight in zip(nodes * receiver.loop.jitter, weights):
        levels = numpy.interp(numpy.mod(absolute + node, wave.length), grid, flat)
        rate += weight * eye.error_rate(levels, bits, 0.0, sigma)
    return float(rate.mean())


def jitter_tolerance(case, channel="long", steps=8, high_uipp=1.5, words=1000, verbose=True,
                     bandwidth_hz=None, shift=SHIFT, band=None):
    """Largest SJ in UIpp at ten times the loop bandwidth with an estimated rate of 1e-12.

    Both data offsets of ±DATA_PPM must hold. The rate is an estimate
    averaged over dice from the noise at the sampler input, the sampler
    offset sigma and the assumed white jitter. The bandwidth is measured on
    the loop unless bandwidth_hz is given.
    """
    check_case(case)
    bandwidth = bandwidth_hz
    if bandwidth is None:
        bandwidth = min(loop_bandwidth(case, channel, data_ppm, shift=shift, band=band)
                        for data_ppm in (-DATA_PPM, DATA_PPM))
    frequency = 10 * bandwidth

    def passes(uipp):
        for data_ppm in (-DATA_PPM, DATA_PPM):
            receiver = Receiver(case, channel, data_ppm, 1, uipp / 2, frequency, shift=shift,
                                band=band)
            receiver.run(SETTLE_WORDS + words)
            if estimated_rate(receiver, SETTLE_WORDS * WORD_BITS) > TARGET_RATE:
                return False
        return True

    low, high = 0.0, high_uipp
    if not passes(low):
        raise ModelError("the loop misses an estimated 1e-12 with no SJ at all")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if passes(middle):
            low = middle
        else:
            high = middle
    if verbose:
        print(f"jitter tolerance (model): loop bandwidth {bandwidth / 1e6:.2f} MHz, where the "
              f"phase transfer falls 3 dB under {2 * BANDWIDTH_SJ_UI:.2f} UIpp SJ, the lower of "
              f"the two data offsets; {low:.3f} UIpp of SJ at {frequency / 1e6:.1f} MHz keeps an "
              f"estimated rate of {TARGET_RATE:g} or less; {assumptions(case, shift)}")
    return low


# ------------------------------------------------------------------------------
# Boundary runs
# ------------------------------------------------------------------------------
# Crossings that the data rate is placed on: a unit boundary and a carry of
# the lower segment (0111 to 1000)
BOUNDARIES      = (127, 119)
SHIFTS          = (0, 1, 2)
BOUNDARY_WORDS  = 4000
PUSH_WORDS      = 2000
HOLD_CODES      = 2
SLIP_UI         = 0.5


def lock_band(table):
    """Band whose code 128 lies nearest TARGET_HZ, the first on a tie."""
    return min(range(8), key=lambda band: abs(table(band, 128) - TARGET_HZ))


def proportional_push(case, band, shift=SHIFT, words=PUSH_WORDS):
    """Mean fractional frequency that the proportional legs add when locked, kicks left out.

    The ring's mean frequency equals the data rate when locked, so the push
    is the data rate over the mean table frequency of the codes that the
    loop visits, less one.
    """
    quiet = dict(case, kicks=None, kicks_note="kicks left out to find the proportional push")
    receiver = Receiver(quiet, shift=shift, band=band).run(SETTLE_WORDS + words)
    hertz = numpy.array(receiver.band_hz)[receiver.codes[SETTLE_WORDS:]]
    return float(TARGET_HZ / hertz.mean() - 1)


def boundary_case(case, low):
    """The case scaled so that the locked loop dithers about crossing low of the lock band.

    DN steps larger than UP steps leave a mean push of the proportional legs
    (-492 ppm on the tt case, about two codes) that the integral makes up by
    parking fast of the data rate, so with 4.25 GHz midway between low and
    low + 1 the loop dithers above the crossing and never takes it. The table
    is therefore scaled twice: with 4.25 GHz midway, where the push is
    measured on a run without kicks at the reset shift, and then with the
    data rate less that push midway. Returns the scaled case, the band and
    the push.
    """
    check_case(case)
    if not 0 <= low < 255:
        raise ModelError(f"the crossing's lower code must be 0 to 254, got {low!r}")
    table = RingTable.from_list(case["ring"])
    band = lock_band(table)
    middle = 0.5 * (table(band, low) + table(band, low + 1))
    first = dict(case, ring=table.scaled(TARGET_HZ / middle).to_list())
    push = proportional_push(first, band)
    factor = TARGET_HZ / (middle * (1 + push))
    note = (f"{case['note']}; ring scaled by {factor:.6f} so that {TARGET_HZ / 1e9:.2f} GHz "
            f"lies midway between codes {low} and {low + 1} of band {band} after the "
            f"proportional push of {push * 1e6:+.0f} ppm")
    return dict(case, ring=table.scaled(factor).to_list(), note=note), band, push


def boundary_run(case, low, band, shift, words=BOUNDARY_WORDS, seed=1):
    """Code and phase dither of the loop held at a crossing, with no data offset.

    case is a boundary_case. The loop holds when its phase stays within
    SLIP_UI of its mean and every code lies within HOLD_CODES of the pair
    low, low + 1, over words after SETTLE_WORDS.
    """
    receiver = Receiver(case, seed=seed, shift=shift, band=band).run(SETTLE_WORDS + words)
    codes = numpy.array(receiver.codes[SETTLE_WORDS:])
    phases, _, _ = receiver.positions(SETTLE_WORDS * WORD_BITS)
    pairs = numpy.stack([codes[:-1], codes[1:]], axis=1)
    crossings = int(numpy.count_nonzero(numpy.all(numpy.sort(pairs, axis=1) == [low, low + 1],
                                                  axis=1)))
    slip = float(numpy.abs(phases - phases.mean()).max())
    held = slip < SLIP_UI and codes.min() >= low - HOLD_CODES \
        and codes.max() <= low + 1 + HOLD_CODES
    return {"code_low": int(codes.min()), "code_high": int(codes.max()),
            "code_mean": float(codes.mean()), "code_std": float(codes.std()),
            "crossings": crossings, "phase_std_ui": float(phases.std()),
            "phase_pp_ui": float(numpy.ptp(phases)), "phase_excursion_ui": slip,
            "held": bool(held), "words": words}
