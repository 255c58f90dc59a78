"""The ring's frequency over its first microseconds at fixed vtune, from the DC operating point.

Run from the project's root on a finished ring bench run, which gives the corner's header and cells:

    python3 -m andsam_meas.creep build/RUN/spec/ring/tt/run.sp --band 11 --vtune 0.8795 --out build/creep/tt
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import raw, timing
from .records import BadInput

WINDOW = 0.3e-6
FIRST = 0.1e-6
LAST = 1.6e-6
STOP = 2e-6
STEP = 20e-12
SWITCH_AT = 50e-9
PLATE_EARLY = (0.1e-6, 0.4e-6)
PLATE_LATE = (1.7e-6, 2.0e-6)

# the detector's input stage and rc, all that loads tap while ref is low, as in the ring bench
TAP_LOAD = """.subckt creep_tap_load tap vdd vss
xisn iso tap vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xisp iso tap vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrf iso tri vss sky130_fd_pr__res_high_po w=0.69 l=19 m=1 mult=1
xcf tri vss sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4 m=1 mult=1
cwiso iso vss 2f
cwtri tri vss 2f
.ends creep_tap_load
"""


def deck(header, cells, vdd, band, vtune, switch=None):
    """The loaded ring at one band and vtune, started with mid low as the ring bench starts it."""
    if not 0 <= band < 16 or (switch is not None and not 0 <= switch < 4):
        raise BadInput(f"band {band} or switched bit {switch} does not exist")
    sources = []
    for bit in range(4):
        level = vdd * ((band >> bit) & 1)
        if bit == switch:
            sources.append(f"vband{bit} band{bit} 0 pwl(0 {level} {SWITCH_AT} {level} {SWITCH_AT + 0.1e-9} {vdd - level})")
        else:
            sources.append(f"vband{bit} band{bit} 0 {level}")
    plates = " ".join(f"v(xring.x3.bank{bit})" for bit in range(4))
    return f"""{header}
.include {cells}
{TAP_LOAD}
vdd vdd 0 {vdd}
vload vload 0 {vdd}
vtune vtune 0 {vtune}
{chr(10).join(sources)}
xring vtune band0 band1 band2 band3 out tap vdd 0 ring
xoutbuf out clk_out vload 0 outbuf
cload clk_out 0 200f
xdivider out vload div vload 0 divider
cdiv div 0 12f
xload tap vload 0 creep_tap_load
.ic v(xring.mid)=0
.control
set filetype=binary
save v(out) {plates}
tran {STEP} {STOP} 0 {STEP}
write creep.raw v(out) {plates}
.endc
.end
"""


def window_frequency(edges, start, length=WINDOW):
    """Whole cycles over the time they span, from the edges inside [start, start + length]."""
    inside = edges[(edges >= start) & (edges <= start + length)]
    if inside.size < 3:
        raise BadInput(f"{inside.size} rising edges in the window from {start * 1e6:.2f} us: the ring did not run")
    return (inside.size - 1) / (inside[-1] - inside[0])


def figures(time, out, plates, vdd):
    """First window's frequency, the creep from the first to the last window, and each plate's mean rise."""
    time = np.asarray(time, float)
    if time[-1] < PLATE_LATE[1] * 0.999:
        raise BadInput(f"the run ends at {time[-1] * 1e6:.3f} us, before {PLATE_LATE[1] * 1e6:.1f} us")
    edges = timing.crossings(time, out, vdd / 2)
    first, last = window_frequency(edges, FIRST), window_frequency(edges, LAST)
    result = {"first_mhz": first / 1e6, "last_mhz": last / 1e6, "creep_ppm": 1e6 * (last / first - 1)}
    for name, plate in plates.items():
        plate = np.asarray(plate, float)
        early = plate[(time >= PLATE_EARLY[0]) & (time <= PLATE_EARLY[1])].mean()
        late = plate[(time >= PLATE_LATE[0]) & (time <= PLATE_LATE[1])]
        result[f"{name}_rise_mv"] = 1e3 * (late.mean() - early)
        result[f"{name}_min_v"] = float(late.min())
        result[f"{name}_max_v"] = float(late.max())
    return result


def run(run_deck, band, vtune, out, switch=None):
    header_text = Path(run_deck).read_text()
    header, found, _ = header_text.partition(".include cells.spice")
    vdd = re.search(r"^\.param vdd=([0-9.eE+-]+)", header, re.M)
    if not found or not vdd:
        raise BadInput(f"{run_deck} is not a ring bench deck with its header, '.param vdd' and cells")
    cells = (Path(run_deck).parent / "cells.spice").resolve()
    if not cells.is_file():
        raise BadInput(f"{cells} is missing")
    out.mkdir(parents=True, exist_ok=True)
    vdd = float(vdd.group(1))
    (out / "creep.sp").write_text(deck(header, cells, vdd, band, vtune, switch))
    with open(out / "creep.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "creep.sp"], cwd=out, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        raise BadInput(f"ngspice stopped with status {done.returncode}; see {out / 'creep.log'}")
    wave = raw.read(out / "creep.raw")
    plates = {f"bank{bit}": wave[f"v(xring.x3.bank{bit})"] for bit in range(4)}
    return figures(wave["time"], wave["v(out)"], plates, vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_deck", help="run.sp of a finished ring bench run")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vtune", type=float, required=True)
    parser.add_argument("--switch", type=int, help="bit that flips at 50 ns, for a band change in place of a start")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        result = run(args.run_deck, args.band, args.vtune, args.out, args.switch)
    except (BadInput, timing.BadWave, raw.BadRaw, OSError) as error:
        print(f"creep: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
