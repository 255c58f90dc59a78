"""Cases of the logic bench."""

import pathlib
import random

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from tb.harness import (START, AUTO_RESTART, CALIBRATION_FAILURE, CONTROL, LAST_COUNT, LOCK, LOCK_WINDOW,
                        LOSS_OF_LOCK, MANUAL, MANUAL_MODE, N25, PERIOD_PS, REFERENCE_LOSS, SEARCHING, STATUS,
                        TABLE_HIGH, TABLE_LOW, Bench, now, ring_table)
from tb.loop_model import FREF, flattened, predicted_band
from model import table as pump_table

PACKAGE = pathlib.Path(__file__).resolve().parents[1] / pump_table.PACKAGE

TREF = 1 / FREF
BIAS_CYCLES, SETTLE_CYCLES, SEARCH_CYCLES, TIMEOUT_CYCLES = 40, 16, 288, 480
WINDOW_MAX = 160
COLD_START_US = 20


async def lock_and_check(bench, n, limit_us, reference_time, label, expected=None):
    """Wait for lock, then check the band, the pump code and the analog controls; returns the lock time."""
    locked_at = await bench.wait_lock(limit_us)
    if not bench.check(locked_at is not None, f"{label}: no lock within {limit_us} us"):
        return None
    elapsed = (locked_at - reference_time) * 1e6
    bench.dut._log.info("%s: locked in band %d after %.2f us", label, bench.output("band"), elapsed)
    if expected is None:
        expected = predicted_band(bench.model.ring.scaled(bench.model.factor), n * FREF)
    band = bench.output("band")
    bench.check(band == expected, f"{label}: locked in band {band}, the model holds {n} x fref best in {expected}")
    table = await bench.pump_table()
    bench.check(bench.output("pcode") == table[band], f"{label}: pcode {bench.output('pcode')} is not table[{band}]")
    bench.check(bench.output("n25") == int(n == 25), f"{label}: n25 is {bench.output('n25')} at N = {n}")
    bench.check((bench.output("hold"), bench.output("hlp_en"), bench.output("ss_en")) == (0, 1, 1),
                f"{label}: hold, hlp_en and ss_en not 0, 1, 1 in lock")
    bench.check(bench.output("acq") == 0, f"{label}: acq high in lock")
    bench.check_acquisition(label)
    status = await bench.status()
    bench.check(status & LOCK and not status & (CALIBRATION_FAILURE | SEARCHING),
                f"{label}: status {status:#x} in lock")
    return locked_at


@cocotb.test(timeout_time=200, timeout_unit="us")
@cocotb.parametrize(corner=["tt", "ss", "ff"], n=[25, 20])
async def cold_start(dut, corner, n):
    bench = Bench(dut, ring_table(corner), corner)
    await bench.start()
    await bench.start_search(n)
    hold_released = await bench.wait_for(lambda: bench.output("hold") == 0, 12)
    if bench.check(hold_released is not None, "hold never released"):
        cycles = (hold_released - bench.reset_released) / TREF
        # two cycles of reset synchroniser and two of register write come before the search
        bench.check(BIAS_CYCLES + SEARCH_CYCLES <= cycles <= BIAS_CYCLES + SEARCH_CYCLES + 6,
                    f"hold released {cycles:.1f} cycles after reset, not after the bias start and the search")
    await lock_and_check(bench, n, COLD_START_US - (now() - bench.reset_released) * 1e6, bench.reset_released,
                         f"{corner} N = {n}")
    bench.finish(f"cold_start {corner} {n}")


@cocotb.test(timeout_time=200, timeout_unit="us")
async def n_change_after_lock(dut):
    bench = Bench(dut, ring_table("tt"))
    await bench.start()
    await bench.start_search(25, auto_restart=False)
    await lock_and_check(bench, 25, COLD_START_US, bench.reset_released, "N = 25")

    # a new pump table waits for the next run
    code = bench.output("pcode")
    table = [(value + 1) % 8 for value in await bench.pump_table()]
    await bench.write(TABLE_LOW, sum(value << 3 * i for i, value in enumerate(table[:8])))
    await bench.write(TABLE_HIGH, sum(value << 3 * i for i, value in enumerate(table[8:])))
    await bench.cycles(4)
    bench.check(bench.output("pcode") == code, "a table write moved pcode in lock")

    # a write of the same N changes nothing
    await bench.write(CONTROL, N25)
    lock_kept = await bench.wait_for(lambda: bench.output("lock") != 1 or bench.output("hold") != 0, 3)
    bench.check(lock_kept is None, "a write of the same N disturbed the lock")

    # a new N restarts the whole search, even with automatic restart off
    await bench.write(CONTROL, 0)
    written = now()
    samples = []
    while now() - written < 2e-6:
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        samples.append(tuple(bench.output(name)
                             for name in ("band", "pcode", "hold", "n25", "lock", "hlp_en", "acq")))
    held_at = next((index for index, sample in enumerate(samples) if sample[2] == 1), None)
    if bench.check(held_at is not None and held_at <= 2, "hold not asserted within three cycles of the change of N"):
        bench.check(samples[held_at][3] == 0, "n25 did not change with hold")
        bench.check(all(sample[3] == 1 for sample in samples[:held_at]), "the new N reached the divider before hold")
        bench.check(samples[held_at][4:6] == (0, 0), "lock not cleared and loops not off with hold")
    bench.check(all(sample[6] == 0 for sample in samples), "acq high after the change of N, before the loops closed")
    for index in range(1, len(samples)):
        before, after = samples[index - 1], samples[index]
        if before[:2] != after[:2]:
            bench.check(before[2] == 1 and after[2] == 1,
                        f"band and pcode {before[:2]} to {after[:2]} with hold {before[2]} and {after[2]}")
    bench.check(8 in [sample[0] for sample in samples], "search did not restart from band 8")
    status = await bench.status()
    bench.check(status & SEARCHING, "search not running after the change of N")
    bench.check(not status & LOSS_OF_LOCK, "a change of N set the loss-of-lock flag")
    await lock_and_check(bench, 20, COLD_START_US, written, "N = 20 after the change")
    bench.finish("n_change_after_lock")


@cocotb.test(timeout_time=100, timeout_unit="us")
async def start_bit(dut):
    bench = Bench(dut, ring_table("tt"))
    await bench.start()

    # nothing starts without the start bit
    await bench.write(CONTROL, N25 | AUTO_RESTART)
    moved = await bench.wait_for(lambda: (bench.output("hold"), bench.output("hlp_en"), bench.output("ss_en"),
                                          bench.output("band")) != (1, 0, 0, 8), 5)
    bench.check(moved is None, "the analog controls moved without a start bit")
    status = await bench.status()
    bench.check(not status & (SEARCHING | LOCK), f"status {status:#x} without a start bit")

    # a start written during the bias start waits for its end
    await bench.reset()
    await bench.cycles(10)
    await bench.start_search(25)
    written = now()
    searching_at = None
    while now() - written < 3e-6:
        if await bench.status() & SEARCHING:
            searching_at = now()
            break
    if bench.check(searching_at is not None, "the search never began after a start in the bias start"):
        cycles = (searching_at - bench.reset_released) / TREF
        bench.check(BIAS_CYCLES <= cycles <= BIAS_CYCLES + 8,
                    f"search seen {cycles:.1f} cycles after reset, not at the end of the bias start")
    await lock_and_check(bench, 25, COLD_START_US, bench.reset_released, "start in the bias start")
    bench.finish("start_bit")


async def reference_outage(bench, label):
    """Stop the reference for 2 us from lock; checks the watchdog's action and the flag."""
    last_rise = await bench.stop_reference()
    await Timer(200, "ns")
    cleared = [time for time, level in bench.lock_edges if time > last_rise and not level]
    if bench.check(cleared, f"{label}: lock not cleared with the reference stopped"):
        # whole picoseconds, so that a divided edge on the missing reference edge is not counted after it
        missing = round(last_rise * 1e12) + PERIOD_PS
        edges = [edge for edge in bench.divided_edges if missing < round(edge * 1e12) <= round(cleared[0] * 1e12)]
        bench.check(len(edges) <= 4, f"{label}: lock cleared after {len(edges)} divided cycles")
        bench.dut._log.info("%s: lock cleared at the divided edge %d after the first missing reference edge",
                            label, len(edges))
    bench.check((bench.output("hold"), bench.output("hlp_en"), bench.output("ss_en")) == (1, 0, 0),
                f"{label}: hold, hlp_en and ss_en not 1, 0, 0 with the reference stopped")
    bench.check(bench.output("acq") == 0, f"{label}: acq high with the reference stopped")
    await Timer(round(2e6 - (now() - last_rise) * 1e12), "ps")
    bench.check((bench.output("hold"), bench.output("hlp_en"), bench.output("lock")) == (1, 0, 0),
                f"{label}: the loop was not held through the outage")
    bench.start_reference()
    returned = now()
    await bench.cycles(20)
    status = await bench.status()
    bench.check(status & REFERENCE_LOSS, f"{label}: reference-loss flag not set")
    bench.check(bench.output("acq") == 0, f"{label}: acq high after the reference returned")
    return returned


@cocotb.test(timeout_time=200, timeout_unit="us")
async def reference_loss(dut):
    bench = Bench(dut, ring_table("tt"))
    await bench.start()
    await bench.start_search(25)
    await lock_and_check(bench, 25, COLD_START_US, bench.reset_released, "before the outage")

    # with automatic restart the search runs again
    returned = await reference_outage(bench, "automatic restart")
    await lock_and_check(bench, 25, COLD_START_US, returned, "after the outage")
    status = await bench.status()
    bench.check(status & REFERENCE_LOSS, "reference-loss flag did not stay set")
    await bench.write(STATUS, REFERENCE_LOSS | LOSS_OF_LOCK)
    status = await bench.status()
    bench.check(not status & REFERENCE_LOSS, "reference-loss flag not cleared by writing 1")

    # without it the logic waits for a start bit
    await bench.write(CONTROL, N25)
    returned = await reference_outage(bench, "no automatic restart")
    moved = await bench.wait_for(lambda: bench.output("hold") != 1, 5)
    status = await bench.status()
    bench.check(moved is None and not status & SEARCHING, "the loop restarted without a start bit")
    bench.check(bench.output("acq") == 0, "acq high while waiting for a start after the outage")
    await bench.start_search(25, auto_restart=False)
    await lock_and_check(bench, 25, COLD_START_US, now(), "start after the outage")
    bench.finish("reference_loss")


@cocotb.test(timeout_time=200, timeout_unit="us")
@cocotb.parametrize(auto_restart=[True, False])
async def loss_of_lock(dut, auto_restart):
    bench = Bench(dut, ring_table("tt"))
    await bench.start()
    await bench.start_search(25, auto_restart=auto_restart)
    await lock_and_check(bench, 25, COLD_START_US, bench.reset_released, "before the jump")
    band = bench.output("band")

    # a frequency jump that the same band can still hold
    ring, target = bench.model.ring, 25 * FREF
    factor = next(f for f in (1.03, 0.97, 1.02, 0.98) if ring.vtune_for(band, target / f) is not None)
    bench.model.jump(now(), factor)
    bench.changed.set()
    jumped = now()
    lost = await bench.wait_for(lambda: bench.output("lock") == 0, 5)
    bench.check(lost is not None, f"lock kept through a {100 * (factor - 1):+.0f} % jump")
    status = await bench.status()
    bench.check(status & LOSS_OF_LOCK, "loss-of-lock flag not set")

    held, gearless = False, 0
    while now() - jumped < 2e-6:
        held |= bench.output("hold") == 1
        gearless += (bench.output("hold"), bench.output("lock"), bench.output("acq")) == (0, 0, 0)
        await RisingEdge(bench.dut.ref_clk)
    if auto_restart:
        bench.check(held, "automatic restart did not restart the search")
    else:
        bench.check(not held, "the loops went off without automatic restart")
        bench.check(not gearless, f"acq low in {gearless} cycles of the kept loop without lock")
    await lock_and_check(bench, 25, COLD_START_US, jumped, "after the jump", None if auto_restart else band)
    status = await bench.status()
    bench.check(status & LOSS_OF_LOCK, "loss-of-lock flag did not stay set")
    await bench.write(STATUS, LOSS_OF_LOCK)
    bench.check(not await bench.status() & LOSS_OF_LOCK, "loss-of-lock flag not cleared by writing 1")
    bench.finish(f"loss_of_lock {'auto' if auto_restart else 'manual'} restart")


@cocotb.test(timeout_time=100, timeout_unit="us")
async def reset_during_search(dut):
    bench = Bench(dut, ring_table("tt"))
    await bench.start()
    await bench.start_search(25)
    await Timer(3, "us")
    status = await bench.status()
    bench.check(status & SEARCHING, "not searching 3 us after the start")

    # reset is asserted between clock edges and acts at once
    await Timer(PERIOD_PS // 3, "ps")
    dut.rst_n.value = 0
    await Timer(1, "ns")
    outputs = {name: bench.output(name) for name in ("band", "hold", "hlp_en", "ss_en", "lock", "n25", "acq")}
    bench.check(outputs == {"band": 8, "hold": 1, "hlp_en": 0, "ss_en": 0, "lock": 0, "n25": 1, "acq": 0},
                f"outputs {outputs} 1 ns into reset")
    await Timer(200, "ns")
    dut.rst_n.value = 1
    bench.reset_released = now()
    table = await bench.pump_table()
    bench.check(bench.output("pcode") == table[8], "pcode is not table[8] after reset")

    # the start bit does not survive reset
    moved = await bench.wait_for(lambda: bench.output("hold") != 1 or bench.output("band") != 8, 3)
    bench.check(moved is None, "the search resumed after reset without a start bit")
    await bench.start_search(25)
    await lock_and_check(bench, 25, COLD_START_US, bench.reset_released, "after reset")
    bench.finish("reset_during_search")


@cocotb.test(timeout_time=200, timeout_unit="us")
async def calibration_failure(dut):
    # at half speed no band reaches 1.0 GHz
    bench = Bench(dut, ring_table("tt").scaled(0.5))
    await bench.start()
    await bench.start_search(25)
    started = now()
    limit = (BIAS_CYCLES + SEARCH_CYCLES + 2 * TIMEOUT_CYCLES + 100) * TREF
    failed = await bench.wait_for(lambda: bench.output("hold") == 1 and now() - started > 9e-6, limit * 1e6)
    status = await bench.status()
    bench.check(failed is not None and status & CALIBRATION_FAILURE, f"calibration failure not flagged ({status:#x})")
    await Timer(10, "us")
    status = await bench.status()
    bench.check(status & CALIBRATION_FAILURE, "calibration-failure flag did not stay set")
    bench.check((bench.output("hold"), bench.output("hlp_en"), bench.output("ss_en")) == (1, 0, 0),
                "hold, hlp_en and ss_en not 1, 0, 0 after the failure")
    bench.check(not bench.ever_locked, "lock was claimed on a ring that cannot reach N x fref")
    bench.check(any(level for _, level, _, _ in bench.acq_edges), "acq never rose in the acquisition")
    bench.check(bench.output("acq") == 0, "acq high after the failure")
    bench.finish("calibration_failure")


@cocotb.test(timeout_time=200, timeout_unit="us")
@cocotb.parametrize(neighbours_too=[False, True])
async def band_cannot_lock(dut, neighbours_too):
    bench = Bench(dut, ring_table("tt"))
    ring, target = bench.model.ring, 25 * FREF
    await bench.start()
    await bench.start_search(25)
    acquiring = await bench.wait_for(lambda: bench.output("hold") == 0, 12)
    bench.check(acquiring is not None, "acquisition never began")
    band = bench.output("band")

    # the band that the search picked loses its tuning, as if its bank had failed
    broken = {band, band - 1, band + 1} & set(range(16)) if neighbours_too else {band}
    bench.model.ring = flattened(ring, broken)
    bench.model.settled = False
    side = 1 if float(ring.frequency(band, ring.vmid)) < target else -1

    # the time-out asserts hold first, and the band steps only under it
    held = await bench.wait_for(lambda: bench.output("band") != band or bench.output("hold") == 1,
                                (TIMEOUT_CYCLES + 20) * TREF * 1e6)
    if bench.check(held is not None, "no time-out"):
        cycles = (held - acquiring) / TREF
        bench.check(TIMEOUT_CYCLES - 2 <= cycles <= TIMEOUT_CYCLES + 3, f"time-out after {cycles:.0f} cycles")
        bench.check(bench.output("band") == band and bench.output("hold") == 1,
                    f"band {bench.output('band')} with hold {bench.output('hold')} at the time-out")
    if not neighbours_too:
        stepped = await bench.wait_for(lambda: bench.output("band") != band, 1)
        released = await bench.wait_for(lambda: bench.output("hold") == 0, 2)
        bench.check(bench.output("band") == band + side,
                    f"stepped from band {band} to {bench.output('band')}, not toward the target")
        if bench.check(stepped is not None and released is not None, "no release after the band step"):
            cycles = (released - stepped) / TREF
            bench.check(SETTLE_CYCLES <= cycles <= SETTLE_CYCLES + 2,
                        f"hold released {cycles:.0f} cycles after the band step, not after the settle")
        await lock_and_check(bench, 25, 20, acquiring, "in the neighbour", band + side)
        bench.check(not await bench.status() & CALIBRATION_FAILURE, "failure flagged after a good step")
    else:
        released = await bench.wait_for(lambda: bench.output("hold") == 0, 2)
        bench.check(released is not None, "no second acquisition after the band step")
        await bench.wait_for(lambda: bench.output("hold") == 1, (TIMEOUT_CYCLES + 20) * TREF * 1e6)
        status = await bench.status()
        bench.check(status & CALIBRATION_FAILURE, "calibration failure not flagged after the second time-out")
        bench.check((bench.output("hold"), bench.output("hlp_en"), bench.output("ss_en"), bench.output("acq"))
                    == (1, 0, 0, 0), "loops not off or acq high after the failure")
        await Timer(5, "us")
        bench.check(not bench.ever_locked, "lock claimed in a band that cannot hold N x fref")
    bench.finish(f"band_cannot_lock {'with its neighbours' if neighbours_too else 'alone'}")


@cocotb.test(timeout_time=200, timeout_unit="us")
@cocotb.parametrize(corner=["tt", "ss", "ff"])
async def longest_lock_window(dut, corner):
    bench = Bench(dut, ring_table(corner), corner)
    await bench.start()

    # windows that two of them and the acquisition cannot fit are refused
    for window in (WINDOW_MAX + 1, 255):
        bench.check(await bench.write(LOCK_WINDOW, window) == 1, f"lock window {window} not refused")
        bench.check(await bench.read(LOCK_WINDOW) == 64, f"refused lock window {window} changed the register")
    bench.check(await bench.write(LOCK_WINDOW, WINDOW_MAX) == 0, f"lock window {WINDOW_MAX} refused")
    bench.check(await bench.read(LOCK_WINDOW) == WINDOW_MAX, f"lock window {WINDOW_MAX} does not read back")

    # the longest window locks inside the first time-out
    await bench.start_search(25)
    acquiring = await bench.wait_for(lambda: bench.output("hold") == 0, 12)
    if bench.check(acquiring is not None, "acquisition never began"):
        band = bench.output("band")
        locked_at = await lock_and_check(bench, 25, COLD_START_US - (now() - bench.reset_released) * 1e6,
                                         bench.reset_released, f"{corner} window {WINDOW_MAX}")
        if locked_at is not None:
            cycles = (locked_at - acquiring) / TREF
            bench.check(cycles < TIMEOUT_CYCLES, f"lock {cycles:.0f} cycles after the loops closed")
            bench.check(bench.output("band") == band, "the band stepped before lock")
    bench.finish(f"longest_lock_window {corner}")


@cocotb.test(timeout_time=200, timeout_unit="us")
async def manual_mode(dut):
    bench = Bench(dut, ring_table("tt"))
    band = predicted_band(bench.model.ring, 25 * FREF)
    await bench.start()
    await bench.write(MANUAL, 5 << 4 | band)
    await bench.cycles(BIAS_CYCLES)
    await bench.start_search(25, manual=True)
    await bench.cycles(3)
    bench.check((bench.output("hold"), bench.output("hlp_en"), bench.output("band"), bench.output("pcode"))
                == (0, 1, band, 5), "manual mode did not close the loops at once on the manual band and code")
    bench.check(bench.output("acq") == 1, "acq low with the loops closed in manual mode")
    status = await bench.status()
    bench.check(not status & SEARCHING, "manual mode searched")
    locked = await bench.wait_lock(COLD_START_US)
    if bench.check(locked is not None, "no lock in manual mode"):
        bench.check(bench.output("acq") == 0, "acq high in lock in manual mode")
        bench.check_acquisition("manual mode")

    # register writes in lock wait for the next run
    await bench.write(MANUAL, 2 << 4 | (band + 1) % 16)
    await bench.write(TABLE_LOW, 0)
    await bench.write(TABLE_HIGH, 0)
    await bench.cycles(20)
    bench.check((bench.output("band"), bench.output("pcode"), bench.output("lock"), bench.output("acq"))
                == (band, 5, 1, 0), "a register write moved band, pcode, lock or acq in lock")
    bench.finish("manual_mode")


async def acquire(bench, label):
    """Start a search and wait eight cycles into the acquisition; True when acq is high there."""
    await bench.start_search(25)
    released = await bench.wait_for(lambda: bench.output("hold") == 0, 12)
    if not bench.check(released is not None, f"{label}: the loops never closed"):
        return False
    await bench.cycles(8)
    return bench.check((bench.output("acq"), bench.output("lock")) == (1, 0), f"{label}: acq not high in acquisition")


@cocotb.test(timeout_time=200, timeout_unit="us")
async def gear_in_acquisition(dut):
    bench = Bench(dut, ring_table("tt"))
    await bench.start()

    # reset clears acq at once, between clock edges
    if await acquire(bench, "before the reset"):
        await Timer(PERIOD_PS // 3, "ps")
        dut.rst_n.value = 0
        await Timer(1, "ns")
        bench.check((bench.output("acq"), bench.output("hold")) == (0, 1), "acq not cleared 1 ns into reset")
        await Timer(200, "ns")
        dut.rst_n.value = 1
        bench.reset_released = now()
        await bench.cycles(BIAS_CYCLES)

    # the watchdog clears acq with hold when the reference stops in acquisition
    if await acquire(bench, "before the outage"):
        last_rise = await bench.stop_reference()
        await Timer(200, "ns")
        missing = round(last_rise * 1e12) + PERIOD_PS
        falls = [time for time, level, _, _ in bench.acq_edges if time > missing - PERIOD_PS and level == 0]
        if bench.check(falls, "acq kept high with the reference stopped"):
            edges = [edge for edge in bench.divided_edges if missing < round(edge * 1e12) <= falls[0]]
            bench.check(len(edges) <= 4, f"acq cleared after {len(edges)} divided cycles")
        bench.check((bench.output("hold"), bench.output("hlp_en"), bench.output("acq")) == (1, 0, 0),
                    "hold, hlp_en and acq not 1, 0, 0 with the reference stopped")
        await Timer(round(2e6 - (now() - last_rise) * 1e12), "ps")
        bench.start_reference()
        returned = now()
        await bench.cycles(20)
        bench.check((bench.output("hold"), bench.output("acq")) == (1, 0), "acq high after the reference returned")
        await lock_and_check(bench, 25, COLD_START_US, returned, "after the outage in acquisition")
    bench.finish("gear_in_acquisition")


@cocotb.test(timeout_time=200, timeout_unit="us")
async def count_on_falling_edge(dut):
    # the locked divided edge sits on the falling reference edge, where the count is read
    bench = Bench(dut, ring_table("tt"), lock_offset=TREF / 2)
    await bench.start()
    await bench.start_search(25)
    locked_at = await bench.wait_lock(COLD_START_US)
    if not bench.check(locked_at is not None, "no lock with the divided edge on the falling edge"):
        bench.finish("count_on_falling_edge")
        return
    await bench.cycles(70)
    phase = bench.model.phase_error(now())
    bench.check(abs(phase) < 20e-12, f"divided edge {phase * 1e12:.0f} ps from the falling edge")
    counts = set()
    begin = now()
    while now() - begin < 1000 * TREF:
        counts.add(await bench.read(LAST_COUNT))
    drops = [time for time, level in bench.lock_edges if time > locked_at and not level]
    bench.check(not drops, f"false loss of lock at {[round(time * 1e6, 3) for time in drops]} us")
    window = await bench.read(LOCK_WINDOW)
    status = await bench.status()
    bench.check(not status & LOSS_OF_LOCK and status & LOCK, f"status {status:#x} after 1000 locked cycles")
    bench.check(counts <= {window - 1, window, window + 1}, f"window counts {sorted(counts)}")
    bench.check(len(counts) > 1, f"the synchroniser never resolved both ways (counts {sorted(counts)})")
    dut._log.info("window counts seen: %s", sorted(counts))
    bench.finish("count_on_falling_edge")


ILLEGAL = [
    (CONTROL, 1 << 4), (CONTROL, 1 << 31), (MANUAL, 1 << 7), (MANUAL, 0xFFFF_FFFF),
    (LOCK_WINDOW, 15), (LOCK_WINDOW, 0), (LOCK_WINDOW, WINDOW_MAX + 1), (LOCK_WINDOW, 255), (LOCK_WINDOW, 256),
    (LOCK_WINDOW, 1 << 8 | 64),
    (TABLE_LOW, 1 << 24), (TABLE_HIGH, 1 << 31), (STATUS, LOCK), (STATUS, CALIBRATION_FAILURE),
    (STATUS, SEARCHING), (STATUS, 1 << 8), (LAST_COUNT, 0), (LAST_COUNT, 5),
    (0x1C, 0), (0x20, 1), (0xFC, 0), (0x01, 0), (0x02, 0), (0x05, 0),
]
REGISTERS = [CONTROL, MANUAL, LOCK_WINDOW, TABLE_LOW, TABLE_HIGH, STATUS, LAST_COUNT]


@cocotb.test(timeout_time=200, timeout_unit="us")
async def registers(dut):
    bench = Bench(dut, ring_table("tt"))
    await bench.start()
    await bench.cycles(BIAS_CYCLES + 4)
    outputs = ("band", "pcode", "n25", "hold", "hlp_en", "ss_en", "lock", "acq")

    # reset values
    bench.check(await bench.read(CONTROL) == N25 | AUTO_RESTART, "control register reset value")
    bench.check(await bench.read(LOCK_WINDOW) == 64, "lock window reset value")
    table = await bench.pump_table()
    bench.check(table == pump_table.read(PACKAGE), "the reset pump table is not the package that the model judges")
    bench.check(await bench.read(MANUAL) == table[8] << 4 | 8, "manual register reset value")
    bench.check(bench.output("pcode") == table[8], "pcode is not table[8] from reset")

    # every illegal write is refused and changes nothing
    before = [await bench.read(address) for address in REGISTERS]
    levels = [bench.output(name) for name in outputs]
    for address, data in ILLEGAL:
        bench.check(await bench.write(address, data) == 1, f"write of {data:#x} to {address:#04x} not refused")
        after = [await bench.read(address) for address in REGISTERS]
        bench.check(after == before, f"refused write of {data:#x} to {address:#04x} changed a register")
        bench.check([bench.output(name) for name in outputs] == levels,
                    f"refused write of {data:#x} to {address:#04x} moved an output")
    for address in (0x1C, 0x40, 0x03):
        error, value = await bench.access(address)
        bench.check(error == 1 and value == 0, f"read of unmapped {address:#04x} not refused")

    # legal writes read back
    generator = random.Random(7)
    legal = [(CONTROL, 0), (CONTROL, N25 | AUTO_RESTART | MANUAL_MODE), (CONTROL, N25 | AUTO_RESTART),
             (LOCK_WINDOW, 16), (LOCK_WINDOW, WINDOW_MAX), (LOCK_WINDOW, 100), (LOCK_WINDOW, 64)]
    legal += [(MANUAL, generator.getrandbits(7)) for _ in range(3)] + [(MANUAL, table[8] << 4 | 8)]
    legal += [(TABLE_LOW, generator.getrandbits(24)), (TABLE_HIGH, generator.getrandbits(24))]
    for address, data in legal:
        bench.check(await bench.write(address, data) == 0, f"legal write of {data:#x} to {address:#04x} refused")
        bench.check(await bench.read(address) == data, f"{address:#04x} does not read back {data:#x}")
    bench.check(await bench.write(STATUS, LOSS_OF_LOCK | REFERENCE_LOSS) == 0, "write 1 to clear refused")

    # pcode follows the table while held
    high = await bench.read(TABLE_HIGH)
    bench.check(bench.output("pcode") == high & 7, "pcode does not follow table[8] after a table write")

    error, _ = await bench.access(CONTROL, START | N25 | AUTO_RESTART)
    bench.check(error == 0 and await bench.read(CONTROL) == N25 | AUTO_RESTART, "start bit does not read back 0")
    bench.finish("registers")
