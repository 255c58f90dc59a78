"""The helper pump pair's net charge into C1 over the control window, its multiplication of C1 on short pulses and hp1's current."""

import math
import sys

import numpy as np

from .records import BadInput, main, read

SHORT_WIDTHS = {"150": 150e-12, "300": 300e-12}

# the 60 ps pulse is left out of the current: it sits at the drivers' least pulse (51 ps at the helper's input
# at ss) and loses part of its charge there, which would steepen the slope by a fifth at ss
CURRENT_WIDTHS = (100e-12, 300e-12)

NOTES = {
    "current_up_ua": "helper current up, three units into vctrl at mid-window: slope of charge against input width "
                     "over the 100 to 300 ps pulses, in uA",
    "current_dn_ua": "helper current dn, three units out of vctrl at mid-window: slope of charge against input width "
                     "over the 100 to 300 ps pulses, in uA",
}


def figures(records):
    result, shares = {}, []
    for direction in ("up", "dn"):
        points = sorted((record["vctrl"], record["net"]) for record in records if record.get("dir") == direction)
        if len(points) < 3:
            raise BadInput(f"direction {direction} needs three or more vctrl levels")
        levels = sorted({vctrl for vctrl, _ in points})
        if len(levels) != len(points) or len(levels) % 2 == 0:
            raise BadInput(f"direction {direction} needs an odd number of distinct vctrl levels, so that one is the middle")
        middle = points[len(points) // 2][1]
        if middle <= 0:
            raise BadInput(f"the mid-window net charge of {direction} pulses is {middle:g}: the pair pumps the wrong way")
        share = min(net for _, net in points) / middle
        result[f"charge_ratio_{direction}"] = share
        result[f"net_mid_{direction}_pc"] = middle * 1e12
        shares.append(share)
    result["charge_ratio_min"] = min(shares)
    return result


def pulse(records, direction, width):
    """The one record of a direction at a width, matched to 1 %."""
    found = [record for record in records
             if record.get("dir") == direction and math.isclose(record["width"], width, rel_tol=0.01)]
    if len(found) != 1:
        raise BadInput(f"{len(found)} helper_width lines for {direction} pulses of {width * 1e12:g} ps, not one")
    return found[0]


def multiplication(record):
    """C1 as the helper sees it: the charge into vctrl over the net charge left on C1."""
    into_vctrl, net = record["q1"], record["q1"] - record["q2"]
    name = f"{record['dir']} pulse of {record['width'] * 1e12:g} ps"
    if into_vctrl <= 0:
        raise BadInput(f"the {name} put {into_vctrl:g} C into vctrl, so it has no multiplication")
    if net == 0:
        raise BadInput(f"the {name} left no net charge on C1")
    # a negative net charge gives a negative multiplication, which fails any window
    return into_vctrl / net


def current(records, direction):
    """Current of a side's three hp1 units, in A: the least-squares slope of q1 against the input's width."""
    rows = sorted((record["width"], record["input"], record["q1"]) for record in records
                  if record["dir"] == direction
                  and CURRENT_WIDTHS[0] * 0.99 <= record["width"] <= CURRENT_WIDTHS[1] * 1.01)
    nominal = [row[0] for row in rows]
    if any(math.isclose(first, second, rel_tol=0.01) for first, second in zip(nominal, nominal[1:])):
        raise BadInput(f"two helper_width lines for {direction} pulses of one width")
    inputs = [row[1] for row in rows]
    if len(rows) < 2 or max(inputs) - min(inputs) < 1e-12:
        raise BadInput(f"the {direction} pulses of 100 to 300 ps give {len(rows)} input widths, "
                       "and the current needs two or more that differ")
    return float(np.polyfit(inputs, [row[2] for row in rows], 1)[0])


def width_figures(records):
    if any(record.get("dir") not in ("up", "dn") for record in records):
        raise BadInput("every helper_width line needs dir up or dir dn")
    result, short = {}, []
    for label, width in SHORT_WIDTHS.items():
        for direction in ("up", "dn"):
            value = multiplication(pulse(records, direction, width))
            result[f"mult_{label}_{direction}"] = value
            short.append(value)
    result["mult_short_min"] = min(short)
    result["mult_short_max"] = max(short)
    result["charge_updn_150"] = pulse(records, "up", 150e-12)["q1"] / pulse(records, "dn", 150e-12)["q1"]
    for direction in ("up", "dn"):
        result[f"current_{direction}_ua"] = current(records, direction) * 1e6
    return result


def compute(text):
    result = figures(read(text, "helper", ("dir", "vctrl", "net")))
    result.update(width_figures(read(text, "helper_width", ("dir", "width", "input", "q1", "q2"))))
    return result


if __name__ == "__main__":
    sys.exit(main(compute, notes=NOTES))
