import pytest

from model import search
from model.ring import RingTable


def ladder(step=1.05, base=0.6e9):
    """Sixteen bands, each step times the one below, with a +-15 % range over the window."""
    points = []
    for band in range(16):
        centre = base * step ** band
        points += [(band, 0.6, 0.85 * centre), (band, 0.9, centre), (band, 1.2, 1.15 * centre)]
    return RingTable(points, vmid=0.9)


def test_search_picks_the_band_nearest_the_target():
    ring = ladder(base=0.995e9 / 1.05 ** 10)
    # 1.0 GHz lies between band 10 (0.995 GHz) and band 11 (1.045 GHz), much nearer band 10
    band, counts = search.search(ring, 25, 25e-9, phase=0.5)
    assert band == 10
    assert set(counts) == {8, 12, 10, 11}
    assert counts[11][1] == 128


def test_search_at_either_end():
    assert search.search(ladder(base=0.2e9), 25, 25e-9)[0] == 15
    assert search.search(ladder(base=2.0e9), 25, 25e-9)[0] == 0


def test_short_count_can_pick_the_farther_band():
    # band 10 at 0.977 GHz reads 31 of 32, band 11 at 1.026 GHz reads 131 of 128: the 32-cycle count takes
    # 2.3 % for 3.1 %, so the farther band 11 wins
    assert search.search(ladder(), 25, 25e-9, phase=0.5)[0] == 11


def test_count_quantises_down():
    assert search.count(1.0e9, 25, 32, 25e-9, 0.0) == 32
    assert search.count(0.99e9, 25, 32, 25e-9, 0.0) == 31
    assert search.count(0.99e9, 25, 32, 25e-9, 0.9) == 32


def test_margin_over_one_band_step():
    ring = ladder()
    value, where = search.margin(ring, 25, 25e-9)
    # the target always lies within about one band step of a band's centre, so well inside its +-15 %
    assert 9 < value < 15
    assert 0 <= where["offset"] < 64
    narrow = RingTable([(band, vtune, f * (1 + (vtune - 0.9) / 3)) for band, vtune, f in
                        [(b, v, 0.6e9 * 1.05 ** b) for b in range(16) for v in (0.6, 0.9, 1.2)]], vmid=0.9)
    assert search.margin(narrow, 25, 25e-9)[0] < value
