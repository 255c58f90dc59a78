import pytest

from model.ring import BadData, RingTable


def lines(scale=1.0, skip=None):
    text = []
    for band in range(16):
        if band == skip:
            continue
        base = (0.5 + 0.05 * band) * 1e9 * scale
        for vtune, factor in ((0.6, 0.9), (0.9, 1.0), (1.2, 1.2)):
            text.append(f"ring: band {band} vtune {vtune} freq {base * factor:.6e}")
    return "\n".join(text)


def test_interpolation_gain_and_inverse():
    ring = RingTable.from_log(lines(), vmid=0.9)
    # band 10 runs 1.0 GHz at vmid, 0.9 GHz at 0.6 V and 1.2 GHz at 1.2 V
    assert ring.frequency(10, 0.9) == pytest.approx(1.0e9)
    assert ring.frequency(10, 0.75) == pytest.approx(0.95e9)
    assert ring.gain(10, 1.0) == pytest.approx(0.2e9 / 0.3)
    assert ring.gain(10, 0.7) == pytest.approx(0.1e9 / 0.3)
    assert ring.vtune_for(10, 1.1e9) == pytest.approx(1.05, abs=1e-3)
    assert ring.vtune_for(10, 1.3e9) is None
    assert ring.range(10) == pytest.approx((0.9e9, 1.2e9))
    assert ring.margin_pct(10, 1.0e9) == pytest.approx(10.0)
    assert ring.scaled(0.5).frequency(10, 0.9) == pytest.approx(0.5e9)


def test_missing_band_or_garbled_line_fails():
    with pytest.raises(BadData):
        RingTable.from_log(lines(skip=3), vmid=0.9)
    with pytest.raises(BadData):
        RingTable.from_log(lines() + "\nring: band 2 vtune high freq 1e9", vmid=0.9)
    with pytest.raises(BadData):
        RingTable.from_log("nothing\n", vmid=0.9)
    with pytest.raises(BadData):
        RingTable.from_log(lines().replace("vtune 1.2 freq 6", "vtune 1.2 freq 1"), vmid=0.9)


def test_json_round_trip(tmp_path):
    ring = RingTable.from_log(lines(), vmid=0.9)
    path = tmp_path / "ring.json"
    path.write_text(ring.to_json(corner="tt"))
    again = RingTable.from_json(path)
    assert again.frequency(7, 1.1) == pytest.approx(ring.frequency(7, 1.1))


def test_one_band_round_trip(tmp_path):
    whole = RingTable.from_log(lines(), vmid=0.9)
    one = RingTable([(10, vtune, float(whole.frequency(10, vtune))) for vtune in (0.6, 0.9, 1.2)], 0.9, bands=[10])
    path = tmp_path / "ring.json"
    path.write_text(one.to_json())
    again = RingTable.from_json(path)
    assert again.frequency(10, 0.75) == pytest.approx(0.95e9)
    with pytest.raises(KeyError):
        again.frequency(3, 0.9)


def test_scalar_and_array_lookups_agree():
    ring = RingTable.from_log(lines(), vmid=0.9)
    points = [0.5, 0.6, 0.75, 0.9, 1.05, 1.2, 1.3]
    assert [ring.frequency(4, point) for point in points] == pytest.approx(list(ring.frequency(4, points)))
