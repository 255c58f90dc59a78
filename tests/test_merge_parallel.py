import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import merge_parallel  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "merge_parallel.py"


def devices(lines):
    return [line.split() for line in lines if line.startswith(("X", "x"))]


def params(fields):
    return dict(field.split("=") for field in fields[6:])


def test_fingers_with_alternating_diffusion_sum_each_node():
    text = """.subckt pair a g b vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=4.58 w=1 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.87 ps=6.58 w=1 l=0.15
C0 a vss 1.5f
.ends pair"""
    lines, before, after = merge_parallel.merge(text)
    assert (before, after) == (2, 1)
    (device,) = devices(lines)
    assert device[1:6] == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    values = params(device)
    # node a: 0.29 + 0.87, node b: 0.58 + 0.58, each over two devices
    assert float(values["ad"]) == pytest.approx(0.58)
    assert float(values["as"]) == pytest.approx(0.58)
    assert float(values["pd"]) == pytest.approx((2.58 + 6.58) / 2)
    assert float(values["ps"]) == pytest.approx((4.58 + 4.58) / 2)
    assert values["m"] == values["mult"] == "2"
    assert "C0 a vss 1.5f" in lines and lines[0].startswith(".subckt") and lines[-1].startswith(".ends")


def test_other_sizes_gates_and_kinds_stay_apart():
    text = """X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.15
X2 a h b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X3 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X4 a g c vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15"""
    lines, before, after = merge_parallel.merge(text)
    assert (before, after) == (5, 5)
    assert all("m=" not in line for line in lines)


def test_shorted_dummies_go_and_a_capacitor_device_keeps_its_area():
    text = """X0 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=142.9 ps=1.06116k w=4 l=4
X1 vss top vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=10 l=10
X2 vss top vss vss sky130_fd_pr__nfet_01v8 ad=5 pd=6 as=7 ps=8 w=10 l=10
X3 vss top vss vss sky130_fd_pr__nfet_01v8 ad=9 pd=10 as=11 ps=12 w=10 l=10"""
    lines, before, after = merge_parallel.merge(text)
    assert (before, after) == (4, 1)
    (device,) = devices(lines)
    values = params(device)
    # 36 um2 and 42 um of diffusion on vss, over three devices and both sides
    assert float(values["ad"]) == pytest.approx(6.0) and float(values["as"]) == pytest.approx(6.0)
    assert float(values["pd"]) == pytest.approx(7.0) and float(values["ps"]) == pytest.approx(7.0)
    assert values["m"] == "3"


def test_suffixes_and_continuations_are_read():
    text = """X0 a g b vss sky130_fd_pr__pfet_01v8 ad=1.5p pd=2u
+ as=0.5 ps=1k w=1 l=0.15
X1 a g b vss sky130_fd_pr__pfet_01v8 ad=0.5 pd=2 as=0.5 ps=1000 w=1 l=0.15"""
    lines, _, after = merge_parallel.merge(text)
    assert after == 1
    values = params(devices(lines)[0])
    assert float(values["ad"]) == pytest.approx((1.5e-12 + 0.5) / 2)
    assert float(values["ps"]) == pytest.approx(1000.0)


@pytest.mark.parametrize("text", [
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 w=1 l=0.15",
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15 m=2",
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=oops ps=2.58 w=1 l=0.15",
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd pd=2.58 as=0.29 ps=2.58 w=1 l=0.15",
    "+ w=1 l=0.15",
])
def test_garbled_transistors_fail(text):
    with pytest.raises(merge_parallel.BadNetlist):
        merge_parallel.merge(text)


def test_missing_or_empty_input_fails(tmp_path):
    missing = subprocess.run([sys.executable, SCRIPT, tmp_path / "none.spice", tmp_path / "out.spice"],
                             capture_output=True, text=True)
    assert missing.returncode == 1 and "error" in missing.stderr
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt sspd a b\nC0 a b 1f\n.ends sspd\n")
    result = subprocess.run([sys.executable, SCRIPT, empty, tmp_path / "out.spice"], capture_output=True, text=True)
    assert result.returncode == 1 and "no transistor" in result.stderr
    assert not (tmp_path / "out.spice").exists()
