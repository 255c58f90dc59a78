"""The helper pump pair's net charge into C1 over the control window, as a share of its mid-window value."""

import sys

from .records import BadInput, main, read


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


def compute(text):
    return figures(read(text, "helper", ("dir", "vctrl", "net")))


if __name__ == "__main__":
    sys.exit(main(compute))
