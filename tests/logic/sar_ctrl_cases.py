"""Cases of the conversion controller against the charge model, under cocotb on Icarus."""

import random
from collections import deque

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer

from model.converter import Converter

PERIOD_NS = 62.5  # 16 MHz
# cmp moves 23 ns after the clock rises, the latch's slowest (ss_cold, 0.1 mV at its input), so a
# decision registered at the rising edge reads the one before it
LATCH_NS = 23.0
SEED = 7
PRECHARGE = 0b0_1111_1111
COMMON_MODE = 0.6
FULL_SCALE = 1.2 * 512 / 496  # V differential, Vrefp times 512 units over Cs
WAKE_LIMIT_NS = 2000.0
WAKE_CYCLES = 11
TRACK_CYCLES = 3
OUTPUTS = ("trk", "rst", "holdb", "aon", "pdrv", "ndrv", "code", "done", "busy")


def now():
    return get_sim_time(unit="ns")


def word(handle):
    value = handle.value
    return int(value) if value.is_resolvable else None


class Bench:
    def __init__(self, dut, seed):
        self.dut = dut
        self.inputs_random = random.Random(seed)
        self.noise = random.Random(seed + 1)
        self.converter = Converter.nominal()
        self.queue = deque()
        self.input = 0.0  # V differential on the pins now
        self.sampled = None  # V differential at the last sampling instant
        self.samples = 0
        self.dones = []  # (time ns, code, expected code, input V)
        self.busy_falls = []
        self.aon_falls = []
        self.errors = []

    def error(self, text):
        line = f"{now():.1f} ns: {text}"
        self.errors.append(line)
        self.dut._log.error(line)

    def check(self, condition, text):
        if not condition:
            self.error(text)
        return condition

    # INPUT AND MODEL
    def pins(self, vd):
        return COMMON_MODE + vd / 2, COMMON_MODE - vd / 2

    def expected(self, vd):
        return self.converter.convert(*self.pins(vd))

    def feed(self, inputs):
        """Input now on the pins, then one for each later sampling instant."""
        inputs = list(inputs)
        self.input = inputs[0]
        self.queue = deque(inputs[1:])

    def next_input(self):
        return self.queue.popleft() if self.queue else self.inputs_random.uniform(-1.2, 1.2)

    # CLOCK, LATCH, SAMPLING AND MONITOR
    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.en.value = 0
        dut.cmp.value = 0
        Clock(dut.clk, PERIOD_NS, unit="ns").start(start_high=True)
        cocotb.start_soon(self.latch())
        cocotb.start_soon(self.sampler())
        await self.reset()
        cocotb.start_soon(self.monitor())
        cocotb.start_soon(self.watch_fall(dut.busy, self.busy_falls))
        cocotb.start_soon(self.watch_fall(dut.aon, self.aon_falls))

    async def reset(self):
        self.dut.rst_n.value = 0
        await self.edges(4, 10.0)
        self.dut.rst_n.value = 1
        await self.edges(2, 5.0)

    async def latch(self):
        # The decision follows the driver words of the high half and holds through the falling
        # edge; while x is not held it is noise, drawn at random to catch a decision read too early
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            await Timer(LATCH_NS, unit="ns")
            pdrv, ndrv = word(dut.pdrv), word(dut.ndrv)
            if dut.holdb.value != 0 or self.sampled is None or dut.rst_n.value != 1:
                dut.cmp.value = self.noise.getrandbits(1)
            elif pdrv is None or ndrv is None:
                self.error(f"driver words unknown at a decision: pdrv {dut.pdrv.value} ndrv {dut.ndrv.value}")
                dut.cmp.value = self.noise.getrandbits(1)
            else:
                dut.cmp.value = self.converter.decide(*self.pins(self.sampled), pdrv, ndrv)

    async def sampler(self):
        # rst falling is the sampling instant
        dut = self.dut
        while True:
            await FallingEdge(dut.rst)
            self.check(word(dut.pdrv) == PRECHARGE and word(dut.ndrv) == PRECHARGE,
                       f"sampled with pdrv {dut.pdrv.value} ndrv {dut.ndrv.value}, not the precharge pattern")
            self.check(dut.trk.value == 1 and dut.holdb.value == 1,
                       f"sampled with trk {dut.trk.value} holdb {dut.holdb.value}")
            self.sampled = self.input
            self.samples += 1
            self.input = self.next_input()

    async def monitor(self):
        dut = self.dut
        code_before = word(dut.code)
        done_before = 0
        while True:
            await FallingEdge(dut.clk)
            await Timer(1.0, unit="ns")
            unknown = [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]
            if unknown:
                self.error("unknown outputs: " + ", ".join(f"{name} {getattr(dut, name).value}" for name in unknown))
                code_before = None
                continue
            en, busy, aon, done = (int(dut.en.value), int(dut.busy.value), int(dut.aon.value), int(dut.done.value))
            code = int(dut.code.value)
            self.check(aon == (en | busy), f"aon {aon} with en {en} and busy {busy}")

            if dut.rst_n.value != 1:
                self.check(code == 0 and done == 0 and busy == 0, f"reset holds code {code}, done {done}, busy {busy}")
            elif done:
                self.check(not done_before, "done high for more than one cycle")
                expected = self.expected(self.sampled) if self.sampled is not None else None
                self.dones.append((now(), code, expected, self.sampled))
                self.check(code == expected, f"done announced code {code} for {self.sampled} V, model gives {expected}")
            elif code_before is not None:
                self.check(code == code_before, f"code changed from {code_before} to {code} without done")
            code_before = code
            done_before = done

    async def watch_fall(self, signal, times):
        while True:
            await FallingEdge(signal)
            times.append(now())

    # WAITS, BOUNDED BY CYCLES
    async def edges(self, count, offset_ns=0.0):
        for _ in range(count):
            await FallingEdge(self.dut.clk)
        if offset_ns:
            await Timer(offset_ns, unit="ns")

    async def within(self, trigger, cycles):
        """Time of the trigger in ns, or None if it did not come within the cycles."""
        timer = Timer(cycles * PERIOD_NS, unit="ns")
        fired = await First(trigger, timer)
        return None if fired is timer else now()

    async def next_done(self, cycles=40):
        t = await self.within(RisingEdge(self.dut.done), cycles)
        if t is None:
            self.error(f"no done within {cycles} cycles")
        else:
            await Timer(2.0, unit="ns")  # past the monitor's sample of this edge
        return t

    async def to_edge_after_done(self, k, offset_ns):
        """Edge k of the frame after the next done, plus an offset."""
        if await self.next_done() is None:
            return False
        await self.edges(k + 1, offset_ns)
        return True

    async def wait_idle(self, cycles=40):
        for _ in range(cycles):
            if self.dut.busy.value == 0:
                await self.edges(4, 5.0)
                return True
            await FallingEdge(self.dut.clk)
        self.error(f"busy still high {cycles} cycles later")
        return False

    async def tracking_cycles(self, cycles=40):
        """Clock cycles of the next tracking window (trk high)."""
        on = await self.within(RisingEdge(self.dut.trk), cycles)
        off = await self.within(FallingEdge(self.dut.trk), cycles) if on is not None else None
        if on is None or off is None:
            self.error("no tracking window")
            return None
        return round((off - on) / PERIOD_NS)

    def finish(self):
        assert not self.errors, f"{len(self.errors)} errors, first: " + " | ".join(self.errors[:10])


async def started(dut, seed=SEED):
    bench = Bench(dut, seed)
    await bench.start()
    return bench


def mid_code(code):
    """Differential input in the middle of a code of the nominal transfer."""
    return (code - 512 + 0.5) * 1.2 / 496


# CASES
@cocotb.test(timeout_time=500, timeout_unit="us")
async def codes_against_model(dut):
    """Every announced code equals the model's conversion of the same input."""
    bench = await started(dut)
    count = 300
    inputs = [bench.inputs_random.uniform(-1.2, 1.2) for _ in range(count)]
    bench.feed(inputs)
    dut.en.value = 1
    for _ in range(count):
        if await bench.next_done() is None:
            break
    dut.en.value = 0
    await bench.wait_idle()

    codes = [code for _, code, _, _ in bench.dones]
    bench.check(len(codes) >= count, f"{len(codes)} codes announced for {count} inputs")
    bench.check(len(set(codes)) > count // 2, f"only {len(set(codes))} distinct codes")
    bench.check(codes and min(codes) < 100 and max(codes) > 923, "the codes do not reach both ends of the range")
    bench.finish()


@cocotb.test(timeout_time=100, timeout_unit="us")
async def over_range(dut):
    """Inputs past full scale give 1023 on the positive side and 0 on the negative."""
    bench = await started(dut)
    inputs = [1.245, -1.245, 1.3, -1.3, 1.6, -1.6, 2.4, -2.4]
    assert all(abs(vd) > FULL_SCALE for vd in inputs)
    bench.feed(inputs)
    dut.en.value = 1
    for _ in inputs:
        if await bench.next_done() is None:
            break
    dut.en.value = 0
    await bench.wait_idle()

    bench.check(len(bench.dones) >= len(inputs), f"{len(bench.dones)} codes for {len(inputs)} inputs")
    for _, code, _, vd in bench.dones[: len(inputs)]:
        bench.check(code == (1023 if vd > 0 else 0), f"code {code} for {vd:+.3f} V past full scale")
    bench.finish()


@cocotb.test(timeout_time=100, timeout_unit="us")
async def wake(dut):
    """First frame after en tracks 11 cycles more and its right code comes within 2 us of en."""
    bench = await started(dut)
    # en 1 ns after a falling edge is missed there and taken a whole cycle later: the worst phase
    for phase_ns, vd in ((1.0, mid_code(57)), (31.25, mid_code(512)), (61.0, mid_code(966))):
        await bench.edges(1, phase_ns)
        bench.feed([vd, -vd, vd])
        samples, dones = bench.samples, len(bench.dones)
        dut.en.value = 1
        t_en = now()

        first = await bench.tracking_cycles()
        bench.check(first == TRACK_CYCLES + WAKE_CYCLES, f"first frame tracked {first} cycles")
        t_done = await bench.next_done()
        if t_done is not None:
            bench.check(t_done - t_en <= WAKE_LIMIT_NS, f"first done {t_done - t_en:.1f} ns after en")
            bench.check(bench.samples == samples + 1, f"first done after {bench.samples - samples} frames")
            bench.check(len(bench.dones) == dones + 1 and bench.dones[-1][3] == vd, "first done is not of the first input")
            dut._log.info(f"en at {phase_ns} ns after a falling edge: first done {t_done - t_en:.1f} ns later")
        second = await bench.tracking_cycles()
        bench.check(second == TRACK_CYCLES, f"second frame tracked {second} cycles")

        dut.en.value = 0
        await bench.wait_idle()
    bench.finish()


@cocotb.test(timeout_time=100, timeout_unit="us")
async def abort_cut_frame(dut):
    """en low from edge 5 to edge 11: no done for the cut frame, the next frame's code right."""
    bench = await started(dut)
    bench.feed([0.4, 0.4, 0.9, -0.7, 0.2])
    dut.en.value = 1
    await bench.next_done()
    if await bench.to_edge_after_done(5, 5.0):
        dones, falls = len(bench.dones), len(bench.busy_falls)
        bench.check(bench.sampled == 0.9, f"the frame in flight holds the input {bench.sampled}")
        dut.en.value = 0
        await bench.edges(6, PERIOD_NS - 5.0)
        dut.en.value = 1
        await bench.edges(5, 5.0)  # past the cut frame's edge 15
        bench.check(len(bench.dones) == dones, "the cut frame raised done")
        if await bench.next_done() is not None:
            bench.check(bench.dones[-1][3] == -0.7 and len(bench.dones) == dones + 1,
                        f"the frame after the cut announced the input {bench.dones[-1][3]}")
        bench.check(len(bench.busy_falls) == falls, "busy fell in a frame whose en came back")
    dut.en.value = 0
    await bench.wait_idle()
    bench.finish()


async def aon_through_frame(bench, edges_left):
    """After en falls inside a frame: aon high until busy falls at the frame's edge 15, and no done."""
    dut = bench.dut
    dones, busy_falls = len(bench.dones), len(bench.busy_falls)
    for edge in range(1, edges_left + 1):
        await bench.edges(1, 1.0)
        if edge < edges_left:
            bench.check(dut.busy.value == 1 and dut.aon.value == 1,
                        f"busy {dut.busy.value} aon {dut.aon.value} at edge {15 - edges_left + edge} of the cut frame")
    bench.check(dut.busy.value == 0, "busy still high after the cut frame's edge 15")
    bench.check(len(bench.dones) == dones, "the cut frame raised done")
    bench.check(len(bench.busy_falls) == busy_falls + 1 and bench.aon_falls and bench.aon_falls[-1] == bench.busy_falls[-1],
                f"aon fell at {bench.aon_falls[-1:]} ns, busy at {bench.busy_falls[-1:]} ns")
    await bench.edges(2, 1.0)
    bench.check(dut.aon.value == 0, "aon high while en and busy are low")


@cocotb.test(timeout_time=100, timeout_unit="us")
async def abort_late_cut(dut):
    """en falls 10 ns after edge 13: no done, busy and aon to edge 15, the next wake frame's code right."""
    bench = await started(dut)
    bench.feed([-0.3, -0.3, 1.0, 0.55, 0.55])
    dut.en.value = 1
    await bench.next_done()
    if await bench.to_edge_after_done(13, 10.0):
        dut.en.value = 0
        await aon_through_frame(bench, 15 - 13)
        bench.check(bench.sampled == 1.0, "the cut frame did not sample its input")
        await bench.wait_idle()
        dones = len(bench.dones)
        dut.en.value = 1
        if await bench.next_done() is not None:
            bench.check(len(bench.dones) == dones + 1 and bench.dones[-1][3] == 0.55,
                        f"the first frame after the cut announced the input {bench.dones[-1][3]}")
    dut.en.value = 0
    await bench.wait_idle()
    bench.finish()


@cocotb.test(timeout_time=100, timeout_unit="us")
async def busy_keeps_aon(dut):
    """Design review S1: en falls inside a frame and busy keeps aon high until the frame ends."""
    bench = await started(dut)
    bench.feed([0.1, 0.1, -0.5, 0.8])
    dut.en.value = 1
    await bench.next_done()
    for edge, offset_ns in ((1, 5.0), (8, 5.0), (13, 10.0)):
        if not await bench.to_edge_after_done(edge, offset_ns):
            break
        dut.en.value = 0
        await aon_through_frame(bench, 15 - edge)
        await bench.wait_idle()
        dut.en.value = 1
        await bench.next_done()
    dut.en.value = 0
    await bench.wait_idle()
    bench.finish()


@cocotb.test(timeout_time=100, timeout_unit="us")
async def code_held_through_sleep(dut):
    """Design review S2: en low 100 ns after done; the code is held through sleep, not overwritten."""
    bench = await started(dut)
    bench.feed([0.9, 0.9, -0.9, 0.0])
    dut.en.value = 1
    await bench.next_done()
    if await bench.next_done() is not None:
        announced = word(dut.code)
        bench.check(bench.dones[-1][3] == 0.9, "the second frame did not convert its input")
        dones = len(bench.dones)
        await Timer(100.0 - 2.0, unit="ns")
        dut.en.value = 0
        await bench.wait_idle()
        bench.check(bench.sampled == -0.9, "the aborted frame did not sample its input")
        for _ in range(40):
            await bench.edges(1, 1.0)
            bench.check(word(dut.code) == announced, f"code {dut.code.value} in sleep, announced {announced}")
        bench.check(len(bench.dones) == dones, "the aborted frame raised done")
        bench.check(bench.expected(-0.9) != announced, "the aborted frame's code equals the announced one")
    bench.finish()


@cocotb.test(timeout_time=100, timeout_unit="us")
async def reset_mid_frame(dut):
    """rst_n low at edge 9: reset pattern at once, then a wake frame with the right code."""
    bench = await started(dut)
    bench.feed([0.7, 0.7, -1.0, 0.35, 0.35])
    dut.en.value = 1
    await bench.next_done()
    if await bench.to_edge_after_done(9, 3.0):
        dones = len(bench.dones)
        dut.rst_n.value = 0
        await Timer(2.0, unit="ns")
        pattern = dict(trk=0, rst=1, holdb=1, pdrv=PRECHARGE, ndrv=PRECHARGE, code=0, done=0, busy=0, aon=1)
        for name, value in pattern.items():
            bench.check(word(getattr(dut, name)) == value, f"{name} {getattr(dut, name).value} in reset, want {value}")
        await bench.edges(3, 20.0)
        dut.rst_n.value = 1
        t_release = now()
        first = await bench.tracking_cycles()
        bench.check(first == TRACK_CYCLES + WAKE_CYCLES, f"first frame after reset tracked {first} cycles")
        t_done = await bench.next_done()
        if t_done is not None:
            bench.check(t_done - t_release <= WAKE_LIMIT_NS, f"first done {t_done - t_release:.1f} ns after reset")
            bench.check(len(bench.dones) == dones + 1 and bench.dones[-1][3] == 0.35,
                        f"the first frame after reset announced the input {bench.dones[-1][3]}")
    dut.en.value = 0
    await bench.wait_idle()
    bench.finish()
