"""C1 multiplication from the charges that the two sub-sampling pumps deliver, against the tap's timing offset."""

import sys

import numpy as np

from .records import BadInput, main, read


def slope(offsets, charges):
    """Least-squares slope of charge against offset, in C/s."""
    if len(set(offsets)) < 2:
        raise BadInput("a slope needs two or more distinct offsets")
    return float(np.polyfit(np.asarray(offsets) * 1e-12, np.asarray(charges), 1)[0])


def figures(records):
    groups = {}
    for record in records:
        groups.setdefault((record["code"], record["vctrl"]), []).append(record)
    result, multiplications, gains = {}, [], []
    for (code, vctrl), points in sorted(groups.items()):
        offsets = [point["offset_ps"] for point in points]
        into_vctrl = slope(offsets, [point["q1"] for point in points])
        out_of_x = slope(offsets, [point["q2"] for point in points])
        if into_vctrl == 0 or into_vctrl == out_of_x:
            raise BadInput(f"code {code:g}, vctrl {vctrl:g}: CP1's slope is {into_vctrl:g} and CP2's {out_of_x:g}, so no multiplication")
        # a net slope of opposite sign to CP1's means CP2 outweighs it: the filter's zero is lost
        multiplications.append(into_vctrl / (into_vctrl - out_of_x))
        gains.append((code, abs(into_vctrl)))
    result["c1_mult_min"] = min(multiplications)
    result["c1_mult_max"] = max(multiplications)
    # one reference period of charge per second of tap offset, per radian of a 1.0 GHz ring
    for code in sorted({code for code, _ in gains}):
        rate = min(gain for each, gain in gains if each == code)
        result[f"kss_code{code:g}_ua_per_rad"] = rate / (2 * np.pi * 1e9) / 25e-9 * 1e6
    return result


def compute(text):
    return figures(read(text, "pumps", ("code", "vctrl", "offset_ps", "q1", "q2")))


if __name__ == "__main__":
    sys.exit(main(compute))
