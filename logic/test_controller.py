import json
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.types import LogicArray
from cocotb.utils import get_sim_time

from memory_array import WATCHED, Array
from model.timing import access_time

PERIOD_NS = 10
INPUTS = {"en": 1, "we": 1, "addr": 7, "din": 8}
OUTPUTS = ("ra", "wl_en", "rd", "pre_b", "wsel", "rsel_b", "wen", "wd")
CORNER = os.environ.get("ARRAY_CORNER", "ss")

# inputs change this long after a rising edge unless a case says otherwise
ARRIVAL_NS = 1.0
JUST_AFTER_NS = 0.1


def now():
    return get_sim_time("ns")


def wait(time_ns):
    return Timer(time_ns, unit="ns", round_mode="round")


def unknown(width):
    return LogicArray("X" * width)


class Bench:
    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.array = Array(round(access_time(CORNER) * 1e9, 3))
        self.reference = {}
        self.errors = []
        self.cycles = 0
        self.reads = 0
        self.writes = 0
        self.pulse = 0

    def error(self, message):
        self.errors.append((now(), message))
        self.dut._log.error("%.3f ns: %s", now(), message)

    async def start(self):
        self.dut.rsel_off.value = 0
        self.drive(0, 0, 0, 0)
        self.dut.rst_n.value = 0
        Clock(self.dut.clk, PERIOD_NS, unit="ns").start(start_high=False)
        cocotb.start_soon(self.monitor())
        await wait(7)
        self.dut.rst_n.value = 1
        await RisingEdge(self.dut.clk)
        await ReadOnly()

    # array and its sense-enable chain
    async def monitor(self):
        signals = [getattr(self.dut, name) for name in WATCHED] + [self.dut.rsel_off, self.dut.rst_n]
        high = False
        while True:
            await First(*(signal.value_change for signal in signals))
            await ReadOnly()
            self.array.update(now(), {name: str(getattr(self.dut, name).value) for name in WATCHED})
            wl_en = str(self.dut.wl_en.value)
            if str(self.dut.rst_n.value) == "0" and wl_en != "0":
                self.error("wl_en not low in reset")
            if wl_en == "1" and not high:
                self.pulse += 1
                cocotb.start_soon(self.close_read_legs(self.pulse))
            elif wl_en != "1" and high:
                cocotb.start_soon(self.reset_chain())
            high = wl_en == "1"

    async def close_read_legs(self, pulse):
        await wait(self.array.rsel_off_ns)
        if pulse == self.pulse and str(self.dut.wl_en.value) == "1":
            self.dut.rsel_off.value = 1
            self.array.sense(now())

    async def reset_chain(self):
        await wait(self.array.rsel_off_ns)
        if str(self.dut.wl_en.value) != "1":
            self.dut.rsel_off.value = 0
            self.array.release()

    def drive(self, en, we, address, data):
        self.dut.en.value = en
        self.dut.we.value = we
        self.dut.addr.value = LogicArray(address, 7)
        self.dut.din.value = LogicArray(data, 8)

    # each access starts after a rising edge, drives its inputs arrival_ns later and returns
    # at the next rising edge, where the controller has latched them
    async def cycle(self, kind, address=0, data=0, arrival_ns=ARRIVAL_NS, rng=None):
        await wait(arrival_ns)
        if kind == "idle":
            rng = rng or random.Random(self.cycles)
            self.drive(0, rng.randrange(2), rng.randrange(128), rng.randrange(256))
        else:
            self.drive(1, int(kind == "write"), address, data)
        await RisingEdge(self.dut.clk)
        await ReadOnly()
        self.cycles += 1
        expected = {"wl_en": kind != "idle", "wen": kind == "write", "rd": kind == "read"}
        for name, level in expected.items():
            if str(getattr(self.dut, name).value) != str(int(level)):
                self.error(f"{name} is {getattr(self.dut, name).value} at the edge of a {kind} cycle")
        if kind == "write":
            self.reference[address] = data
            self.writes += 1
        elif kind == "read":
            self.reads += 1
            cocotb.start_soon(self.check_read(address, self.reference.get(address)))

    async def check_read(self, address, expected):
        await FallingEdge(self.dut.clk)
        await ReadOnly()
        found = self.array.dout_at(now())
        if found != expected:
            self.error(f"read of 0x{address:02x} gave {found} against {expected} last written")

    async def reset(self, pending, address, data, cycles=2):
        """Reset in the low phase with an access already latched, held over some rising edges."""
        await wait(ARRIVAL_NS)
        self.drive(1, int(pending == "write"), address, data)
        await FallingEdge(self.dut.clk)
        await wait(2)
        self.dut.rst_n.value = 0
        for _ in range(cycles):
            await RisingEdge(self.dut.clk)
            await ReadOnly()
            self.cycles += 1
            if str(self.dut.wl_en.value) != "0":
                self.error("access not cancelled by reset")
            await wait(ARRIVAL_NS)
            self.drive(0, 0, 0, 0)
        await FallingEdge(self.dut.clk)
        await wait(2)
        self.dut.rst_n.value = 1
        await RisingEdge(self.dut.clk)
        await ReadOnly()
        self.cycles += 1

    async def finish(self):
        for _ in range(2):
            await self.cycle("idle")
        for address in range(128):
            if self.array.word(address) != self.reference.get(address):
                self.error(f"0x{address:02x} holds {self.array.word(address)} against {self.reference.get(address)}")
        if self.array.writes != self.writes:
            self.error(f"the array saw {self.array.writes} writes of {self.writes}")
        if self.array.reads != self.reads:
            self.error(f"the array saw {self.array.reads} reads of {self.reads}")
        for time_ns, message in self.array.violations:
            self.dut._log.error("%.3f ns: array: %s", time_ns, message)
        failures = len(self.errors) + len(self.array.violations)
        record(self.name, cycles=self.cycles, reads=self.reads, writes=self.writes, errors=failures)
        assert failures == 0, f"{failures} failures, first: {(self.errors + self.array.violations)[0]}"


def record(name, **figures):
    path = os.environ.get("BENCH_SUMMARY")
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps({"test": name, **figures}) + "\n")


async def random_run(dut, seed, cycles):
    bench = Bench(dut, f"random_seed_{seed}")
    await bench.start()
    rng = random.Random(seed)
    for _ in range(cycles):
        choice = rng.random()
        arrival = rng.uniform(JUST_AFTER_NS, PERIOD_NS / 2)
        if choice < 0.4:
            await bench.cycle("write", rng.randrange(128), rng.randrange(256), arrival)
        elif choice < 0.8:
            written = sorted(bench.reference)
            address = rng.choice(written) if written and rng.random() < 0.8 else rng.randrange(128)
            await bench.cycle("read", address, rng.randrange(256), arrival)
        elif choice < 0.99:
            await bench.cycle("idle", arrival_ns=arrival, rng=rng)
        else:
            await bench.reset(rng.choice(["read", "write"]), rng.randrange(128), rng.randrange(256))
    await bench.finish()


@cocotb.test()
async def reset_leaves_no_unknown_output(dut):
    """From power-up with every input unknown, no output may be x or z once reset is applied."""
    for name, width in INPUTS.items():
        getattr(dut, name).value = unknown(width)
    dut.rsel_off.value = unknown(1)
    dut.rst_n.value = unknown(1)
    Clock(dut.clk, PERIOD_NS, unit="ns").start(start_high=False)
    await wait(1)
    dut.rst_n.value = 0
    await wait(2)

    unknowns = samples = 0

    async def sample(count):
        nonlocal unknowns, samples
        for _ in range(count):
            await ReadOnly()
            samples += 1
            for name in OUTPUTS:
                value = str(getattr(dut, name).value).lower()
                bad = sum(bit not in "01" for bit in value)
                if bad:
                    dut._log.error("%.2f ns: %s is %s", now(), name, value)
                unknowns += bad
            await wait(PERIOD_NS / 4)

    await sample(8)

    # inputs settle to idle and the array drives rsel_off, then reset is released in a low phase
    await wait(0.5)
    dut.rsel_off.value = 0
    for name, width in INPUTS.items():
        getattr(dut, name).value = 0 if width == 1 else LogicArray(0, width)
    await FallingEdge(dut.clk)
    await wait(2)
    dut.rst_n.value = 1
    await sample(12)

    dut.en.value = 1
    dut.we.value = 1
    dut.addr.value = LogicArray(0x7F, 7)
    dut.din.value = LogicArray(0xA5, 8)
    await sample(4)
    dut.we.value = 0
    await sample(4)
    dut.en.value = 0
    await sample(8)

    record("reset_leaves_no_unknown_output", samples=samples, reset_unknowns=unknowns)
    assert unknowns == 0, f"{unknowns} unknown output bits in {samples} samples after reset"


@cocotb.test()
async def random_seed_1(dut):
    await random_run(dut, 1, 1500)


@cocotb.test()
async def random_seed_2(dut):
    await random_run(dut, 2, 1500)


@cocotb.test()
async def reset_in_mid_run(dut):
    bench = Bench(dut, "reset_in_mid_run")
    await bench.start()
    await bench.cycle("write", 0x15, 0x3C)
    await bench.cycle("write", 0x6A, 0xC3)
    await bench.cycle("read", 0x15)
    await bench.reset("write", 0x15, 0xFF)
    await bench.cycle("read", 0x15)
    await bench.cycle("read", 0x6A)
    await bench.reset("read", 0x6A, 0x00, cycles=3)
    await bench.cycle("write", 0x6A, 0x5A)
    await bench.cycle("read", 0x6A)
    await bench.cycle("read", 0x15)
    await bench.finish()


@cocotb.test()
async def back_to_back_writes_one_row(dut):
    bench = Bench(dut, "back_to_back_writes_one_row")
    await bench.start()
    for row in (0x0, 0x7, 0xF):
        base = row << 3
        await bench.cycle("write", base | 2, 0xA5)
        await bench.cycle("write", base | 3, 0x5A)
        await bench.cycle("write", base | 7, 0xFF)
        await bench.cycle("write", base | 0, 0x00)
        await bench.cycle("read", base | 2)
        await bench.cycle("read", base | 3)
        await bench.cycle("read", base | 7)
        await bench.cycle("read", base | 0)
    await bench.finish()


@cocotb.test()
async def write_then_read_other_row_same_column(dut):
    bench = Bench(dut, "write_then_read_other_row_same_column")
    await bench.start()
    for column in (0, 5, 7):
        await bench.cycle("write", (3 << 3) | column, 0x81 + column)
        await bench.cycle("write", (12 << 3) | column, 0x18 + column)
        await bench.cycle("read", (3 << 3) | column)
        await bench.cycle("write", (3 << 3) | column, 0x7E - column)
        await bench.cycle("read", (12 << 3) | column)
        await bench.cycle("read", (3 << 3) | column)
    await bench.finish()


@cocotb.test()
async def inputs_just_after_the_edge(dut):
    """The next access's inputs, din too, change 100 ps after each rising edge."""
    bench = Bench(dut, "inputs_just_after_the_edge")
    await bench.start()
    await bench.cycle("write", 0x2D, 0x96, JUST_AFTER_NS)
    await bench.cycle("read", 0x7F, 0x69, JUST_AFTER_NS)
    await bench.cycle("write", 0x7F, 0xA5, JUST_AFTER_NS)
    await bench.cycle("read", 0x2D, 0x5A, JUST_AFTER_NS)
    await bench.cycle("write", 0x2D, 0x0F, JUST_AFTER_NS)
    await bench.cycle("write", 0x2E, 0xF0, JUST_AFTER_NS)
    await bench.cycle("read", 0x7F, 0xFF, JUST_AFTER_NS)
    await bench.cycle("read", 0x2D, 0x00, JUST_AFTER_NS)
    await bench.cycle("read", 0x2E, 0x00, JUST_AFTER_NS)
    await bench.finish()


@cocotb.test()
async def idle_cycles(dut):
    """Idle cycles carry random we, addr and din, which must reach neither the array nor dout."""
    bench = Bench(dut, "idle_cycles")
    await bench.start()
    rng = random.Random(3)
    await bench.cycle("write", 0x44, 0x99)
    await bench.cycle("read", 0x44)
    for _ in range(20):
        await bench.cycle("idle", rng=rng)
    await bench.cycle("read", 0x44)
    for _ in range(5):
        await bench.cycle("idle", arrival_ns=JUST_AFTER_NS, rng=rng)
    await bench.cycle("write", 0x45, 0x66)
    await bench.cycle("idle", rng=rng)
    await bench.cycle("read", 0x45)
    await bench.finish()
