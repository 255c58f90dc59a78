"""Harness of the logic bench: the loop model driven from the logic's outputs, and an APB master."""

import json
import os
import pathlib

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.ring import RingTable
from tb.loop_model import FREF, HOLD_SETTLE, LoopModel

ROOT = pathlib.Path(__file__).resolve().parents[1]
PERIOD_PS = round(1e12 / FREF)

CONTROL, MANUAL, LOCK_WINDOW, TABLE_LOW, TABLE_HIGH, STATUS, LAST_COUNT = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14, 0x18
START, N25, AUTO_RESTART, MANUAL_MODE = 1, 2, 4, 8
LOCK, LOSS_OF_LOCK, CALIBRATION_FAILURE, REFERENCE_LOSS, SEARCHING = 1, 2, 4, 8, 16


def ring_table(corner):
    return RingTable.from_json(ROOT / "tests" / "cases" / f"ring_{corner}.json")


def now():
    return get_sim_time("ps") * 1e-12


class Bench:
    def __init__(self, dut, ring, corner="tt", **model_options):
        self.dut = dut
        model_options.setdefault("hold_time_constant", HOLD_SETTLE[corner] / 3)
        self.model = LoopModel(ring, **model_options)
        self.failed = 0
        self.checked = 0
        self.changed = Event()
        self.clock = None
        self.divided_edges = []
        self.lock_edges = []
        self.ever_locked = False
        self.reset_released = 0.0
        self.unheld_moves = []

    # record
    def check(self, condition, message):
        self.checked += 1
        if not condition:
            self.failed += 1
            self.dut._log.error("check failed: %s", message)
        return bool(condition)

    def finish(self, name):
        self.check(not self.unheld_moves, "band or pcode moved with hold low, at "
                   + ", ".join(f"{time * 1e6:.3f} us" for time in self.unheld_moves[:5]))
        path = os.environ.get("ANDSAM_CHECKS")
        if path:
            with open(path, "a") as record:
                record.write(json.dumps({"case": name, "checks": self.checked, "failed": self.failed}) + "\n")
        assert self.failed == 0, f"{self.failed} of {self.checked} checks failed"

    # start-up
    async def start(self, reset_cycles=4):
        dut = self.dut
        for name in ("rst_n", "hlp_act", "div", "ref_clk", "psel", "penable", "pwrite", "paddr", "pwdata"):
            getattr(dut, name).value = 0
        self.start_reference()
        cocotb.start_soon(self._reference_edges())
        cocotb.start_soon(self._divided_clock())
        cocotb.start_soon(self._controls())
        cocotb.start_soon(self._lock_monitor())
        cocotb.start_soon(self._held_moves())
        await self.reset(reset_cycles)

    async def reset(self, cycles=4):
        self.dut.rst_n.value = 0
        await Timer(cycles * PERIOD_PS + PERIOD_PS // 3, "ps")
        self.dut.rst_n.value = 1
        self.reset_released = now()

    def start_reference(self):
        self.clock = Clock(self.dut.ref_clk, PERIOD_PS, "ps")
        self.clock.start(start_high=False)

    async def stop_reference(self):
        """Stop the reference low after a falling edge; returns the time of its last rising edge."""
        await FallingEdge(self.dut.ref_clk)
        self.clock.stop()
        self.dut.ref_clk.value = 0
        return now() - PERIOD_PS / 2 * 1e-12

    # loop model
    async def _reference_edges(self):
        while True:
            await RisingEdge(self.dut.ref_clk)
            self.dut.hlp_act.value = int(self.model.reference_edge(now()))
            self.changed.set()

    async def _divided_clock(self):
        while True:
            time = now()
            when, level = self.model.next_divided_edge(time)
            timer = Timer(max(1, round((when - time) * 1e12)), "ps")
            self.changed.clear()
            fired = await First(timer, self.changed.wait())
            if fired is timer:
                if level and not int(self.dut.div.value):
                    self.divided_edges.append(now())
                self.dut.div.value = level
                self.model.divided_edge_done()

    async def _controls(self):
        dut = self.dut
        while True:
            await First(dut.band.value_change, dut.n25.value_change, dut.hold.value_change,
                        dut.hlp_en.value_change)
            await ReadOnly()
            values = [dut.band.value, dut.n25.value, dut.hold.value, dut.hlp_en.value]
            if all(value.is_resolvable for value in values):
                band, n25, hold, loops = (int(value) for value in values)
                await Timer(1, "ps")
                self.model.set_controls(now(), band, 25 if n25 else 20, hold, loops)
                self.changed.set()

    async def _lock_monitor(self):
        while True:
            await self.dut.lock.value_change
            if self.dut.lock.value.is_resolvable:
                level = int(self.dut.lock.value)
                self.lock_edges.append((now(), level))
                self.ever_locked |= bool(level)

    async def _held_moves(self):
        # every change of band or pcode, glitches too, must find hold on before and after it
        dut = self.dut
        last = None
        while True:
            await First(dut.band.value_change, dut.pcode.value_change, dut.hold.value_change)
            await ReadOnly()
            values = (self.output("band"), self.output("pcode"), self.output("hold"))
            if None in values or not int(dut.rst_n.value):
                last = None
                continue
            if last is not None and values[:2] != last[:2] and not (last[2] == 1 and values[2] == 1):
                self.unheld_moves.append(now())
            last = values

    # time
    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.ref_clk)

    async def wait_for(self, predicate, limit_us, step_cycles=1):
        """Reference cycles until predicate() holds; the time in seconds, or None past the limit."""
        begin = now()
        while now() - begin < limit_us * 1e-6:
            if predicate():
                return now()
            await self.cycles(step_cycles)
        return now() if predicate() else None

    def output(self, name):
        value = getattr(self.dut, name).value
        return int(value) if value.is_resolvable else None

    # APB, driven on falling edges so that the rising edge samples settled values
    async def access(self, address, data=None):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(data is not None)
        dut.paddr.value = address
        dut.pwdata.value = 0 if data is None else data
        await FallingEdge(dut.ref_clk)
        dut.penable.value = 1
        await ReadOnly()
        error, read = int(dut.pslverr.value), int(dut.prdata.value)
        ready = int(dut.pready.value)
        await RisingEdge(dut.ref_clk)
        await FallingEdge(dut.ref_clk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        if not ready:
            self.check(False, f"pready low at address {address:#04x}")
        return error, read

    async def write(self, address, data):
        error, _ = await self.access(address, data)
        return error

    async def read(self, address):
        error, value = await self.access(address)
        self.check(not error, f"read of {address:#04x} refused")
        return value

    async def status(self):
        return await self.read(STATUS)

    async def pump_table(self):
        low, high = await self.read(TABLE_LOW), await self.read(TABLE_HIGH)
        return [(low >> 3 * i) & 7 for i in range(8)] + [(high >> 3 * i) & 7 for i in range(8)]

    async def start_search(self, n=25, auto_restart=True, manual=False):
        control = START | (N25 if n == 25 else 0) | (AUTO_RESTART if auto_restart else 0)
        control |= MANUAL_MODE if manual else 0
        return await self.write(CONTROL, control)

    async def wait_lock(self, limit_us):
        return await self.wait_for(lambda: self.output("lock") == 1, limit_us)
