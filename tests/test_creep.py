import numpy as np
import pytest

from andsam_meas import creep, timing
from andsam_meas.records import BadInput

VDD = 1.8


def chirp(start_hz, ppm_per_us, stop=2.0e-6, step=10e-12):
    # square-ish wave whose frequency rises linearly by ppm_per_us
    time = np.arange(0, stop + step, step)
    frequency = start_hz * (1 + 1e-6 * ppm_per_us * time / 1e-6)
    phase = np.cumsum(frequency) * step
    return time, VDD / 2 * (1 + np.tanh(4 * np.sin(2 * np.pi * phase)))


def test_known_creep_and_plate_rise():
    time, out = chirp(1.0e9, 100.0)
    plates = {"bank0": 0.3 + 0.05 * time / 1e-6, "bank1": np.full_like(time, 0.9)}
    result = creep.figures(time, out, plates, VDD)
    # windows centred at 0.25 and 1.75 us: 150 ppm apart
    assert result["first_mhz"] == pytest.approx(1000.025, abs=0.01)
    assert result["creep_ppm"] == pytest.approx(150.0, abs=3.0)
    assert result["bank0_rise_mv"] == pytest.approx(80.0, abs=0.5)
    assert result["bank1_rise_mv"] == pytest.approx(0.0, abs=1e-9)


def test_falling_frequency_reads_negative():
    time, out = chirp(0.8e9, -200.0)
    assert creep.figures(time, out, {}, VDD)["creep_ppm"] == pytest.approx(-300.0, abs=3.0)


def test_short_dead_or_garbled_runs_fail():
    time, out = chirp(1.0e9, 0.0, stop=1.0e-6)
    with pytest.raises(BadInput):
        creep.figures(time, out, {}, VDD)
    time, out = chirp(1.0e9, 0.0)
    with pytest.raises(BadInput):
        creep.figures(time, np.zeros_like(out), {}, VDD)
    with pytest.raises(timing.BadWave):
        creep.figures(time, out[:-1], {}, VDD)
    with pytest.raises(BadInput):
        creep.deck("", "cells.spice", VDD, 16, 0.9)


def test_switched_bit_steps_its_pin_only():
    text = creep.deck("* header", "cells.spice", VDD, 11, 0.9, switch=2)
    assert "vband2 band2 0 pwl(0 0.0 5e-08 0.0 " in text
    assert "vband3 band3 0 1.8" in text
    assert "vband0 band0 0 1.8" in text


def test_missing_deck_fails(tmp_path):
    assert creep.main([str(tmp_path / "run.sp"), "--band", "3", "--vtune", "0.9", "--out", str(tmp_path)]) == 1
