# ==============================================================================
# vaskor/loop.py   Bang-bang clock recovery loop, one step a UI
# ==============================================================================
import math

import numpy

from vaskor import driver

UI        = driver.BIT_PERIOD
BIT_RATE  = 1.0 / UI
PRBS7     = tuple(driver.prbs7(127))
LEG_UI    = 2.0
HORIZON   = 16


class LoopError(ValueError):
    pass


def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise LoopError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value):
        raise LoopError(f"{name} must be finite, got {value}")
    return value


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
        self.array = array

    def at(self, position):
        """Voltage at a position in UI, linear between table points."""
        scaled = (position % self.length) * self.phases
        index = int(scaled)
        fraction = scaled - index
        low = self.flat[index]
        return low + (self.flat[index + 1] - low) * fraction


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------
class Loop:
    """Ring phase against the data, stepped one UI at a time.

    up_step and dn_step are the signed fractional frequency changes that one
    asserted UP or DN leg makes, as measured on the ring. Each vote drives its
    leg for LEG_UI, starting latency_ui after the later of its two sampling
    instants. offsets_v are the input offsets of the samplers d0, e0, d1, e1.
    noise_v is input-referred noise and jitter_ui white jitter of each sampling
    instant, both Gaussian and drawn from the seeded generator. With record
    set, phases and times keep the ring's phase and the time at each UI.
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

        self.bit = 0
        self.time = 0.0
        self.pending = [0.0] * HORIZON
        self.last_edge = None
        self.phases = [] if record else None
        self.times = [] if record else None

    def _schedule(self, start, step):
        end = start + LEG_UI
        first = int(start)
        for slot in range(first, int(math.ceil(end))):
            overlap = min(end, slot + 1) - max(start, slot)
            if overlap > 0:
                self.pending[slot] += step * overlap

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
        noise = (self.random.standard_normal(2 * count) * self.noise).tolist()
        jitter = (self.random.standard_normal(2 * count) * self.jitter).tolist()
        wave_at = self.wave.at
        sj = self.sj_amplitude
        omega = 2.0 * math.pi * self.sj_frequency
        data, edge = [], []
        start_time = self.time
        phases, times = self.phases, self.times

        for index in range(count):
            k = self.bit
            position = k + self.phase
            if phases is not None:
                phases.append(self.phase)
                times.append(self.time)
            if sj:
                position -= sj * math.sin(omega * self.time)
            side = 2 * (k & 1)
            if valid:
                v_data = wave_at(position + jitter[2 * index])
                v_edge = wave_at(position + 0.5 + jitter[2 * index + 1])
            else:
                v_data = v_edge = 0.0
            d = 1 if v_data + noise[2 * index] + self.offsets[side] > 0 else 0
            e = 1 if v_edge + noise[2 * index + 1] + self.offsets[side + 1] > 0 else 0

            if prop_en:
                if d != e:
                    self._schedule(0.5 + self.latency, self.up_step)
                if self.last_edge is not None and self.last_edge != d:
                    self._schedule(self.latency, self.dn_step)
            data.append(d)
            edge.append(e)
            self.last_edge = e

            frequency = f_free * (1.0 + self.pending[0])
            half_period = 0.5 / frequency
            self.phase += half_period * self.data_rate - 1.0
            self.time += half_period
            self.pending.pop(0)
            self.pending.append(0.0)
            self.bit += 1

        return data, edge, self.time - start_time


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
