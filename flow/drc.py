import argparse
import os
import subprocess
import sys

import klayout.db as db

# li1, met1 to met5: drawing 20, pin 16
METALS = (67, 68, 69, 70, 71, 72)


def merge_pins(source, target):
    layout = db.Layout()
    layout.read(source)
    for number in METALS:
        pin = layout.find_layer(number, 16)
        if pin is None:
            continue
        drawing = layout.layer(number, 20)
        for cell in layout.each_cell():
            cell.shapes(drawing).insert(cell.shapes(pin))
    layout.write(target)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"error: {source} has {len(tops)} top cells")
    return tops[0].name


def main():
    parser = argparse.ArgumentParser(description="the kit's KLayout deck on a routed GDS")
    parser.add_argument("gds")
    parser.add_argument("out")
    parser.add_argument("--threads", type=int, default=1)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        raise SystemExit(f"error: no GDS at {args.gds}")
    out = os.path.abspath(args.out)
    deck = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/drc/sky130A_mr.drc")
    merged = os.path.join(out, "drc_input.gds")
    report = os.path.join(out, "drc.lyrdb")
    if os.path.exists(report):
        os.remove(report)

    # the deck reads drawing layers alone, so pin shapes are counted as metal
    top = merge_pins(args.gds, merged)

    command = ["klayout", "-b", "-r", deck,
               "-rd", f"input={merged}", "-rd", f"top_cell={top}", "-rd", f"report={report}",
               "-rd", "feol=true", "-rd", "beol=true", "-rd", "offgrid=true",
               "-rd", f"thr={args.threads}"]
    print(" ".join(command), flush=True)
    status = subprocess.run(command).returncode
    if status != 0 or not os.path.isfile(report):
        raise SystemExit(f"error: the deck exited {status} and left {'a' if os.path.isfile(report) else 'no'} report")


if __name__ == "__main__":
    sys.exit(main())
