# Sampling detector layout

The sampling detector `sspd` is the one drawn block. `layout/sspd.tcl` draws it in Magic from the kit's device
generators (`magic::gencell` on the `sky130::sky130_fd_pr__*` procedures), places every device and wires every net
by explicit coordinates, and writes `build/layout/sspd.gds` and `sspd.mag` (`make layout`, about 2 s). Nothing drawn
is committed. `layout/plot.py` draws `doc/sspd_layout.png` from the GDS with KLayout's Python module.

![sspd layout](sspd_layout.png)

## Floorplan

The block is 163.0 x 81.5 um. The pump units form one row along the bottom, the other parts sit above a routing
channel, and the clamp sits at the right end of the row.

| cell | contents | size (um) |
|---|---|---|
| `sspd_unit` | one pump unit: tail cells, pair, loads, steering switches; placed five times, abutted | 20.6 x 30.8 |
| `sspd_pump_end` | dummy pair and tail, every terminal on vss, at both ends of the row | 7.0 x 30.8 |
| `sspd_clamp` | the unity-gain clamp amplifier | 35.2 x 33.7 |
| `sspd_hold` | the 14 pF hold on `dump`: four 16 um MIM squares over twelve 10/10 MOS capacitors | 44.1 x 36.6 |
| `sspd_timing` | the sampler's clocks, the pulse timer, its nand3 and the two equal pulse drivers, as one row of gates | 44.0 x 11.9 |
| `sspd_sampler` | isolation inverter, triangle RC, the floating sampling capacitor, the track, transfer and reset switches | 32.0 x 34.3 |
| `sspd_bias` | input diode, pump-code switches, the replica tail and load that set `pbias` | 40.0 x 31.2 |

The row reads end, CP1, CP2, CP1, CP2, CP1, end, so that CP1's three units and CP2's two share one centroid and
a gradient along the row moves both pumps alike. Every net that all units share (`dump`, `pulse`, `pulseb`, `nbase`,
`nbit0` to `nbit2`, `pbias` and the rails) is a metal2 bus that abutment joins. Each unit brings `ga`, `gb` and its
output up to pads on its top edge, and the channel above the row joins them: metal4 lines for `samp`, `dum`,
`vctrl` and `x`, each between vss shields, and metal3 drops from the pads. A CP1 unit takes `dum` on `ga` and `samp`
on `gb`, a CP2 unit the other way round. `vctrl` and `x` leave the block on the left edge on their shielded lines,
and `vctrl` also reaches the clamp's input from above.

Inside each part, wiring uses li, metal1 and metal2; metal3 and metal4 belong to the top level, except over the MIM
capacitors. The ports other than `vctrl`, `x`, `ibias`, `vdd` and `vss` leave on metal3 at the top edge, with `tap`
and `ref` at the top, far from the sampled nodes.

## Rules kept in the drawing

- Every finger has the width of its schematic device. LVS compares total width only, but the kit's models are
  binned by finger width, and a drawn w=4 load against the replica's w=8 moved the clamp 47 mV (Design failures,
  section sspd layout).
- Matched pairs (the pump pair, its loads, the clamp's four pairs, the sampler's switches and capacitors) use one
  generated cell each, side by side in the same orientation. The sampler is mirrored about its vertical axis, and
  its floating capacitor is two MIMs cross-connected so that each plate sees one top and one bottom plate.
- `pulse` and `pulseb` couple equally onto each unit's output node, so that their edges' kicks cancel.

## Checks

`signoff run signoff/sspd.toml` runs DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic's extraction
against `spice/sspd.spice` in netgen), the capacitance extraction and the pump bench on the extracted netlist at tt,
ss and ff. `signoff/andsam.toml` gives `sspd` its layout, so that every bench of the loop simulates the extracted
block. There it simulates `build/layout/sspd_merged.spice`, which `make layout` writes from Magic's netlist
(`signoff extract`) with `layout/merge_parallel.py`: the fingers of one device become one transistor with
m = mult = N, the junction areas are summed on each node, and the shorted dummies are dropped. That halves the
pump bench's time and leaves its printed charges unchanged (Design failures, section sspd layout). The kit's
mismatch reads `mult`, so a merged device takes one draw with the spread of N parallel fingers.

## Extracted against schematic

The extracted block holds 13,294 um² of drawn area and 1,371 fF of wiring capacitance. `signoff run
signoff/sspd.toml` of 2026-12-21 (15:25 UTC, branch `sspd-layout`) passed DRC, LVS, the extraction and its rows
(SIGNOFF PASS). The schematic figures are main's schematic, which still has the earlier pulse drivers, the 1 um
isolation pfet and the 20 fF gate capacitors, from `signoff sim signoff/andsam.toml pumps --samples 0` the same
morning with its estimated wire loads. All are the nominal sample, from the pump bench and its stand-in tap.

| figure | tt schematic | tt extracted | ss schematic | ss extracted | ff extracted | unit |
|---|---|---|---|---|---|---|
| C1 multiplication, lowest | 3.063 | 3.057 | 3.093 | 3.022 | 3.071 | |
| C1 multiplication, highest | 3.089 | 3.098 | 3.153 | 3.099 | 3.109 | |
| Kt1, code 0 | 130.2 | 125.2 | 65.5 | 55.5 | 191.6 | uA (C/s x 1e6) |
| Kt1, code 7 | 295.8 | 285.5 | 150.7 | 127.6 | 440.4 | uA |
| CP2 to CP1 ratio, code 0 | 0.675 | 0.673 | 0.679 | 0.671 | 0.677 | |

On the real ring (the model bench's detector run at code 3, `make table`, 2026-12-21) the extracted block reads
Kt1 175, 94 and 273 uA at tt, ss and ff against the schematic's 183, 105 and 272 uA, with its balance point 3, 33
and 2 ps from CP1's zero (schematic 52, 116 and 32 ps, from the clean-clone CI run on main of 2026-12-21,
10:19 UTC). Design failures, section sspd layout, gives the three
changes that brought the drawn block there: the pulse drivers, the isolation inverter's threshold, and the gate
capacitors that the wiring replaced.
