import numpy as np
import pytest

from andsam_meas import timing


def square(frequency, stop, step=5e-12, delay=0.0, wobble=0.0, offset=40e6):
    """A 0 to 1.8 V clock whose edges move by wobble*cos(2*pi*offset*t)."""
    time = np.arange(0, stop, step)
    phase = frequency * (time - delay - wobble * np.cos(2 * np.pi * offset * time))
    return time, 0.9 + 0.9 * np.tanh(8 * np.sin(2 * np.pi * phase))


def test_rising_and_falling_edges_of_a_sine():
    time = np.linspace(0, 10e-9, 20001)
    value = np.sin(2 * np.pi * 1e9 * time)
    rising = timing.crossings(time, value, 0.0)
    falling = timing.crossings(time, value, 0.0, rising=False)
    assert rising[:3] == pytest.approx([1e-9, 2e-9, 3e-9], abs=1e-14)
    assert falling[:3] == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9], abs=1e-14)


def test_frequency_error_of_a_known_offset():
    time, value = square(1.0001e9, 200e-9)
    edges = timing.crossings(time, value, 0.9)
    assert timing.frequency_error_ppm(edges, 1e9) == pytest.approx(100, abs=1)
    assert timing.frequency_error_ppm(edges, 1.0002e9) == pytest.approx(-100, abs=1)


def test_spur_of_a_known_timing_wobble():
    # 2 ps of sinusoidal timing error on 1 GHz: 20*log10(pi*1e9*2e-12) = -44.03 dBc
    time, value = square(1e9, 400e-9, step=2e-12, wobble=2e-12)
    edges = timing.crossings(time, value, 0.9)
    assert timing.spur_dbc(edges, 40e6) == pytest.approx(-44.03, abs=0.3)
    time, value = square(1e9, 400e-9, step=2e-12, wobble=4e-12)
    assert timing.spur_dbc(timing.crossings(time, value, 0.9), 40e6) == pytest.approx(-38.01, abs=0.3)


def test_spur_ignores_a_frequency_offset_and_another_rate():
    time, value = square(1.0003e9, 400e-9, step=2e-12, wobble=2e-12, offset=13e6)
    assert timing.spur_dbc(timing.crossings(time, value, 0.9), 40e6) < -70


def test_pulses_count_and_a_pulse_high_at_the_start():
    time = np.linspace(0, 100e-9, 100001)
    value = np.where((time % 25e-9) < 1e-9, 1.8, 0.0)
    assert timing.pulses(time, value, 0.9, 10e-9, 90e-9) == 3
    assert timing.pulses(time, value, 0.9, 50.5e-9, 90e-9) == 2
    assert timing.pulses(time, value, 0.9, 60e-9, 74e-9) == 0


def test_power_sign_and_size():
    time = np.linspace(0, 1e-6, 1001)
    current = np.full_like(time, -1e-3)
    assert timing.power_mw(time, current, 1.8, 0.2e-6, 0.8e-6) == pytest.approx(1.8)
    ramp = -np.linspace(0, 2e-3, 1001)
    assert timing.power_mw(time, ramp, 1.0, 0.0, 1e-6) == pytest.approx(1.0)
    assert timing.power_mw(time, ramp, 1.0, 0.5e-6, 1e-6) == pytest.approx(1.5)


@pytest.mark.parametrize("time, value", [
    ([0, 1e-9, 1e-9], [0, 1, 0]),
    ([0, 1e-9, 2e-9], [0, np.nan, 0]),
    ([0, 1e-9], [0, 1, 2]),
    ([0], [0]),
])
def test_garbled_waveforms_fail(time, value):
    with pytest.raises(timing.BadWave):
        timing.crossings(time, value, 0.5)


def test_too_few_edges_fail():
    with pytest.raises(timing.BadWave):
        timing.period([1e-9, 2e-9])
    with pytest.raises(timing.BadWave):
        timing.spur_dbc(np.arange(20) * 1e-9, 40e6)
    with pytest.raises(timing.BadWave):
        timing.average([0, 1e-9], [0, 1], 0, 2e-9)
