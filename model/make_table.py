"""make table: the model bench's measurements at tt, ss and ff, then one pump table fitted to all three."""

import json
import subprocess
import sys
from datetime import date
from pathlib import Path

from . import blocks, measure, table
from .ring import RingTable

CORNERS = ("tt", "ss", "ff")
OUT = Path("build/table")


def start(corner):
    folder = OUT / corner
    command = ["signoff", "sim", "signoff/andsam.toml", "model", "--corner", corner, "--out", str(folder)]
    return subprocess.Popen(command, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)


def measured(corner):
    """The model bench's measurements at a corner, kept even where its evaluation failed."""
    folder = OUT / corner
    path = folder / "spec" / "model" / corner / "measured.json"
    if not path.is_file():
        raise SystemExit(f"error: the model bench at {corner} wrote no measurements; see {folder}")
    return json.loads(path.read_text())


def main():
    for run in [start(corner) for corner in CORNERS]:
        run.wait()
    corners = []
    for corner in CORNERS:
        data = measured(corner)
        ring = RingTable([tuple(point) for point in data["ring"]["points"]], data["ring"]["vmid"])
        pumps = {modulus: blocks.pumps_for(data, modulus) for modulus in blocks.MODULI}
        corners.append((ring, measure.make_filter(data["filter"], data["ring_input"]), pumps))
    codes, report = table.fit(corners)
    for band, code, worst in report:
        print(f"band {band:2d}: code {code}, bandwidth within {worst:.2f} times of 2 MHz at every corner")
    source = f"the model bench's measurements at {', '.join(CORNERS)} (signoff sim, {date.today().isoformat()})"
    table.write(codes, table.PACKAGE, source)
    print(f"wrote {table.PACKAGE}")


if __name__ == "__main__":
    sys.exit(main())
