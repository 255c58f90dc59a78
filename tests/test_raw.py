import subprocess

import numpy as np
import pytest

from andsam_meas import raw


def test_round_trip(tmp_path):
    path = tmp_path / "a.raw"
    raw.write(path, {"time": [0, 1e-9, 2e-9], "v(a)": [0.1, 0.5, 1.7], "i(vdd)": [-1e-3, -2e-3, -3e-3]})
    vectors = raw.read(path)
    assert list(vectors) == ["time", "v(a)", "i(vdd)"]
    assert vectors["v(a)"] == pytest.approx([0.1, 0.5, 1.7])
    assert vectors["i(vdd)"][2] == pytest.approx(-3e-3)


def test_cut_off_and_text_files_fail(tmp_path):
    path = tmp_path / "a.raw"
    raw.write(path, {"time": np.arange(10.0), "v(a)": np.arange(10.0)})
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(raw.BadRaw):
        raw.read(path)
    path.write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(raw.BadRaw):
        raw.read(path)


def test_ngspice_writes_what_is_read(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("rc\nv1 a 0 pulse(0 1.5 0 1p 1p 1 2)\nr1 a b 1k\nc1 b 0 1p\n.control\nset filetype=binary\ntran 10p 5n\n"
                    "write rc.raw v(a) v(b)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    vectors = raw.read(tmp_path / "rc.raw")
    assert vectors["v(a)"][-1] == pytest.approx(1.5)
    # one time constant is 1 ns
    assert np.interp(1e-9, vectors["time"], vectors["v(b)"]) == pytest.approx(1.5 * (1 - np.exp(-1)), rel=0.02)
