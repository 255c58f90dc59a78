"""Ring tables of the logic bench, one JSON a corner, from the ring bench's tagged lines."""

import argparse
import datetime
import pathlib
import shlex
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.ring import RingTable  # noqa: E402

CONFIG = "signoff/andsam.toml"
LIMITS = ROOT / "signoff/andsam.limits.toml"
GENERATOR = "tests/cases/ring_cases.py"


def corner_vdd(name):
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        raise SystemExit(f"corner {name} is not in {LIMITS.name}")
    return float(corners[name]["vdd"])


def convert(corner, out, command):
    log = out / "spec" / "ring" / corner / "run.log"
    if not log.is_file():
        raise SystemExit(f"{log} is missing: the ring run did not finish")
    ring = RingTable.from_log(log.read_text(), vmid=corner_vdd(corner) / 2)
    made = datetime.datetime.fromtimestamp(log.stat().st_mtime, datetime.timezone.utc)
    text = ring.to_json(generator=GENERATOR, run=command, corner=corner,
                        date=made.strftime("%Y-%m-%d %H:%M UTC"), source="schematic")
    target = ROOT / "tests" / "cases" / f"ring_{corner}.json"
    target.write_text(text + "\n")
    print(f"{target.relative_to(ROOT)}: {len(ring.vtunes)} bands from {log}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=["tt", "ss", "ff"])
    parser.add_argument("--runs", default="build/cases", help="folder that holds the ring runs, ring_CORNER each")
    parser.add_argument("--reuse", action="store_true", help="convert a finished run instead of running it again")
    args = parser.parse_args()

    # one corner at a time, because each run holds a core for about five minutes
    for corner in args.corners:
        out = pathlib.Path(args.runs).resolve() / f"ring_{corner}"
        command = ["signoff", "sim", CONFIG, "ring", "--corner", corner, "--out", str(out)]
        if not (args.reuse and (out / "spec" / "ring" / corner / "run.log").is_file()):
            subprocess.run(command, cwd=ROOT, check=True)
        convert(corner, out, shlex.join(command))


if __name__ == "__main__":
    main()
