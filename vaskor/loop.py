# ==============================================================================
# vaskor/loop.py   Bang-bang clock recovery loop, one step a UI
# ==============================================================================
import math

import numpy

from vaskor import driver, measure

UI        = driver.BIT_PERIOD
BIT_RATE  = 1.0 / UI
PRBS7     = tuple(driver.prbs7(127))
LEG_UI    = 2.0
HORIZON   = 16
BLOCK     = 4096

# DAC crossings
CODES       = 256
BANDS       = 8
UNIT_DEPTH  = 4
KICK_KEYS   = ("band", "source", "crossings")

# A kick of half a UI or more would slip the loop on its own, so an entry that
# large is taken as garbled (charge in fC, say) and refused.
KICK_MAX_UI = 0.5


class LoopError(ValueError):
    pass


def _finite(value, name):
    return measure.number(value, name, error=LoopError)


# ------------------------------------------------------------------------------
# Sampler input
# ------------------------------------------------------------------------------
class SamplerWave:
    """Differential sampler input over one period of a repeating pattern.

    wave[n][j] is the voltage at position n + j / J UI on the model's phase
    axis, where position k + phase is the instant at which the data sampler of
    bit k decides (its clock edge plus its aperture delay). The pattern repeats,
    so position n and n + len(wave) are the same point.
    """

    def __init__(self, wave, bits=PRBS7):
        array = numpy.asarray(wave, dtype=float)
        if array.ndim != 2 or array.shape[0] < 2 or array.shape[1] < 2:
            raise LoopError(f"the sampler wave must be a table of bits by phases, got shape "
                            f"{array.shape}")
        if not numpy.all(numpy.isfinite(array)):
            raise LoopError("the sampler wave holds a value that is not finite")
        if len(bits) != array.shape[0]:
            raise LoopError(f"the sampler wave has {array.shape[0]} bits and the pattern "
                            f"{len(bits)}")
        self.bits = tuple(int(bit) for bit in bits)
        self.length, self.phases = array.shape
        flat = numpy.append(array.reshape(-1), array[0, 0])
        self.flat = flat.tolist()
        self.slope = (flat[1:] - flat[:-1]).tolist()

        # (value, rise to the next point) pairs, with the wrap point repeated
        # for a position that rounds up to the period
        self.points = list(zip(self.flat, self.slope)) + [(self.flat[-1], 0.0)]
        self.silent = [(0.0, 0.0)] * len(self.points)
        self.array = array

    def at(self, position):
        """Voltage at a position in UI, linear between table points."""
        scaled = (position % self.length) * self.phases
        index = math.floor(scaled)
        low, rise = self.points[index]
        return low + rise * (scaled - index)


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------
def leg_slots(start, step):
    """(UI slot, frequency change) pairs of a leg that starts start UI ahead."""
    end = start + LEG_UI
    slots = []
    for slot in range(int(start), int(math.ceil(end))):
        overlap = min(end, slot + 1) - max(start, slot)
        if overlap > 0:
            slots.append((slot, step * overlap))
    return slots


class Loop:
    """Ring phase against the data, stepped one UI at a time.

    up_step and dn_step are the signed fractional frequency changes that one
    asserted UP or DN leg makes, as measured on the ring. Each vote drives its
    leg for LEG_UI, starting latency_ui after the later of its two sampling
    instants. offsets_v are the input offsets of the samplers d0, e0, d1, e1.
    noise_v is input-referred noise and jitter_ui white jitter of each sampling
    instant, both Gaussian and drawn from the seeded generator. These settings
    are read once, when the loop is made. With record set, phases and times
    keep the ring's phase and the time at each UI.
    """

    def __init__(self, wave, up_step, dn_step, latency_ui, noise_v=0.0,
                 offsets_v=(0.0, 0.0, 0.0, 0.0), jitter_ui=0.0, data_ppm=0.0,
                 phase_ui=0.5, seed=1, sj_amplitude_ui=0.0, sj_frequency_hz=0.0,
                 record=False):
        if not isinstance(wave, SamplerWave):
            raise LoopError("wave must be a SamplerWave")
        self.wave = wave
        self.up_step = _finite(up_step, "up_step")
        self.dn_step = _finite(dn_step, "dn_step")
        self.latency = _finite(latency_ui, "latency_ui")
        if not 0.0 <= self.latency < HORIZON - LEG_UI - 2:
            raise LoopError(f"latency_ui must lie in 0 to {HORIZON - LEG_UI - 2} UI, got "
                            f"{self.latency}")
        self.noise = _finite(noise_v, "noise_v")
        self.jitter = _finite(jitter_ui, "jitter_ui")
        if self.noise < 0 or self.jitter < 0:
            raise LoopError("noise_v and jitter_ui must not be negative")
        if len(offsets_v) != 4:
            raise LoopError("offsets_v must hold the four samplers d0, e0, d1, e1")
        self.offsets = [_finite(value, "offset") for value in offsets_v]
        self.data_rate = BIT_RATE * (1.0 + _finite(data_ppm, "data_ppm") * 1e-6)
        self.phase = _finite(phase_ui, "phase_ui")
        self.sj_amplitude = _finite(sj_amplitude_ui, "sj_amplitude_ui")
        self.sj_frequency = _finite(sj_frequency_hz, "sj_frequency_hz")
        self.random = numpy.random.default_rng(seed)

        # Run plan
        self.up_leg = self._padded_leg(0.5 + self.latency, self.up_step)
        self.dn_leg = self._padded_leg(self.latency, self.dn_step)
        self.sides = ((self.offsets[0], self.offsets[1]), (self.offsets[2], self.offsets[3]))
        self.raw = numpy.zeros(0)
        self.draws = []
        self.used = 0
        self.block_count = None

        self.bit = 0
        self.time = 0.0
        self.pending = [0.0] * HORIZON
        self.last_edge = None
        self.phases = [] if record else None
        self.times = [] if record else None

    @staticmethod
    def _padded_leg(start, step):
        """Slots and changes of a leg as one flat tuple of three slots.

        A 2 UI leg touches at most three slots. A leg that starts on a whole
        UI touches two, and the third adds a zero change to its first slot.
        """
        slots = leg_slots(start, step)
        slots += [(slots[0][0], 0.0)] * (3 - len(slots))
        return tuple(value for pair in slots for value in pair)

    def _draws(self, count):
        """Index of the next count UIs' noise and jitter in the scaled draws.

        Every run takes 2 count normal draws for noise and then 2 count for
        jitter. The generator is drawn in blocks, which continue the sequence
        that a call a run would give, and each block is scaled once for the
        run length in use.
        """
        size = 4 * count
        if count != self.block_count or self.used + size > len(self.draws):
            raw = self.raw[self.used:]
            short = max(size, BLOCK - raw.size)
            short += -(raw.size + short) % size
            raw = numpy.concatenate((raw, self.random.standard_normal(short)))
            table = raw.reshape(-1, size).copy()
            table[:, :2 * count] *= self.noise
            table[:, 2 * count:] *= self.jitter
            self.raw, self.draws, self.used = raw, table.ravel().tolist(), 0
            self.block_count = count
        first = self.used
        self.used += size
        return first

    def run(self, count, f_free, prop_en=True, valid=True):
        """Advance count UIs at the free-running ring frequency f_free.

        Returns the data and edge decisions (lists of 0 and 1) and the time
        that the count ring half periods took. With valid false the samplers
        see no signal and decide by offset and noise alone. With prop_en false
        no leg is driven.
        """
        f_free = _finite(f_free, "f_free")
        if f_free <= 0:
            raise LoopError(f"the ring frequency must be positive, got {f_free}")

        # Everything the UI steps read, held in locals
        first = self._draws(count)
        draws = self.draws
        jitter_offset = 2 * count
        up_0, up_change_0, up_1, up_change_1, up_2, up_change_2 = self.up_leg
        dn_0, dn_change_0, dn_1, dn_change_1, dn_2, dn_change_2 = self.dn_leg
        sides = self.sides
        points = self.wave.points if valid else self.wave.silent
        length, columns = float(self.wave.length), float(self.wave.phases)
        floor = math.floor
        data_rate = self.data_rate
        sj = self.sj_amplitude
        omega = 2.0 * math.pi * self.sj_frequency
        pending = self.pending
        phase, time, last_edge = self.phase, self.time, self.last_edge
        start_time = time
        bit, parity = float(self.bit), self.bit & 1
        record = self.phases is not None
        if record:
            record_phase, record_time = self.phases.append, self.times.append
        data, edge = [], []
        add_data, add_edge, add_slot = data.append, edge.append, pending.append

        # A table index is never negative, so floor serves as a faster int().
        # Sums and comparisons stay in floats, which run faster than mixed
        # types and give the same values.
        for n in range(first, first + 2 * count, 2):
            position = bit + phase
            if record:
                record_phase(phase)
                record_time(time)
            if sj:
                position -= sj * math.sin(omega * time)
            offset_data, offset_edge = sides[parity]

            # Sampler decisions
            j = n + jitter_offset
            scaled = ((position + draws[j]) % length) * columns
            i = floor(scaled)
            low, rise = points[i]
            v_data = low + rise * (scaled - i)
            scaled = ((position + 0.5 + draws[j + 1]) % length) * columns
            i = floor(scaled)
            low, rise = points[i]
            v_edge = low + rise * (scaled - i)
            d = 1 if v_data + draws[n] + offset_data > 0.0 else 0
            e = 1 if v_edge + draws[n + 1] + offset_edge > 0.0 else 0

            # Proportional legs
            if prop_en:
                if d != e:
                    pending[up_0] += up_change_0
                    pending[up_1] += up_change_1
                    pending[up_2] += up_change_2
                if last_edge is not None and last_edge != d:
                    pending[dn_0] += dn_change_0
                    pending[dn_1] += dn_change_1
                    pending[dn_2] += dn_change_2
            add_data(d)
            add_edge(e)
            last_edge = e

            # Ring half period
            half_period = 0.5 / (f_free * (1.0 + pending[0]))
            phase += half_period * data_rate - 1.0
            time += half_period
            del pending[0]
            add_slot(0.0)
            bit += 1.0
            parity ^= 1

        self.phase, self.time, self.last_edge = phase, time, last_edge
        self.bit += count
        return data, edge, time - start_time

    def kick(self, kick_ui):
        """Step the ring's phase by a DAC crossing's kick.

        A positive kick is phase that the ring gained, as a fast ring gains
        it, so every later sampling instant comes earlier.
        """
        self.phase -= kick_ui


# ------------------------------------------------------------------------------
# Integral path as the logic implements it
# ------------------------------------------------------------------------------
def votes(data, edge, next_data):
    """UP count less DN count of a word, UP = d(n) xor e(n), DN = e(n) xor d(n+1)."""
    if len(data) != len(edge):
        raise LoopError(f"{len(data)} data bits and {len(edge)} edge bits")
    following = list(data[1:]) + [next_data]
    up = sum(d ^ e for d, e in zip(data, edge))
    down = sum(e ^ d for e, d in zip(edge, following))
    return up - down


class Integrator:
    """16-bit accumulator whose top 8 bits drive the DAC."""

    def __init__(self, dac, shift):
        if isinstance(shift, bool) or not isinstance(shift, int) or not 0 <= shift <= 2:
            raise LoopError(f"shift must be 0, 1 or 2, got {shift!r}")
        if isinstance(dac, bool) or not isinstance(dac, int) or not 0 <= dac <= 255:
            raise LoopError(f"dac must be 0 to 255, got {dac!r}")
        self.shift = shift
        self.accumulator = (dac << 8) | 0x80

    @property
    def dac(self):
        return self.accumulator >> 8

    def add(self, vote):
        self.accumulator = min(0xFFFF, max(0, self.accumulator + (vote << self.shift)))
        return self.dac


# ------------------------------------------------------------------------------
# DAC crossing kicks
# ------------------------------------------------------------------------------
def carry_depth(low):
    """Trailing ones of a crossing's lower code, capped at 4 (a unit boundary)."""
    depth = 0
    while depth < UNIT_DEPTH and (low >> depth) & 1:
        depth += 1
    return depth


def _kick_code(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < CODES - 1:
        raise LoopError(f"{where}: the lower code must be an integer 0 to {CODES - 2}, "
                        f"got {value!r}")
    return value


def _kick_ui(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise LoopError(f"{where} must be a finite number of UI, got {value!r}")
    if abs(value) >= KICK_MAX_UI:
        raise LoopError(f"{where} is {value} UI, not under {KICK_MAX_UI} UI")
    return float(value)


class KickTable:
    """Signed phase kick, in UI, of every one-code DAC crossing.

    A crossing is named by its lower code low. A measured low takes its own
    (up, back) pair. Any other low takes the pair of the measured crossing
    with the same carry depth that is nearest in code, the lower one on a
    tie. The measured crossings must cover every carry depth from 0 to 4.
    The pairs were measured at one band and are used at every band.
    """

    def __init__(self, entry):
        if not isinstance(entry, dict):
            raise LoopError(f"kicks must be an object with {', '.join(KICK_KEYS)}, "
                            f"got {entry!r}")
        missing = [key for key in KICK_KEYS if key not in entry]
        unknown = sorted(set(entry) - set(KICK_KEYS))
        if missing or unknown:
            raise LoopError(f"kicks must hold exactly {', '.join(KICK_KEYS)} (missing "
                            f"{missing}, unknown {unknown})")
        band = entry["band"]
        if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < BANDS:
            raise LoopError(f"kicks band must be 0 to {BANDS - 1}, got {band!r}")
        if not isinstance(entry["source"], str) or not entry["source"].strip():
            raise LoopError("kicks source must name the run that measured them")
        crossings = entry["crossings"]
        if not isinstance(crossings, list) or not crossings:
            raise LoopError("kicks crossings must be a list of [low, up_ui, down_ui]")

        self.band = band
        self.source = entry["source"]
        self.measured = {}
        for index, row in enumerate(crossings):
            where = f"kicks crossing {index}"
            if not isinstance(row, (list, tuple)) or len(row) != 3:
                raise LoopError(f"{where} must be [low, up_ui, down_ui], got {row!r}")
            low = _kick_code(row[0], where)
            if low in self.measured:
                raise LoopError(f"{where}: code {low} is given twice")
            self.measured[low] = (_kick_ui(row[1], f"{where} up"),
                                  _kick_ui(row[2], f"{where} down"))
        by_depth = {}
        for low in sorted(self.measured):
            by_depth.setdefault(carry_depth(low), []).append(low)
        absent = [depth for depth in range(UNIT_DEPTH + 1) if depth not in by_depth]
        if absent:
            raise LoopError(f"kicks measure no crossing of carry depth "
                            f"{', '.join(map(str, absent))} (trailing ones of the lower code)")

        self.pairs = []
        for low in range(CODES - 1):
            if low not in self.measured:
                nearest = min(by_depth[carry_depth(low)], key=lambda code: abs(code - low))
            else:
                nearest = low
            self.pairs.append(self.measured[nearest])

    @classmethod
    def from_case(cls, case):
        """The case's kick table, or None where the case holds kicks null with its reason."""
        if "kicks" not in case:
            raise LoopError("the case lacks kicks (a case without them holds kicks null and "
                            "a kicks_note that gives the reason)")
        note = case.get("kicks_note")
        if note is not None and not isinstance(note, str):
            raise LoopError(f"kicks_note must be text, got {note!r}")
        if case["kicks"] is None:
            if note is None or not note.strip():
                raise LoopError("kicks null needs a kicks_note that gives the reason")
            return None
        return cls(case["kicks"])

    def __call__(self, old, new):
        """Kick of a move from code old to code new, zero unless it is one code."""
        if new == old + 1:
            return self.pairs[old][0]
        if new == old - 1:
            return self.pairs[new][1]
        return 0.0
