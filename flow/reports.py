import argparse
import re
import sys
import xml.etree.ElementTree as ElementTree

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as stream:
            return stream.read()
    except OSError as error:
        raise ReportError(f"{path}: cannot be read ({error.strerror})") from None


def figure(text, name, path):
    found = re.findall(rf"^{name} = {NUMBER}\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{path}: expected one line '{name} = number', found {len(found)}")
    return float(found[0])


def router_markers(path):
    text = read(path)
    markers = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if text.strip() and markers == 0:
        raise ReportError(f"{path}: text without a single 'violation type' marker")
    return markers


def worst_slacks(path):
    """Worst setup and hold slack of one corner's report, in ns."""
    text = read(path)
    slacks = {}
    for check in ("setup", "hold"):
        section = re.search(rf"^== {check}\n(.*?)^worst_slack_{check} = {NUMBER}\s*$", text,
                            re.MULTILINE | re.DOTALL)
        if section is None:
            raise ReportError(f"{path}: no {check} section closed by worst_slack_{check}")
        paths = [float(value) for value in
                 re.findall(rf"^\s*{NUMBER}\s+slack \((?:MET|VIOLATED)\)", section.group(1), re.MULTILINE)]
        if not paths:
            raise ReportError(f"{path}: the {check} section has no timed path")
        worst = float(section.group(2))

        # the summary and the reported paths come from one session, so they must agree
        if abs(min(paths) - worst) > 1e-3:
            raise ReportError(f"{path}: worst {check} slack {worst} differs from its worst path {min(paths)}")
        slacks[check] = worst

    # check_setup lists unclocked registers and ports without a budget, and prints nothing when there are none
    constraints = re.search(r"^== constraints\n(.*)\Z", text, re.MULTILINE | re.DOTALL)
    if constraints is None:
        raise ReportError(f"{path}: no constraints section")
    if constraints.group(1).strip():
        first = constraints.group(1).strip().splitlines()[0]
        raise ReportError(f"{path}: the timing is not fully constrained ({first})")
    return slacks


def routing_counts(path):
    text = read(path)
    return {name: int(figure(text, name, path)) for name in ("antenna_nets", "unrouted_nets")}


def klayout_markers(path):
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise ReportError(f"{path}: cannot be read ({error.strerror})") from None
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: not a marker database ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{path}: not a marker database")
    return len(items.findall("item"))


def summary(route_drc, timing, routing, klayout):
    corners = {name: worst_slacks(path) for name, path in timing.items()}
    counts = routing_counts(routing)
    figures = {
        "setup_slack_ns": min(slacks["setup"] for slacks in corners.values()),
        "hold_slack_ns": min(slacks["hold"] for slacks in corners.values()),
    }
    for name, slacks in corners.items():
        figures[f"setup_slack_{name}_ns"] = slacks["setup"]
        figures[f"hold_slack_{name}_ns"] = slacks["hold"]
    figures["router_markers"] = router_markers(route_drc)
    figures["antenna_nets"] = counts["antenna_nets"]
    figures["unrouted_nets"] = counts["unrouted_nets"]
    figures["klayout_markers"] = klayout_markers(klayout)
    figures["violations"] = sum(figures[name] for name in
                                ("router_markers", "antenna_nets", "unrouted_nets", "klayout_markers"))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the logic's flow from its reports")
    parser.add_argument("--route-drc", required=True, help="the detailed router's marker report")
    parser.add_argument("--timing", nargs="+", required=True, metavar="CORNER=REPORT")
    parser.add_argument("--routing", required=True, help="antenna and unrouted-net counts")
    parser.add_argument("--klayout", required=True, help="the kit's deck's marker database")
    args = parser.parse_args(argv)

    timing = {}
    for entry in args.timing:
        name, separator, path = entry.partition("=")
        if not separator or not name or not path:
            parser.error(f"--timing takes CORNER=REPORT, not {entry}")
        timing[name] = path
    try:
        figures = summary(args.route_drc, timing, args.routing, args.klayout)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
