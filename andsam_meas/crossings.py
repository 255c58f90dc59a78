"""One table of the crossing runs: every row that each `signoff sim` printed, by bench and crossing."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROW = re.compile(r"^row (?P<name>[\w.+-]+), (?P<status>[^:]+): (?P<rest>.*)$")
FIGURE = re.compile(r"^(?P<value>\S+)(?P<unit>[^(]*)\((?P<limit>[^)]*)\)")
EXIT = re.compile(r"^exit (?P<code>-?\d+)$")
FIGURE_LIST = re.compile(r"^[\w.+-]+=")


@dataclass
class Row:
    name: str
    status: str
    value: str = ""
    unit: str = ""
    limit: str = ""
    fault: str = ""

    @property
    def verdict(self):
        return self.status.split()[0] if self.value else "failed"


@dataclass
class Run:
    bench: str
    corner: str
    rows: list = field(default_factory=list)
    faults: list = field(default_factory=list)

    @property
    def failed(self):
        return bool(self.faults) or any(row.verdict == "failed" for row in self.rows)


def parse_row(match):
    rest = match["rest"].strip()
    figure = FIGURE.match(rest)
    if match["status"] == "not measured" or not figure:
        return Row(match["name"], match["status"], fault=rest)
    return Row(match["name"], match["status"], figure["value"], figure["unit"].strip(), figure["limit"].strip())


def read_run(path, bench, corner):
    run = Run(bench, corner)
    if not path.is_file():
        run.faults.append("no log: the run did not take place")
        return run
    lines = path.read_text(errors="replace").splitlines()
    code = None
    for line in lines:
        if match := ROW.match(line):
            run.rows.append(parse_row(match))
        elif match := EXIT.match(line.strip()):
            code = int(match["code"])

    # a bench's own summary line carries the simulator's complaint when a run is voided
    said = [line for line in lines if line.startswith(("SIGNOFF ERROR", "error", "Traceback"))]
    for line in lines:
        label, _, summary = line.partition(": ")
        if label.split()[:2] == [bench, corner] and summary and not FIGURE_LIST.match(summary):
            said.append(summary)
    if code is None:
        run.faults.append("the log has no exit status: the run did not finish")
    elif code != 0 and all(row.verdict == "met" for row in run.rows):
        run.faults.append(f"exit status {code} with every printed row met")
    if not run.rows:
        run.faults.append("no row was printed")
    run.faults += said
    return run


def cell(run, name):
    row = next((row for row in run.rows if row.name == name), None) if run else None
    if row is None:
        return "failed" if run is None or run.failed else "no row"
    if not row.value:
        return "failed"
    return f"{row.value} {row.unit}".strip() + f", {row.verdict}"


def table(runs, corners):
    lines = ["| bench | row | limit | " + " | ".join(corners) + " |", "|---" * (3 + len(corners)) + "|"]
    for bench in dict.fromkeys(run.bench for run in runs):
        found = {run.corner: run for run in runs if run.bench == bench}
        names = list(dict.fromkeys(row.name for run in found.values() for row in run.rows))
        for name in names:
            limit = next((row.limit for run in found.values() for row in run.rows if row.name == name and row.limit), "")
            lines.append(f"| {bench} | {name} | {limit} | " + " | ".join(cell(found.get(corner), name) for corner in corners) + " |")
        if not names:
            lines.append(f"| {bench} | | | " + " | ".join("failed" for _ in corners) + " |")
    return "\n".join(lines)


def failures(runs):
    lines = []
    for run in runs:
        for row in run.rows:
            if row.verdict == "failed":
                lines.append(f"- {run.bench} at {run.corner}, row {row.name}: {row.fault}")
            elif row.verdict == "missed":
                lines.append(f"- {run.bench} at {run.corner}, row {row.name} missed: {row.value} {row.unit} ({row.limit})")
        lines += [f"- {run.bench} at {run.corner}: {fault}" for fault in dict.fromkeys(run.faults)]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="holds BENCH_CORNER.log for every pair")
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    args = parser.parse_args(argv)

    runs = [read_run(args.folder / f"{bench}_{corner}.log", bench, corner) for bench in args.benches for corner in args.corners]
    print(table(runs, args.corners))
    problems = failures(runs)
    print()
    print("\n".join(problems) if problems else "Every row was met.")
    return int(bool(problems))


if __name__ == "__main__":
    sys.exit(main())
