"""Tagged result lines that the block benches print, such as 'ring: band 7 vtune 0.75 freq 9.87e+08'."""

import math
import os
import re
import sys
from pathlib import Path


class BadInput(Exception):
    pass


NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


def read(text, tag, fields):
    """Every line that starts with 'tag:' as a dict of floats. fields names the keys each line must carry."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(tag + ":"):
            continue
        words = line[len(tag) + 1:].split()
        if len(words) % 2:
            raise BadInput(f"line {number}: '{line.strip()}' is not a list of name value pairs")
        record = {}
        for name, value in zip(words[::2], words[1::2]):
            if name in ("dir",):
                record[name] = value
                continue
            if not NUMBER.match(value) or not math.isfinite(float(value)):
                raise BadInput(f"line {number}: {name} = {value!r} is not a finite number")
            record[name] = float(value)
        if missing := [name for name in fields if name not in record]:
            raise BadInput(f"line {number}: '{line.strip()}' lacks {', '.join(missing)}")
        found.append(record)
    if not found:
        raise BadInput(f"no '{tag}:' line was found")
    return found


def log_text(argv):
    """The log named on the command line, or run.log in $SIGNOFF_DIR."""
    if len(argv) > 1:
        path = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        raise BadInput("give the bench's log, or run under signoff with SIGNOFF_DIR set")
    if not path.is_file():
        raise BadInput(f"{path} does not exist")
    return path.read_text(errors="replace")


def main(compute, argv=None, notes=None):
    """Run a post script: print its figures as 'name = number', or say why not and exit 1. notes maps a figure's
    name to a line that is printed before it."""
    argv = sys.argv if argv is None else argv
    try:
        figures = compute(log_text(argv))
    except BadInput as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if notes and name in notes:
            print(notes[name])
        print(f"{name} = {value:.6g}")
    return 0
