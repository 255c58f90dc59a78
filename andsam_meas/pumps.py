"""C1 multiplication and sub-sampling gain from the charges that the two pumps deliver against the tap's timing offset."""

import sys

import numpy as np

from .records import BadInput, main, read

EQUAL_SLOPES = 1e-6


def slope(offsets, charges):
    """Least-squares slope of charge against offset, in C/s."""
    if len(set(offsets)) < 2:
        raise BadInput("a slope needs two or more distinct offsets")
    return float(np.polyfit(np.asarray(offsets) * 1e-12, np.asarray(charges), 1)[0])


def figures(records, balances=None):
    """balances, where the deck prints them, say for each code and level whether CP1 less CP2 crosses zero over the
    ring period; the multiplication is read only where every one does, since a level without a balance point has no
    lock point and no multiplication."""
    groups = {}
    for record in records:
        groups.setdefault((record["code"], record["vctrl"]), []).append(record)
    result, multiplications, slopes = {}, [], {}
    unbalanced = 0
    if balances is not None:
        said = {}
        for record in balances:
            key = (record["code"], record["vctrl"])
            if key in said:
                raise BadInput(f"code {key[0]:g}, vctrl {key[1]:g}: two balance lines")
            if record["balanced"] not in (0, 1):
                raise BadInput(f"code {key[0]:g}, vctrl {key[1]:g}: balanced is {record['balanced']:g}, not 0 or 1")
            said[key] = record["balanced"]
        if extra := sorted(set(groups) - {key for key, value in said.items() if value == 1}):
            raise BadInput(f"charges printed for code {extra[0][0]:g}, vctrl {extra[0][1]:g}, which has no balance point")
        unbalanced = sum(1 for value in said.values() if value == 0)
        for key, value in said.items():
            if value == 1 and key not in groups:
                raise BadInput(f"code {key[0]:g}, vctrl {key[1]:g} balances but its charges are missing")
        for (code, vctrl), points in groups.items():
            # the two points must lie either side of the balance, net charge into C1 rising through zero
            ordered = sorted(points, key=lambda point: point["offset_ps"])
            nets = [point["q1"] - point["q2"] for point in ordered]
            if not (nets[0] < 0 <= nets[-1]):
                raise BadInput(f"code {code:g}, vctrl {vctrl:g}: the points do not straddle a rising zero of CP1 less CP2")
        result["no_balance"] = unbalanced
    for (code, vctrl), points in sorted(groups.items()):
        offsets = [point["offset_ps"] for point in points]
        into_vctrl = slope(offsets, [point["q1"] for point in points])
        out_of_x = slope(offsets, [point["q2"] for point in points])
        # equal slopes from one fit can differ in the last bits between numpy builds, so compare them relatively
        if into_vctrl == 0 or abs(into_vctrl - out_of_x) <= EQUAL_SLOPES * abs(into_vctrl):
            raise BadInput(f"code {code:g}, vctrl {vctrl:g}: CP1's slope is {into_vctrl:g} and CP2's {out_of_x:g}, so no multiplication")
        # a net slope of opposite sign to CP1's means CP2 outweighs it: the filter's zero is lost
        multiplications.append(into_vctrl / (into_vctrl - out_of_x))
        slopes.setdefault(code, []).append((vctrl, into_vctrl, out_of_x))
    if unbalanced == 0:
        result["c1_mult_min"] = min(multiplications)
        result["c1_mult_max"] = max(multiplications)

    # kt is charge a reference cycle per second of tap offset, which the sampler's rc sets whatever the ring's band
    # cp2 is signed against cp1, so a cp2 that works against cp1 reads negative
    for code, levels in sorted(slopes.items()):
        if unbalanced:
            continue
        if len(levels) % 2 == 0:
            raise BadInput(f"code {code:g} needs an odd number of vctrl levels, so that one is the middle")
        _, into_vctrl, out_of_x = sorted(levels)[len(levels) // 2]
        kt1 = abs(into_vctrl)
        kt2 = out_of_x * np.sign(into_vctrl)
        result[f"kt1_code{code:g}_ua"] = kt1 * 1e6
        result[f"kt2_code{code:g}_ua"] = kt2 * 1e6
        result[f"cp2_ratio_code{code:g}"] = kt2 / kt1
    return result


def compute(text):
    balances = None
    if any(line.startswith("pumps_balance:") for line in text.splitlines()):
        balances = read(text, "pumps_balance", ("code", "vctrl", "balanced"))
    records = []
    if balances is None or any(record["balanced"] == 1 for record in balances):
        records = read(text, "pumps", ("code", "vctrl", "offset_ps", "q1", "q2"))
    elif any(line.startswith("pumps:") for line in text.splitlines()):
        raise BadInput("charges are printed, but no level balances")
    return figures(records, balances)


if __name__ == "__main__":
    sys.exit(main(compute))
