"""make table: the model bench's measurements at tt, ss and ff, then one pump table fitted to all three."""

import json
import subprocess
import sys
from datetime import date
from pathlib import Path

from . import measure, table
from .ring import RingTable

CORNERS = ("tt", "ss", "ff")
OUT = Path("build/table")


def measured(corner):
    """Run the model bench at a corner; its measurements are kept even where the evaluation fails."""
    folder = OUT / corner
    command = ["signoff", "sim", "signoff/andsam.toml", "model", "--corner", corner, "--out", str(folder)]
    subprocess.run(command, capture_output=True, text=True)
    path = folder / "spec" / "model" / corner / "measured.json"
    if not path.is_file():
        raise SystemExit(f"error: the model bench at {corner} wrote no measurements; see {folder}")
    return json.loads(path.read_text())


def main():
    corners = []
    for corner in CORNERS:
        data = measured(corner)
        ring = RingTable([tuple(point) for point in data["ring"]["points"]], data["ring"]["vmid"])
        corners.append((ring, measure.make_filter(data["filter"], data["ring_input"]), data["pumps"]))
    codes, report = table.fit(corners)
    for band, code, worst in report:
        print(f"band {band:2d}: code {code}, bandwidth within {worst:.2f} times of 2 MHz at every corner")
    source = f"the model bench's measurements at {', '.join(CORNERS)} (signoff sim, {date.today().isoformat()})"
    table.write(codes, table.PACKAGE, source)
    print(f"wrote {table.PACKAGE}")


if __name__ == "__main__":
    sys.exit(main())
