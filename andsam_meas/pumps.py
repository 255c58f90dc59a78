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


def figures(records):
    groups = {}
    for record in records:
        groups.setdefault((record["code"], record["vctrl"]), []).append(record)
    result, multiplications, slopes = {}, [], {}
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
    result["c1_mult_min"] = min(multiplications)
    result["c1_mult_max"] = max(multiplications)

    # kt is charge a reference cycle per second of tap offset, which the sampler's rc sets whatever the ring's band
    # cp2 is signed against cp1, so a cp2 that works against cp1 reads negative
    for code, levels in sorted(slopes.items()):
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
    return figures(read(text, "pumps", ("code", "vctrl", "offset_ps", "q1", "q2")))


if __name__ == "__main__":
    sys.exit(main(compute))
