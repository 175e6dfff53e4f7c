# ==============================================================================
# vaskor/environment.py   The lane as the logic sees it
# ==============================================================================
import json
import math
import pathlib
import re

import numpy

from vaskor import driver, ringtable
from vaskor.loop import HORIZON, KickTable, Loop, LoopError, SamplerWave

HALF_WORD   = 8
DATA_PPM    = 100.0     # the data run fast unless a run gives its own offset
TARGET_HZ   = 4.25e9
MODES       = ("long", "short")
SAMPLERS    = ("d0", "e0", "d1", "e1")
PRBS7       = tuple(driver.prbs7(127))

NUMBERS = ("ring_load_factor", "up_step", "dn_step", "latency_ui", "bias_settle_s",
           "noise_v", "offset_sigma_v", "jitter_ui", "aperture_s")
NOT_NEGATIVE = ("latency_ui", "bias_settle_s", "noise_v", "offset_sigma_v", "jitter_ui")
DIGEST_FORM  = re.compile(r"[0-9a-f]{64}")


class CaseError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Case file
# ------------------------------------------------------------------------------
def _number(case, key):
    value = case.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CaseError(f"case key {key!r} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise CaseError(f"case key {key!r} is not finite ({value})")
    return float(value)


def _wave(case, mode):
    waves = case.get("waves")
    if not isinstance(waves, dict) or not isinstance(waves.get(mode), dict):
        raise CaseError(f"case has no wave for {mode} mode")
    entry = waves[mode]
    for key in ("phases", "delay_ui", "wave"):
        if key not in entry:
            raise CaseError(f"the {mode} wave lacks {key!r}")
    delay = entry["delay_ui"]
    if isinstance(delay, bool) or not isinstance(delay, (int, float)) or not math.isfinite(delay):
        raise CaseError(f"the {mode} wave's delay_ui is not a finite number ({delay!r})")
    try:
        wave = SamplerWave(entry["wave"])
    except (LoopError, ValueError, TypeError) as error:
        raise CaseError(f"the {mode} wave: {error}") from None
    if wave.phases != entry["phases"]:
        raise CaseError(f"the {mode} wave has {wave.phases} phases, its header says "
                        f"{entry['phases']!r}")
    return wave, float(delay)


def ring_table(case, measure=None):
    """The case's ring table, or an empty one filled through measure."""
    if measure is not None:
        return ringtable.RingTable({}, measure)
    rows = case.get("ring")
    if not isinstance(rows, list) or not rows:
        raise CaseError("case has no ring table")
    table = ringtable.RingTable.from_list(rows)
    for band in range(ringtable.BANDS):
        if (band, 128) not in table.points:
            raise CaseError(f"ring band {band} lacks code 128")
    return table


def kick_table(case):
    """The case's DAC kicks, or None where it holds kicks null with its kicks_note."""
    try:
        return KickTable.from_case(case)
    except LoopError as error:
        raise CaseError(str(error)) from None


def digest(case):
    """The case's circuit digest, or None where it has none; CaseError if garbled."""
    if "digest" not in case:
        return None
    value = case["digest"]
    if not isinstance(value, str) or not DIGEST_FORM.fullmatch(value):
        raise CaseError(f"case key 'digest' must be 64 lower-case hex digits, got {value!r}")
    return value


def clock_code(case):
    """The case's clock_code as (band, code), or None where it has none; CaseError if garbled."""
    if "clock_code" not in case:
        return None
    value = case["clock_code"]
    if not isinstance(value, (list, tuple)) or len(value) != 2 \
            or any(isinstance(item, bool) or not isinstance(item, int) for item in value) \
            or not (0 <= value[0] < ringtable.BANDS and 0 <= value[1] < 256):
        raise CaseError(f"case key 'clock_code' must be [band, code], got {value!r}")
    return tuple(value)


def check_case(case, ring=True):
    """Raise CaseError unless case holds every key, finite, with both waves and the kicks.

    With ring false the ring table is left out, for a ring measured lazily.
    The digest and clock_code may be absent, but not garbled.
    """
    if not isinstance(case, dict):
        raise CaseError("a case must be a JSON object")
    for key in ("corner", "note"):
        if not isinstance(case.get(key), str) or not case[key]:
            raise CaseError(f"case key {key!r} is missing or empty")
    for key in NUMBERS:
        value = _number(case, key)
        if key in NOT_NEGATIVE and value < 0:
            raise CaseError(f"case key {key!r} is negative ({value})")
    if case["ring_load_factor"] <= 0:
        raise CaseError("ring_load_factor must be positive")
    for mode in MODES:
        _wave(case, mode)
    kick_table(case)
    digest(case)
    clock_code(case)
    if ring:
        try:
            ring_table(case)
        except ringtable.TableError as error:
            raise CaseError(f"ring table: {error}") from None
    return case


def read_case(path, ring=True):
    path = pathlib.Path(path)
    try:
        case = json.loads(path.read_text())
    except OSError as error:
        raise CaseError(f"cannot read case {path}: {error.strerror}") from None
    except ValueError as error:
        raise CaseError(f"case {path} is not valid JSON: {error}") from None
    try:
        return check_case(case, ring)
    except CaseError as error:
        raise CaseError(f"case {path}: {error}") from None


# ------------------------------------------------------------------------------
# Words
# ------------------------------------------------------------------------------
def pack(data, edge):
    """Half word as the wrapper takes it, data in bits 7:0 and edge in 15:8."""
    word = 0
    for i in range(HALF_WORD):
        word |= (data[i] << i) | (edge[i] << (i + HALF_WORD))
    return word


def stuck_word(direction):
    """Half word whose every bit votes UP (+8) or DN (-8)."""
    data = [i & 1 for i in range(HALF_WORD)]
    if direction == "up":
        edge = [1 - d for d in data]
    elif direction == "down":
        edge = list(data)
    else:
        raise CaseError(f"stuck votes must be 'up' or 'down', got {direction!r}")
    return pack(data, edge)


def eye_alignment(wave):
    """Eye centre phase and pattern shift of a sampler wave.

    Returns (centre_ui, shift) such that bit m of PRBS7 is centred at position
    m + shift + centre_ui. The shift is the one that decides most bits right,
    and the centre is the middle of the widest run of phases that do best, so
    a closed eye still gets an alignment and its errors are counted.
    """
    signs = wave.array > 0
    bits = numpy.array(PRBS7, dtype=bool)
    matches = numpy.array([numpy.sum(signs == numpy.roll(bits, shift)[:, None], axis=0)
                           for shift in range(len(bits))])
    shift = int(numpy.argmax(matches.max(axis=1)))
    best = matches[shift] == matches[shift].max()

    phases = wave.phases
    widest, start = (0, 0), None
    for index, good in enumerate(numpy.concatenate([best, best, [False]])):
        if good and start is None:
            start = index
        elif not good and start is not None:
            widest = max(widest, (min(index - start, phases), -start))
            start = None
    length, first = widest[0], -widest[1]
    return ((first + (length - 1) / 2.0) / phases) % 1.0, shift


# ------------------------------------------------------------------------------
# Lane
# ------------------------------------------------------------------------------
class Lane:
    """Ring, samplers and data of one case, stepped a half word at a time.

    The logic's codes come in through control(); half_word() steps the loop
    while prop_en is high, coast() advances it without legs while the bench
    holds a static word. A one-code DAC change steps the phase by that
    crossing's kick from the case.
    """

    def __init__(self, case, data_ppm=DATA_PPM, offsets=None, seed=1, scale=1.0,
                 measure=None, stuck=None, check_errors=True):
        # Ring and waves
        check_case(case, ring=measure is None)
        self.case = case
        self.table = ring_table(case, measure)
        self.scale = float(scale)
        if not math.isfinite(self.scale) or self.scale <= 0:
            raise CaseError(f"ring scale {scale!r} is not finite and positive")
        self.settle = float(case["bias_settle_s"])
        self.kicks = kick_table(case)
        self.stuck = None if stuck is None else stuck_word(stuck)

        self.waves, self.delays, self.alignment = {}, {}, {}
        for mode in MODES:
            self.waves[mode], self.delays[mode] = _wave(case, mode)
            self.alignment[mode] = eye_alignment(self.waves[mode])

        # Each sampler offset is one normal draw of offset_sigma_v from the
        # seed, unless the run or the case gives all four.
        random = numpy.random.default_rng(seed)
        if offsets is None:
            offsets = case.get("offsets_v")
        if offsets is None:
            offsets = random.normal(0.0, case["offset_sigma_v"], len(SAMPLERS)).tolist()
        if len(offsets) != len(SAMPLERS) or not all(math.isfinite(float(v)) for v in offsets):
            raise CaseError(f"offsets must be four finite volts (d0, e0, d1, e1), got {offsets!r}")
        self.offsets = [float(v) for v in offsets]

        # The data arrive at a random phase to the ring, drawn from the seed.
        start_phase = float(random.uniform(0.0, 1.0))
        self.loop = Loop(self.waves["long"], case["up_step"], case["dn_step"],
                         case["latency_ui"], noise_v=case["noise_v"], offsets_v=self.offsets,
                         jitter_ui=case["jitter_ui"], data_ppm=data_ppm,
                         phase_ui=start_phase, seed=seed)
        self.data_ppm = float(data_ppm)

        # Logic outputs as last seen
        self.mode = "long"
        self.band, self.dac = 4, 128
        self.prop_en = False
        self.rx_en = False
        self.rx_rise = None
        self.frequencies = {}
        self.check_errors = check_errors
        self.error_times = []
        self.phase_log = []
        self.bits_checked = 0

    # --------------------------------------------------------------------------
    # Codes and controls
    # --------------------------------------------------------------------------
    def ring_hz(self, band, dac):
        key = (band, dac)
        if key not in self.frequencies:
            self.frequencies[key] = self.table(band, dac) * self.scale
        return self.frequencies[key]

    def control(self, band, dac, prop_en, rx_en, long, time):
        # A jump of several codes comes from SEARCH or FREQ and takes no kick,
        # because prop_en is low there and the phase is not tracked.
        dac = int(dac)
        if self.kicks is not None and abs(dac - self.dac) == 1:
            self.loop.kick(self.kicks(self.dac, dac))
        self.band, self.dac = int(band), dac
        self.prop_en = bool(prop_en)
        if rx_en and not self.rx_en:
            self.rx_rise = time
        self.rx_en = bool(rx_en)
        mode = "long" if long else "short"
        if mode != self.mode:
            # The sampling instant stays put and the wave changes under it, so the
            # data seen at the sampler jump by the difference in front-end delay.
            self.loop.phase += self.delays[self.mode] - self.delays[mode]
            self.loop.wave = self.waves[mode]
            self.mode = mode

    def signal(self, time):
        """True once the samplers see data: rx_en high for bias_settle_s."""
        return self.rx_en and self.rx_rise is not None and time - self.rx_rise >= self.settle

    def ck_hw_period(self):
        """ck_hw period at the present codes with no leg driven, in seconds."""
        return HALF_WORD * 0.5 / self.ring_hz(self.band, self.dac)

    # --------------------------------------------------------------------------
    # Words
    # --------------------------------------------------------------------------
    def static_word(self):
        """The word held while prop_en is low.

        The logic takes no vote then. Each sampler decides by the sign of its
        own offset alone (noise left out), unless the case has stuck votes.
        """
        if self.stuck is not None:
            return self.stuck
        d0, e0, d1, e1 = (1 if v > 0 else 0 for v in self.offsets)
        data = [d0 if i % 2 == 0 else d1 for i in range(HALF_WORD)]
        edge = [e0 if i % 2 == 0 else e1 for i in range(HALF_WORD)]
        return pack(data, edge)

    def coast(self, cycles):
        """Advance the loop by cycles of ck_hw at the present codes, no leg driven."""
        if cycles <= 0:
            return
        loop = self.loop
        half_period = 0.5 / self.ring_hz(self.band, self.dac)
        steps = cycles * HALF_WORD
        loop.phase += steps * (half_period * loop.data_rate - 1.0)
        loop.time += steps * half_period
        loop.bit += steps

        # Legs in flight are dropped, as prop_en low holds every XOR output low
        loop.pending = [0.0] * HORIZON
        loop.last_edge = None

    def half_word(self, time):
        """Step the loop one half word; returns (packed word, seconds)."""
        loop = self.loop
        position = loop.bit + loop.phase
        valid = self.signal(time)
        data, edge, seconds = loop.run(HALF_WORD, self.ring_hz(self.band, self.dac),
                                       prop_en=self.prop_en, valid=valid)
        self.phase_log.append(loop.phase)

        # The position at the start names all eight bits, because the phase
        # moves far less than a UI in a half word.
        if valid and self.check_errors:
            centre, shift = self.alignment[self.mode]
            first = int(math.floor(position - shift - centre + 0.5))
            errors = sum(1 for i in range(HALF_WORD)
                         if data[i] != PRBS7[(first + i) % 127])
            self.bits_checked += HALF_WORD
            if errors:
                self.error_times.append((time, errors))
        return pack(data, edge), seconds

    # --------------------------------------------------------------------------
    # Figures
    # --------------------------------------------------------------------------
    def phase_figures(self, start_index):
        """Mean (mod 1) and spread of the sampling phase since a phase_log index, UI."""
        values = numpy.asarray(self.phase_log[start_index:], dtype=float)
        if values.size < 2:
            raise CaseError("no tracked half words to take the sampling phase from")
        return float(values.mean() % 1.0), float(values.std())
