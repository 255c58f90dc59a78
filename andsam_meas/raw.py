"""ngspice's binary raw files (real data, one plot)."""

import numpy as np


class BadRaw(Exception):
    pass


def read(path):
    """{vector name in lower case: array} of the file's first plot."""
    data = open(path, "rb").read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BadRaw(f"{path} has no 'Binary:' section; write it with 'set filetype=binary'")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    for number, line in enumerate(header):
        if line.startswith("Variables:"):
            names = [row.split()[1].lower() for row in header[number + 1:] if row.strip()]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BadRaw(f"{path} does not give its numbers of variables and points") from None
    if "complex" in fields.get("Flags", ""):
        raise BadRaw(f"{path} holds complex data; only real plots are read")
    if len(names) != count:
        raise BadRaw(f"{path} names {len(names)} variables and says it has {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < count * points * 8:
        raise BadRaw(f"{path} is cut off: {len(body)} bytes for {points} points of {count} variables")
    table = np.frombuffer(body[:count * points * 8], dtype="<f8").reshape(points, count)
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def write(path, vectors):
    """A raw file in ngspice's layout, for tests."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{number}\t{name}\t{'time' if number == 0 else 'voltage'}" for number, name in enumerate(names)]
    table = np.column_stack([np.asarray(vectors[name], "<f8") for name in names])
    with open(path, "wb") as stream:
        stream.write(("\n".join(lines) + "\nBinary:\n").encode())
        stream.write(table.astype("<f8").tobytes())
