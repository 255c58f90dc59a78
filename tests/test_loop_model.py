import json
import math
import pathlib

import pytest

from model.ring import BadData, RingTable
from tb.loop_model import HOLD_SETTLE, TREF, LoopModel, flattened, predicted_band, search_band
from tests.cases import ring_cases

ROOT = pathlib.Path(__file__).resolve().parents[1]


def ring():
    # band b runs (0.5 + 0.05 b) GHz at vmid, 0.9 of that at 0.6 V and 1.2 of it at 1.2 V
    points = [(band, vtune, (0.5 + 0.05 * band) * 1e9 * factor)
              for band in range(16) for vtune, factor in ((0.6, 0.9), (0.9, 1.0), (1.2, 1.2))]
    return RingTable(points, vmid=0.9)


def run(model, cycles, start=0):
    """Reference edges from cycle start; returns hlp_act of each cycle and the rising divided edges."""
    active, rising = [], []
    for k in range(start, start + cycles):
        time = k * TREF
        active.append(model.reference_edge(time))
        while True:
            when, level = model.next_divided_edge(time)
            if when >= (k + 1) * TREF:
                break
            if level:
                rising.append(when)
            model.divided_edge_done()
            time = when
    return active, rising


def closed(band, n=25, **options):
    model = LoopModel(ring(), **options)
    model.set_controls(0.0, band, n, hold=False, loops=True)
    return model


def test_hold_sits_at_vmid():
    model = LoopModel(ring())
    model.set_controls(0.0, 9, 25, hold=True, loops=False)
    active, rising = run(model, 41)
    assert model.vtune == pytest.approx(0.9)
    assert model.frequency == pytest.approx(0.95e9)
    assert not any(active)
    # 0.95 GHz over 25 is 38 MHz: 38 edges in 1.025 us
    assert len(rising) == 38


def test_slew_settle_and_divided_count():
    # band 9 reaches 1.0 GHz at 0.979 V, 21 steps of 3.75 mV above vmid
    model = closed(9, lock_offset=5e-9)
    active, _ = run(model, 10)
    assert model.vtune == pytest.approx(0.9 + 10 * 0.15e6 * TREF)
    assert all(active) and not model.settled
    run(model, 15, start=10)
    assert model.settled
    assert model.vtune == pytest.approx(0.9789, abs=1e-3)
    active, rising = run(model, 200, start=25)
    assert not any(active[-100:])
    assert len([edge for edge in rising if edge >= 125 * TREF]) == 100


@pytest.mark.parametrize("offset", [5e-9, -5e-9])
def test_lock_offset_places_the_divided_edge(offset):
    model = closed(10, lock_offset=offset)
    _, rising = run(model, 300)
    late = [edge - round(edge / TREF) * TREF for edge in rising[-50:]]
    assert late == pytest.approx([offset] * 50, abs=10e-12)


def test_unreachable_band_rails_and_stays_active():
    # band 0 tops out at 0.6 GHz, so the loop rails at the supply, 0.9 V above vmid in 240 cycles
    model = closed(0)
    active, _ = run(model, 300)
    assert model.vtune == pytest.approx(1.8)
    assert model.frequency == pytest.approx(0.6e9)
    assert all(active[1:])
    # band 15 starts at 1.125 GHz, so it rails at ground
    model = closed(15)
    run(model, 300)
    assert model.vtune == pytest.approx(0.0)
    assert model.frequency == pytest.approx(1.125e9)


def test_hold_settles_from_the_rail():
    model = closed(0)
    run(model, 300)
    model.set_controls(300 * TREF, 0, 25, hold=True, loops=False)
    run(model, 16, start=300)
    # 400 ns at a time constant of 111 ns
    assert model.vtune - 0.9 == pytest.approx(0.9 * math.exp(-400e-9 / (HOLD_SETTLE["tt"] / 3)), rel=1e-6)
    run(model, 84, start=316)
    assert model.vtune == pytest.approx(0.9, abs=1e-6)


def test_jump_unsettles_and_relocks():
    model = closed(10)
    run(model, 100)
    model.jump(100 * TREF, 1.03)
    active, _ = run(model, 200, start=100)
    assert active[0] and not active[-1]
    assert model.factor * float(model.ring.frequency(10, model.vtune)) == pytest.approx(1e9, rel=1e-3)
    assert model.vtune < 0.9


def test_flattened_band_and_band_choice():
    table = ring()
    assert predicted_band(table, 1.0e9) == 10
    assert predicted_band(table, 0.8e9) == 6
    assert predicted_band(table, 3e9) is None
    assert search_band(table, 1.0e9) in (9, 10)
    assert search_band(table, 0.1e9) == 0
    assert search_band(table, 3e9) == 15
    broken = flattened(table, {10})
    assert broken.vtune_for(10, 1.02e9) is None
    assert broken.frequency(10, 0.9) == pytest.approx(1.0e9)
    assert predicted_band(broken, 1.02e9) in (9, 11)


def test_ring_cases_from_a_log(tmp_path, monkeypatch):
    log = tmp_path / "ring_tt" / "spec" / "ring" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("\n".join(f"ring: band {band} vtune {vtune} freq {(0.5 + 0.05 * band) * factor * 1e9:.6e}"
                             for band in range(16) for vtune, factor in ((0.6, 0.9), (1.2, 1.2))))
    monkeypatch.setattr(ring_cases, "ROOT", tmp_path)
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    ring_cases.convert("tt", tmp_path / "ring_tt", "signoff sim signoff/andsam.toml ring --corner tt")
    data = json.loads((tmp_path / "tests" / "cases" / "ring_tt.json").read_text())
    assert data["generator"] == "tests/cases/ring_cases.py"
    assert data["run"].endswith("--corner tt")
    assert data["vmid"] == pytest.approx(0.9)
    assert RingTable.from_json(tmp_path / "tests" / "cases" / "ring_tt.json").frequency(10, 1.2) == pytest.approx(1.2e9)


def test_ring_cases_refuse_missing_or_garbled_logs(tmp_path):
    with pytest.raises(SystemExit):
        ring_cases.convert("tt", tmp_path / "nothing", "run")
    log = tmp_path / "ring_ss" / "spec" / "ring" / "ss" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("ring: band 3 vtune low freq 1e9\n")
    with pytest.raises(BadData):
        ring_cases.convert("ss", tmp_path / "ring_ss", "run")
    with pytest.raises(SystemExit):
        ring_cases.corner_vdd("nokit")


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_acquisition_fits_the_lock_window_bound(corner):
    # the logic refuses lock windows over (480 - 160) / 2, which allows the acquisition 160 cycles
    table = RingTable.from_json(ROOT / "tests" / "cases" / f"ring_{corner}.json")
    longest = 0
    for n in (20, 25):
        for band in range(16):
            if table.vtune_for(band, n * 40e6) is None:
                continue
            model = LoopModel(table, hold_time_constant=HOLD_SETTLE[corner] / 3)
            model.set_controls(0.0, band, n, hold=False, loops=True)
            active, _ = run(model, 480)
            longest = max(longest, max((k for k, flag in enumerate(active) if flag), default=-1) + 1)
    print(f"{corner}: longest acquisition {longest} cycles")
    assert longest <= 160
