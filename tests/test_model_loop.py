import numpy as np
import pytest

from model import loop
from model.filter import Filter

FILTER = Filter(3300, 36e-12, 1.35e-12, 1100, 0.33e-12)


def test_pump_sees_c1_multiplied():
    # far below the zero only a third of the pumped charge stays in the filter
    s = 2j * np.pi * 1e3
    total = 3 * (36e-12 + 1.35e-12 + 0.33e-12)
    assert FILTER.pump(s, 2 / 3)[0].imag == pytest.approx((1 / (s * total)).imag, rel=1e-3)
    assert FILTER.pump(s, 0.0)[0].imag == pytest.approx((1 / (s * (36e-12 + 1.68e-12))).imag, rel=1e-3)
    # between the zero and the poles it is R1
    assert abs(FILTER.pump(2j * np.pi * 5e6, 2 / 3)[0]) == pytest.approx(3300, rel=0.1)
    assert FILTER.zero_hz(2 / 3) == pytest.approx(1 / (2 * np.pi * 3300 * 108e-12))


def test_crossover_follows_gain_r1_and_kvco():
    # above the zero |G| = k/T * R1 * (Kvco/f) / w, so the crossover is k R1 (Kvco/f) / (2 pi T)
    sub = loop.sub_sampling(FILTER, 188e-6, 2 / 3, 0.5, 25e-9, 4e-9)
    expected = 188e-6 * 3300 * 0.5 / (2 * np.pi * 25e-9)
    assert sub.crossover_hz() == pytest.approx(expected, rel=0.1)
    double = loop.sub_sampling(FILTER, 2 * 188e-6, 2 / 3, 0.5, 25e-9, 4e-9)
    assert double.crossover_hz() / sub.crossover_hz() == pytest.approx(2, rel=0.1)
    # more delay, less margin; a lost multiplication moves the zero up and the margin down
    assert loop.sub_sampling(FILTER, 188e-6, 2 / 3, 0.5, 25e-9, 20e-9).phase_margin_deg() < sub.phase_margin_deg()
    assert loop.sub_sampling(FILTER, 188e-6, 0.0, 0.5, 25e-9, 4e-9).phase_margin_deg() < sub.phase_margin_deg() - 10


def test_sampled_loop_agrees_at_low_bandwidth():
    slow = loop.sub_sampling(FILTER, 60e-6, 2 / 3, 0.5, 25e-9, 4e-9)
    crossover, margin = slow.discrete_margin()
    assert crossover == pytest.approx(slow.crossover_hz(), rel=0.05)
    # the continuous loop carries the sampling's tref/2 on top, so it is the more cautious of the two
    assert slow.phase_margin_deg() < margin < slow.phase_margin_deg() + 10


def test_no_crossover_is_an_error():
    with pytest.raises(loop.NoCrossover):
        loop.sub_sampling(FILTER, 1e-12, 2 / 3, 0.5, 25e-9, 4e-9).crossover_hz()
