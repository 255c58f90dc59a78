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


def picoseconds():
    return round(get_sim_time("ps"))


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

        # acq against the reference's falling edges, in whole picoseconds
        self.reference_running = False
        self.falling_edges = set()
        self.acq_edges = []
        self.hold_edges = []
        self.lock_steps = []
        self.acq_out_of_loop = []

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
        self.check_acq_edges()
        path = os.environ.get("ANDSAM_CHECKS")
        if path:
            with open(path, "a") as record:
                record.write(json.dumps({"case": name, "checks": self.checked, "failed": self.failed}) + "\n")
        assert self.failed == 0, f"{self.failed} of {self.checked} checks failed"

    def check_acq_edges(self):
        # reset and the watchdog clear acq without a reference edge, the watchdog only with the reference stopped
        stray = [time for time, level, running, reset in self.acq_edges
                 if time not in self.falling_edges and not (level == 0 and (reset or not running))]
        self.check(not stray, "acq moved off a falling reference edge at "
                   + ", ".join(f"{time * 1e-6:.4f} us" for time in stray[:5]))
        self.check(not self.acq_out_of_loop, "acq high with the loops off or lock declared, at "
                   + ", ".join(f"{time * 1e-6:.4f} us" for time in self.acq_out_of_loop[:5]))
        falls = {time for time, level, _, _ in self.acq_edges if level == 0}
        late = [time for time, level in self.lock_steps if level == 1 and time not in falls]
        self.check(not late, "acq did not fall with lock at "
                   + ", ".join(f"{time * 1e-6:.4f} us" for time in late[:5]))

    def check_acquisition(self, label):
        """acq from the loops' release, or from a loss of lock with the loops kept on, to the last lock."""
        rises = [time for time, level in self.lock_steps if level == 1]
        if not self.check(rises, f"{label}: no rise of lock recorded"):
            return
        declared = rises[-1]
        releases = [time for time, level in self.hold_edges if level == 0 and time < declared]
        drops = [time for time, level in self.lock_steps if level == 0 and time < declared]
        if not self.check(releases, f"{label}: no release of hold before lock"):
            return
        # the gear comes on at the first falling edge after the release, or as lock falls in a closed loop
        if drops and drops[-1] > releases[-1]:
            begin = drops[-1]
        else:
            begin = min((time for time in self.falling_edges if time > releases[-1]), default=None)
        if not self.check(begin is not None, f"{label}: no falling reference edge after the release"):
            return
        edges = [(time, level) for time, level, _, _ in self.acq_edges if begin <= time <= declared]
        shown = [(round(time * 1e-6, 4), level) for time, level in edges]
        self.check(edges == [(begin, 1), (declared, 0)],
                   f"{label}: acq edges {shown} from {begin * 1e-6:.4f} to {declared * 1e-6:.4f} us, "
                   "not a rise at the start and a fall with lock")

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
        cocotb.start_soon(self._reference_falls())
        cocotb.start_soon(self._acq_monitor())
        cocotb.start_soon(self._gear_outside_loop())
        await self.reset(reset_cycles)

    async def reset(self, cycles=4):
        self.dut.rst_n.value = 0
        await Timer(cycles * PERIOD_PS + PERIOD_PS // 3, "ps")
        self.dut.rst_n.value = 1
        self.reset_released = now()

    def start_reference(self):
        self.clock = Clock(self.dut.ref_clk, PERIOD_PS, "ps")
        self.clock.start(start_high=False)
        self.reference_running = True

    async def stop_reference(self):
        """Stop the reference low after a falling edge; returns the time of its last rising edge."""
        await FallingEdge(self.dut.ref_clk)
        self.clock.stop()
        self.reference_running = False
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

    async def _reference_falls(self):
        while True:
            await FallingEdge(self.dut.ref_clk)
            self.falling_edges.add(picoseconds())

    async def _acq_monitor(self):
        dut = self.dut
        last = {name: self.output(name) for name in ("acq", "hold", "lock")}
        while True:
            await First(dut.acq.value_change, dut.hold.value_change, dut.lock.value_change)
            await ReadOnly()
            time = picoseconds()
            for name, edges in (("acq", None), ("hold", self.hold_edges), ("lock", self.lock_steps)):
                level = self.output(name)
                if level is not None and last[name] is not None and level != last[name]:
                    if edges is None:
                        reset = not int(dut.rst_n.value) if dut.rst_n.value.is_resolvable else True
                        self.acq_edges.append((time, level, self.reference_running, reset))
                    else:
                        edges.append((time, level))
                last[name] = level

    async def _gear_outside_loop(self):
        # acq high only with hold off, both loops on and lock not declared
        dut = self.dut
        while True:
            await First(dut.acq.value_change, dut.hold.value_change, dut.hlp_en.value_change,
                        dut.ss_en.value_change, dut.lock.value_change)
            await ReadOnly()
            levels = tuple(self.output(name) for name in ("acq", "hold", "hlp_en", "ss_en", "lock"))
            if levels[0] == 1 and levels[1:] != (0, 1, 1, 0):
                self.acq_out_of_loop.append(picoseconds())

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
