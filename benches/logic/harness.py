# ==============================================================================
# harness.py   Driving and watching vaskor_logic under cocotb
# ==============================================================================
import collections

import cocotb
from cocotb.handle import Immediate
from cocotb.triggers import ClockCycles, Event, FallingEdge, First, Lock, Timer
from cocotb.utils import get_sim_time

from vaskor import driver
from vaskor.environment import HALF_WORD

# ------------------------------------------------------------------------------
# Logic constants
# ------------------------------------------------------------------------------
REF_HZ        = 106.25e6
WINDOW_REFS   = 1024
TARGET_COUNT  = 5120
STARTUP_S     = 107 / REF_HZ
WINDOW_S      = WINDOW_REFS / REF_HZ
NOMINAL_HALF  = 2.0 / 4.25e9

CTRL, STATUS, BAND, DAC, FD_LO, FD_HI, PRBS_ERR, SCRATCH = range(8)
CTRL_RESET    = 0x11
LONG_BIT      = 0x01
IDLE_BIT      = 0x02
RESTART_BIT   = 0x04
STATES        = ("RESET", "SEARCH", "FREQ", "TRACK", "IDLE", "WAKE", "FAIL")

# Slices of the wrapper's outputs view, (name, high bit, low bit)
OUTPUTS = (("dac_unit", 78, 64), ("dac_lsb", 63, 60), ("dac_unit_n", 59, 45),
           ("dac_lsb_n", 44, 41), ("word_clk", 40, 40), ("lock", 39, 39), ("cal_fail", 38, 38),
           ("rx_data", 37, 22), ("band", 21, 19), ("dac", 18, 11), ("long", 10, 10),
           ("prop_en", 9, 9), ("rx_en", 8, 8), ("reg_rdata", 7, 0))

Controls = collections.namedtuple("Controls", "band dac prop_en rx_en long")


class BenchError(RuntimeError):
    pass


def decode(value):
    """Controls from the wrapper's code, or None while any bit is unknown."""
    if value < 0:
        return None
    bits = int(value)
    return Controls(band=(bits >> 8) & 7, dac=bits & 0xFF, prop_en=(bits >> 11) & 1,
                    rx_en=(bits >> 12) & 1, long=(bits >> 13) & 1)


def status_fields(value):
    return {"lock": value & 1, "cal_fail": (value >> 1) & 1, "ref_lost": (value >> 2) & 1,
            "prbs_sync": (value >> 3) & 1, "state": (value >> 4) & 7}


# ------------------------------------------------------------------------------
# Direct words
# ------------------------------------------------------------------------------
class PatternStream:
    """PRBS7 half words for the checker tests, with fill and planted errors."""

    def __init__(self):
        self.bits = collections.deque()
        self.sent = 0
        self.pattern = None

    def fill(self, count):
        """count ones, which the checker can never predict."""
        self.pattern = None
        self.bits.extend([1] * count)

    def start(self):
        """PRBS7 from its seed, which follows the ones without a break."""
        self.pattern = iter(driver.prbs7(127 * 400))

    def plant(self, offset):
        """Flip the bit that goes out offset bits from now."""
        self._top_up(offset + 1)
        self.bits[offset] ^= 1

    def _top_up(self, count):
        while len(self.bits) < count:
            self.bits.append(next(self.pattern) if self.pattern else 1)

    def half_word(self):
        self._top_up(HALF_WORD)
        data = [self.bits.popleft() for _ in range(HALF_WORD)]
        self.sent += HALF_WORD
        word = 0
        for i, bit in enumerate(data):
            word |= (bit << i) | (bit << (i + HALF_WORD))
        return word


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
class Bench:
    """One run's environment, driver, watchers and register port."""

    def __init__(self, dut, lane):
        self.dut = dut
        self.lane = lane
        self.port = Lock()
        self.origin = 0
        self.direct = None
        self.kick = Event()
        self.tasks = []
        self.watching = False
        self.lock_edges = []
        self.code_events = []
        self.track_starts = []
        self.trace = []
        self.reference_half = 0.5 / REF_HZ

    # --------------------------------------------------------------------------
    # Time
    # --------------------------------------------------------------------------
    def now(self):
        """Seconds since the last reset release."""
        return (get_sim_time("fs") - self.origin) * 1e-15

    async def wait_until(self, seconds):
        delay = seconds - self.now()
        if delay > 0:
            await Timer(round(delay * 1e15), "fs")

    # --------------------------------------------------------------------------
    # Start, reset, stop
    # --------------------------------------------------------------------------
    def start(self):
        dut = self.dut
        dut.addr_in.value = STATUS
        dut.wdata_in.value = 0
        dut.write_in.value = 0
        dut.ref_run.value = 1
        dut.ref_half.value = self.reference_half * 1e12
        dut.inputs_known.value = 1
        self.tasks = [cocotb.start_soon(self._drive())]

    def stop(self):
        for task in self.tasks:
            if not task.done():
                task.cancel()
        self.tasks = []

    async def reset(self, cycles=16):
        """Assert rst_n for some ck_hw cycles and release it at t = 0."""
        self.dut.rst_n.value = 0
        await ClockCycles(self.dut.ck_hw, cycles)
        self.dut.rst_n.value = 1
        await Timer(1, "ps")
        self.origin = get_sim_time("fs")
        self.lock_edges.clear()
        self.code_events.clear()
        self.track_starts.clear()
        self.trace.clear()
        if not self.watching:
            self.watching = True
            self.tasks += [cocotb.start_soon(self._watch_lock()),
                           cocotb.start_soon(self._watch_controls()),
                           cocotb.start_soon(self._watch_windows())]

    # --------------------------------------------------------------------------
    # Driver
    # --------------------------------------------------------------------------
    def _write_pair(self, word0, word1, seconds0, seconds1):
        self.dut.next_first.value = Immediate(float(word0 + 65536 * round(seconds0 * 0.5e15)))
        self.dut.next_second.value = Immediate(float(word1 + 65536 * round(seconds1 * 0.5e15)))

    async def _drive(self):
        dut, lane = self.dut, self.lane
        fetch = dut.fetch.value_change
        while True:
            controls = decode(dut.controls_code.value)
            time = self.now()
            if controls is not None:
                lane.control(controls.band, controls.dac, controls.prop_en, controls.rx_en,
                             controls.long, time)

            if self.direct is not None:
                self._write_pair(self.direct.half_word(), self.direct.half_word(),
                                 2 * NOMINAL_HALF, 2 * NOMINAL_HALF)
                await fetch
            elif controls is not None and controls.prop_en:
                word0, seconds0 = lane.half_word(time)
                word1, seconds1 = lane.half_word(time)
                self._write_pair(word0, word1, seconds0, seconds1)
                await fetch
            else:
                # The logic takes no vote while prop_en is low, so one word is
                # held and the loop moves on in one step when the controls change.
                word = lane.static_word()
                period = lane.ck_hw_period()
                self._write_pair(word, word, period, period)
                start = int(dut.cycles.value)
                self.kick.clear()
                await First(dut.controls_code.value_change, self.kick.wait())
                lane.coast(int(dut.cycles.value) - start)

    def drive_direct(self, stream):
        self.direct = stream
        self.kick.set()

    # --------------------------------------------------------------------------
    # Watchers
    # --------------------------------------------------------------------------
    async def _watch_lock(self):
        while True:
            await self.dut.lock.value_change
            value = self.dut.lock.value
            if value.is_resolvable:
                self.lock_edges.append((self.now(), int(value)))

    async def _watch_controls(self):
        last = None
        while True:
            await self.dut.controls_code.value_change
            controls = decode(self.dut.controls_code.value)
            if controls is None:
                continue
            time = self.now()
            self.code_events.append((time, controls))
            if controls.prop_en and (last is None or not last.prop_en):
                self.track_starts.append((time, len(self.lane.phase_log)))
            last = controls

    async def _watch_windows(self):
        # Outside TRACK every window end moves the codes or the state, so an
        # entry is taken at each change, with the codes that were measured. In
        # TRACK only the integral moves the DAC, and a window end is taken as
        # 1024 reference edges after the last. Entries are read in their own
        # tasks so that no change is missed while the registers are read.
        dut = self.dut
        last = self.controls()
        while True:
            if last is not None and last.prop_en:
                window = ClockCycles(dut.ref_clk, WINDOW_REFS)
                fired = await First(window, dut.prop_en.falling_edge)
                self._spawn(self._trace_entry(self.controls() if fired is window else last,
                                              delay_ns=40 if fired is window else 0))
                last = self.controls()
                continue
            await dut.controls_code.value_change
            current = self.controls()
            if current is not None and last is not None and self.now() > STARTUP_S:
                self._spawn(self._trace_entry(last))
            if current is not None:
                last = current

    def _spawn(self, coroutine):
        self.tasks = [task for task in self.tasks if not task.done()]
        self.tasks.append(cocotb.start_soon(coroutine))

    async def _trace_entry(self, measured, delay_ns=0):
        time = self.now()
        if delay_ns:
            await Timer(delay_ns, "ns")
        status = await self.status()
        count = await self.count()
        state = status["state"]
        name = STATES[state] if state < len(STATES) else f"state {state}"
        self.trace.append([time, name, measured.band, measured.dac, count])

    def controls(self):
        return decode(self.dut.controls_code.value)

    def lock_rises(self, after=0.0):
        return [t for t, level in self.lock_edges if level == 1 and t >= after]

    def lock_level(self, time):
        """Level of lock at a time, from the recorded edges."""
        level = 0
        for t, value in self.lock_edges:
            if t > time:
                break
            level = value
        return level

    # --------------------------------------------------------------------------
    # Register port
    # --------------------------------------------------------------------------
    async def read(self, address):
        async with self.port:
            self.dut.addr_in.value = address
            await Timer(1, "ps")
            value = self.dut.reg_rdata.value
            self.dut.addr_in.value = STATUS
            await Timer(1, "ps")
        if not value.is_resolvable:
            raise BenchError(f"register {address} reads {value}")
        return value.to_unsigned()

    async def write(self, address, value):
        """One write, set up after a falling edge of word_clk and taken at the next rise."""
        async with self.port:
            await FallingEdge(self.dut.word_clk)
            self.dut.addr_in.value = address
            self.dut.wdata_in.value = value
            self.dut.write_in.value = 1
            await FallingEdge(self.dut.word_clk)
            self.dut.write_in.value = 0
            self.dut.addr_in.value = STATUS
            await Timer(1, "ps")

    async def status(self):
        return status_fields(await self.read(STATUS))

    async def count(self):
        return await self.read(FD_LO) | (await self.read(FD_HI) << 8)

    # --------------------------------------------------------------------------
    # Reference clock
    # --------------------------------------------------------------------------
    def set_reference(self, hertz):
        self.reference_half = 0.5 / hertz
        self.dut.ref_half.value = self.reference_half * 1e12

    def shift_reference(self, seconds):
        self.dut.ref_shift.value = seconds * 1e12

    def reference_running(self, running):
        self.dut.ref_run.value = 1 if running else 0

    async def reference_edges(self, count):
        await ClockCycles(self.dut.ref_clk, count)

    def word_rise(self):
        """Time of the last word_clk rising edge, seconds since release."""
        return float(self.dut.word_rise.value) * 1e-12 - self.origin * 1e-15
