import pytest

from model import search
from model.ring import RingTable
from tb import loop_model


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_model_search_agrees_with_the_logic_bench(corner):
    # the logic bench predicts the RTL's search on its own; the model's search must pick the same band
    ring = RingTable.from_json(f"tests/cases/ring_{corner}.json")
    for modulus in (20, 25):
        for offset in range(64):
            scaled = ring.scaled(1.04 ** (offset / 64))
            assert search.search(scaled, modulus, 25e-9)[0] == loop_model.search_band(scaled, modulus * 40e6)
