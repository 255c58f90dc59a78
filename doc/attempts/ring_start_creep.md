# Ring frequency creep after a start from the operating point

The ring's frequency creeps upward for microseconds after a transient that starts from the DC operating point. The
cause is the floating bottom plates of the switched-off band capacitors in the one stage whose output sits high in
that operating point. The operating point puts those plates at 0 V with the stage output at vdd, so each off
capacitor starts with the full supply across it. Once the ring runs, these plates swing to about -0.8 V. The
drain junction of the off switch (`xs0` to `xs3`) and its channel, which turns on in reverse when the drain goes
below ground, clamp the plate and pump charge onto it every cycle. The clamp conducts less as the plate rises, so
the plate climbs by about n kT/q for each e-fold of time (66 mV from 0.25 to 1.85 us at 27 C) and never settles
within a simulation. While the clamp conducts, part of the bank capacitance loads the output, and the frequency
rises by about 3 ppm per mV of plate level.

The plates of the other two stages start with no charge, swing from about 0.06 V to 1.7 V and do not move. With
`.ic v(xring.mid)=0` the stage is `x3` (output `out`), and with the loop bench's `.ic v(xpll.tap)=0` it is `x2`
(output `mid`).

## Runs

Every figure below comes from a bare deck of `ring` from `spice/ring.spice` at vtune 0.8795 V in band 11 (banks 0,
1 and 3 off) with outbuf and 200 fF, the divider and the detector's tap load, unless the table says otherwise. Each
deck was run with `ngspice -b` (ngspice 45, one thread, `.tran 2e-11 2e-6 0 2e-11`, trap) on 2026-12-21. The
frequency is counted from rising edges of `out` at 0.9 V over 0.3 us windows, and the creep is the change from the
window at 0.1 us to the window at 1.6 us. The plate rise is the change of the mean of `bank3` in the stage that
starts high, from 0.1 to 0.4 us to 1.7 to 2.0 us.

| case | first window (MHz) | creep (ppm) | plate rise (mV) |
|---|---|---|---|
| as described | 998.793 | 206 | 65.4 |
| method=gear | 996.651 | 207 | 66.5 |
| maximum step 10 ps | 999.781 | 206 | 66.7 |
| ring alone, no loads | 1005.848 | 209 | 65.6 |
| ring and outbuf | 1003.619 | 208 | 66.5 |
| ring and divider | 1003.399 | 208 | 66.8 |
| ring and tap load | 1003.424 | 213 | 66.7 |
| `.temp 125` | 965.060 | 263 | 89.0 |
| `.temp -40` | 1040.269 | 165 | 52.5 |
| start `.ic v(tap)=0`, as the loop bench | 998.759 | 215 | 65.3 |
| start `.ic v(xring.mid)=1.8`, two stages high | 997.582 | 426 | 67.5 |
| plates of `x3` set to vdd by `.ic` | 1000.105 | -1 | -0.2 |

The creep is the same with gear, with half the step and without any load, so it is the ring's own and not the
integration. Its rate follows absolute temperature. An 8 us run gave a further 38 ppm from 5.0 to 8.0 us, while the
plates of `x3` rose another 13 mV.

The same check was run at the loop bench's other corners, with its band, vtune, vdd and start. At ff only the two
smallest banks are off and the ring creeps eight times less than at tt, in line with the loop's phase drift, which is
ten times smaller at ff. At ss all four banks are off.

| corner | band | vtune (V) | first window (MHz) | creep (ppm) | plate rise (mV) |
|---|---|---|---|---|---|
| ff, -40 C, 1.89 V | 3 | 0.96831 | 1000.029 | 26 | 55.7 |
| ss, 125 C, 1.71 V | 15 | 0.92124 | 1000.389 | 513 | 88.6 |

## A resistor across each capacitor (not kept)

A resistor of about 100 kOhm across each band capacitor, from `bankN` to the stage output, holds an off plate at the
output's mean. The clamp then never conducts, and after a start or a band change the largest plate settles with a time constant of
about 20 ns.
With `sky130_fd_pr__res_xhigh_po` w=0.35 l=14 for each of the four capacitors in `ring_stage`, the frequency stayed
within 1 ppm over 1.6 us in both cases below. The band's frequency moves with the resistors' parasitics, so the
band table must be checked again. A 500 kOhm version (l=68) also removed the creep but lowered the frequency by
2.6 %. Phase noise, the band steps and the loop with the fix were not run.

| case | first window (MHz) | creep (ppm) |
|---|---|---|
| tt, band 11, fix | 1001.317 | 0 |
| ss, band 15, fix | 991.835 | 0 |

For benches without the fix, an `.ic` of vdd on the off plates of the stage whose output starts high removes the
creep from the start.

The resistors moved the bands unevenly and took the model's search margin at ff under its limit (attempts on
phase_drift, the fourth), so they were not kept.

## Fix: a keeper on each off plate

Each band capacitor has a keeper, one minimum pfet (w=0.42 l=0.15) from its plate to the stage output, gated by the
bit's select line. While the bit is on, the select line is high and the keeper is off. While the bit is off, the
keeper conducts whenever the output is high and ties the plate to it, so the capacitor carries no charge and the
plate swings with the output, inside the rails, from the first cycle on. The off switch's junction never
conducts. The bank unit was raised from 21.4 to 22.7 fF at the same time (attempts on phase_drift, the fifth).

The table gives the check above, run with `python3 -m andsam_meas.creep` on 2026-12-23 at each corner's band and
vtune for 1.0 GHz from the ring bench, on the ring runs of commit cc15f92 (before) and of commit 5a5ba32 (after).
The plate columns are for an off bank of `x3` (`bank3`, and at ff `bank0` before and `bank2` after), its rise as
defined above and its range from 1.7 to 2.0 us.

| corner | band before, after | first window before (MHz) | creep before (ppm) | plate before: rise (mV), range (V) | first window after (MHz) | creep after (ppm) | plate after: range (V) |
|---|---|---|---|---|---|---|---|
| tt | 11, 11 | 998.851 | 206.2 | 65.6, -0.357 to 1.281 | 1000.025 | 0.0 | 0.120 to 1.758 |
| ss | 15, 15 | 1000.253 | 484.2 | 88.9, -0.266 to 1.296 | 1000.562 | -0.1 | 0.140 to 1.704 |
| ff | 3, 4 | 1000.895 | 25.7 | 55.0, -0.384 to 1.170 | 1000.515 | 0.1 | 0.133 to 1.809 |

A band switch was checked the same way at tt: the ring starts in band 11 with bit 2 on, and the bit turns off at
50 ns (band 15 after it), with `--switch 2` at vtune 0.8795 V before and 0.9124 V after the fix. Before it, the
frequency rose by 482.6 ppm from the window at 0.1 us to the one at 1.6 us, and the switched plate of `x3` by
75.2 mV. After it, the frequency moved by 0.3 ppm, and that plate's swing was settled to within 10 mV of its
final 0.125 to 1.775 V about 12 ns after the switch.
