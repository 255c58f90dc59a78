Andsam
======

Andsam is a 1.0 GHz integer-N sub-sampling ring PLL on SKY130, built as the forwarded clock of a die-to-die link.
A 40 MHz reference gives 1.0 GHz at N = 25 and 0.8 GHz at N = 20. The main loop samples the ring oscillator on the
reference edge and drives two charge pumps: CP1 pushes into the loop filter's control node and CP2 pulls two thirds
of that charge out of C1, so C1 acts as three times its drawn 36 pF. A frequency-locked helper loop with a
dead-zone PFD brings the ring within capture range and then falls silent. Every analog block is a hand-written
SPICE subcircuit on the kit's devices, simulated in ngspice.

```
 ref --+--> sspd: isolation inverter, sampler, pulse, CP1 (3 units) --> vctrl --R1-- x --C1-- vss
       |          CP2 (2 units) <------------------------------------------------- x
       |          clamp amplifier (follows vctrl)            vctrl --C2-- vss
       |                                                     vctrl --R3-- vtune --C3-- vss
       |                                                                    |
       |                                            ring (3 stages, 16 bands) --+--> outbuf --> clk_out (200 fF)
       |                                                                        +--> divider 4/5 and /5 --> div
       +--> pfd_dz (inner and outer dead zone, near) --> helper_cp: HP1 -> vctrl, HP2 <- x  |
              ^------------------------------------------------------------------------------+
       bias: 10 uA reference, pump and helper bias, vmid = vdd/2
```

The sub-sampling pumps are off while `hlp_act` is high, that is while the helper is acting, so that the two loops
never pull against each other.

Results
-------

The datasheet (`doc/datasheet.md`) gives every row of the specification and the project's own rows with its limit,
its figure at tt, ss and ff, its margin and its view, from one run: the clean-clone `.ci/run` of commit da4168f
(2026-12-23, started 22:03 UTC), whose console output and report values are kept in `doc/runs/ci-2026-12-23-2203*`.
Every bench of that run that holds the sampling detector simulates its drawn, extracted netlist (section The drawn
sampling detector). It took 2,644 s, 44 minutes, and its verdicts are SIGNOFF OPEN for `signoff/andsam.toml`, every
failing item pending and the three planted faults caught, and SIGNOFF PASS for `signoff/sspd.toml`. Its main figures, each with its view (extracted sspd: transistors,
the drawn detector's reduced extracted netlist and the other blocks' schematics with junction areas and the plan's
estimated wire loads; schematic: a block bench without the detector; model: the phase-domain model on block
measurements of the same run; logic: the routed control logic):

| figure | view | tt | ss | ff | limit | unit |
|---|---|---|---|---|---|---|
| locked frequency error, microsecond before the step | extracted sspd | 0.20 | 0.46 | 0.42 | within 100 | ppm |
| phase drift, same window | extracted sspd | 0.199 | 0.397 | 0.419 | within 0.2 (own, pending) | ps/us |
| helper pump pulses before and after hand-off | extracted sspd | 8, 0 | 7, 0 | 10, 0 | at least 1, then 0 | |
| model against transistors on a 10 ps reference step | extracted sspd and model | 3.44 | 4.51 | 5.70 | at most 20 | % |
| supply power, locked, output into 200 fF | extracted sspd | 5.76 | | | at most 14 at tt | mW |
| reference spur at 40 MHz | extracted sspd |  | -48.03 |  | at most -32 at ss | dBc |
| integrated random jitter, 10 kHz to 20 MHz (estimate from .noise and the ISF) | model | 2.00 to 2.10 | 2.93 to 3.17 | 1.47 to 1.53 | at most 15 | ps |
| sub-sampling loop bandwidth, every lock point | model | 1.59 to 2.56 | 1.34 to 1.87 | 1.95 to 2.89 | 1 to 4 | MHz |
| cold-start lock time, band search included | model | 13.0 | 13.0 to 14.6 | 11.4 to 13.0 | at most 20 | us |
| search margin | model | 12.8 to 13.4 | 12.7 to 13.0 | 7.9 to 14.5 | at least 4 | % |
| C1 multiplication, mean - 3 sigma to mean + 3 sigma | extracted sspd | 2.84 to 3.22 | 2.63 to 3.44 over 19 samples, not judged (sample 13 has no lock point) | 2.81 to 3.24 | 2.55 to 3.45 | |
| output duty cycle, mean - 3 sigma to mean + 3 sigma | schematic | 48.5 to 52.1 | 47.9 to 53.0 | 47.6 to 51.0 | 45 to 55 | % |
| logic's routed setup and hold slack, 5 % derate | logic | 0.35, 0.10 | | | at least 0 | ns |
| hand-off share, what the helper leaves from its hardest start over what the loops capture | model | 0.84 to 0.88 | 1.43 to 2.65 | 1.31 to 1.35 | at most 0.5 (own, pending) | |
| helper current, three units up and down | schematic | 94.4, 95.0 | 103.3, 98.0 | 89.5, 96.3 | 79 to 111 (own) | uA |

The multiplication's mean and 3 sigma are computed from the 20 pump runs' own printed figures at each corner,
because signoff judges no corner of the row once one sample gives no value.

### The held-plate band bank

Each band capacitor of the ring now has a keeper, a minimum pfet from its plate to the stage output that conducts
while its bit is off, so a switched-off capacitor holds no charge and the ring no longer creeps after a start or a
band switch. The bank unit grew from 21.4 to 22.7 fF to keep the slowest band low enough at ff. Ring-only runs at
fixed vtune from the operating point (`python3 -m andsam_meas.creep` on the ring bench's runs, 2026-12-23, 03:40
to 03:58 UTC) gave the ring's frequency change from 0.1 to 1.6 us below, and the ring and model benches were run
again at each corner (`signoff sim signoff/andsam.toml ring` and `model -j 1`, started 03:07 and 03:10 UTC).

| figure | view | tt | ss | ff | limit | unit |
|---|---|---|---|---|---|---|
| ring's creep at 1.0 GHz, before and after | schematic | 206, 0.0 | 484, -0.1 | 26, 0.1 | | ppm |
| band margin | schematic | 15.26 | 12.97 | 13.19 | at least 4 | % |
| search margin | model | 12.82 to 13.42 | 12.74 to 12.97 | 7.92 to 14.54 | at least 4 | % |
| sub-sampling loop bandwidth, every lock point | model | 1.65 to 2.50 | 1.09 to 1.87 | 1.95 to 3.10 | 1 to 4 | MHz |
| hand-off failures of 256 starts, each N | model | 0 | 0 | 0 | 0 | |
| output duty cycle, 20 samples, lowest to highest | schematic | 48.47 to 52.05 | 47.92 to 53.02 | 47.61 to 51.02 | 45 to 55 | % |

The band margin at the four crossings is 14.73 % (slow and cold), 17.75 % (fast and hot at 1.71 V), 17.76 % and
17.61 % (passives against transistors). The lowest bandwidth at ss fell from 1.42 to 1.09 MHz, because band 15 at
ss is 1.5 % slower with the keepers and gains an N = 20 lock point near the window's bottom, where the ring's gain
is lowest. The search never picks that band for 0.8 GHz, but the row judges every lock point.

The whole loop was run again on this tree at each corner, and the lagging start at tt (`signoff sim
signoff/andsam.toml loop --corner C -j 1` and `loop_lagging`, commit f233c96's tree, 2026-12-23, started 05:56
UTC). Its locked window now ends 12 cycles after the model's settling, with no earlier bound:

| figure | view | tt | ss | ff | tt, lagging, N = 20 | limit | unit |
|---|---|---|---|---|---|---|---|
| locked frequency error, microsecond before the step | schematic | 0.19 | 0.21 | 0.23 | 1.06 | within 100 | ppm |
| phase drift, same window | schematic | 0.149 | 0.092 | -0.518 | -1.314 | within 0.2 (own, pending at ff and lagging) | ps/us |
| phase spread, same window | schematic | 0.15 | 0.10 | 0.61 | 1.50 | at most 2 (own) | ps |
| helper pump pulses before and after hand-off | schematic | 8, 0 | 7, 0 | 10, 0 | 8, 0 | at least 1, then 0 | |
| model against transistors on a 10 ps reference step | schematic and model | 4.63 | 5.72 | 6.40 | | at most 20 | % |
| supply power, locked | schematic | 5.71 | 4.60 | 7.51 | 5.36 | at most 14 at tt | mW |
| reference spur at 40 MHz | schematic (the row binds the extracted block) | -39.7 | -41.2 | -39.9 | -41.2 | at most -32 at ss | dBc |
| CPU time of the whole-loop transient | schematic | 2643 | 2673 | 2278 | 2253 | 1800 (stretch) | s |

The phase drift is met at ss for the first time. At ff and on the lagging start the window comes while the
transistor loop is still settling, earlier than the model says, and both rows are pending with these figures.

### The drawn sampling detector

The sampling detector is drawn in Magic (`make layout`, `layout/sspd.tcl`) and is part of main's loop: every bench
of `signoff/andsam.toml` that holds the sspd simulates a reduced copy of its extracted netlist (fingers merged,
couplings to quiet nodes folded to ground, every coupling of the sampled, reference, pulse, tap and control nodes
kept), and `.ci/run` runs `signoff/sspd.toml`, the block's own DRC, LVS, extraction and multiplication rows on
Magic's whole netlist, beside it. The whole-loop figures of the table above are the drawn block's, equal to the last digit those of the clean-clone
CI of commit 8c1ef7e, which simulated the same netlists (`doc/runs/ci-2026-12-23-0944-drawn*`).

The same whole loop at ss on Magic's whole netlist (every coupling kept) read -48.05 dBc. The pump benches read
the multiplication where CP1 less CP2 crosses zero, the loop's balance point, and the pump-pair bench (`make
pump-pair`, outside CI for its length) drives the drawn detector from the real ring at the search's band and code. Some mismatch samples have no such zero at a level of the window
(at tt samples 13 and 18 at vmid + 0.3 V, 2026-12-24), so the multiplication's mean and 3 sigma can't be judged
and row `pump_balance_missing` is missed (Attempts, pump balance). The whole loop from loop closure on one mismatch
sample runs outside CI (`make closure`). On the loop deck's sample 3 at tt the helper's last pulse came at cycle 93
and lock was declared 4.80 us after closure (2026-12-24, started 18:57 UTC, `doc/runs/closure-2026-12-24-1857.log`).
The kit's draws follow each netlist's device order, so that sample is not the pump bench's sample 3, and no loop
sample is known yet to lack the balance point (`closure_unbalanced_sample` on the pending list). The reference manual Sampling
detector layout gives the profile, the reduction's check and the layout faults that were tried, and no layout
fault is planted yet (`fault_layout` on the pending list).

The release check, `signoff run signoff/andsam.toml --release` on a clean clone of commit 0de6b9d (2026-12-22,
started 14:54 UTC, 43 minutes, output in `doc/runs/release-2026-12-22.log`), ends SIGNOFF FAIL: its spec group
fails on the phase drift row alone, which a release cannot carry as pending, and its faults group passes.
`signoff/pending` lists each open part with its reason, and `.ci/run` prints that list whole. `make datasheet
RUN='...'` writes the datasheet again from the last whole `signoff run` in `build/`, and `make plots` draws its
plots.

Plots, drawn by `make plots` from the clean-clone CI of commit 1f024cf (2026-12-23, 17:44 UTC): the ring's tuning curves at tt, ss and ff
(`doc/tuning_tt.png` and its two siblings), the whole transistor loop locking at tt with the model's course beside
it (`doc/lock_tt.png`), and the phase noise at tt by source (`doc/phase_noise_tt.png`, an estimate from .noise and
the ISF). The drawn block's layout is `doc/sspd_layout.png`.

![tuning curves at tt](doc/tuning_tt.png)
![lock transient at tt](doc/lock_tt.png)
![phase noise at tt](doc/phase_noise_tt.png)

### CI time

The clean-clone CI of commit da4168f (2026-12-23, started 22:03 UTC, `doc/runs/ci-2026-12-23-2203*`) took 2,644 s,
44 minutes, on this machine's eight cores with the drawn block in every bench and `signoff/sspd.toml` beside
`signoff/andsam.toml`: spec group 2,314 s, faults group 267 s. The loop benches began 13 minutes in, after the pump
and duty benches' mismatch runs that come first in the specification's row order, and their transients took 1,071
to 1,158 CPU-seconds each. The same kind of CI, commit 1f024cf, took 104 minutes on another machine of the same kind
five hours earlier, where each transient took 2,559 to 2,785 CPU-seconds (`doc/runs/ci-2026-12-23-1744*`), so
`ci_time` stays on the pending list until CI holds 45 minutes on both. The clean-clone CI of commit 9e551ce
(2026-12-23, started 23:07 UTC, `doc/runs/ci-2026-12-23-2307*`), which added the gear to the cycle model, took
2,317 s, 39 minutes, on this machine with every figure equal to the 22:03 UTC run's but the CPU times (863 to 986
CPU-seconds a transient). Bench times of the 22:03 UTC run, from the
file times of its run folders (`report.json` gives each check's time, not each bench's):

| bench | time-out (min) | wall time (min) |
|---|---|---|
| `ring` | 30 | 2.2 to 2.7 at the three corners |
| `divider` | 30 | 2.3 to 2.5 |
| `pumps`, each sample | 30 | 0.8 to 1.7 over all 63 runs |
| `helper` | 30 | 1.7 to 1.8 |
| `duty`, each sample | 30 | 0.2 to 1.0 over all 60 runs |
| `deadzone` | 30 | 0.3 to 1.0 |
| `filter_hold`, `vmid_step` | 30 | 0.1 to 0.2 |
| `model` | 90 | 17.4 to 18.1 |
| `loop`, with the lagging start beside it at tt | 160 | 23.9 to 25.1 |
| `logic` | 30 | 2.4 |
| `flow` | 90 | 15.2 |
| `signoff/sspd.toml`, whole | | spec group 280 s, DRC, LVS and extraction 20 s |

Running it
----------

The machine needs ngspice, the SKY130 kit under `$PDK_ROOT`, Python 3 with
`venv` (and Debian's own `/usr/bin/python3` for the second run of the unit tests), Icarus Verilog 13 for the logic
bench, and `signoff`, the sign-off tool that this project is judged by. The `flow` bench needs the kit's OpenROAD
flow scripts under `$FLOW_HOME`, OpenROAD, Yosys with `read_slang`, and a Python with KLayout's module
(`$PYTHON_EXE`), and `make logic-synth` needs Yosys too. `requirements.txt` pins the Python packages. On a fresh
machine, from the clone:

```
make loop      # sets up .venv, then runs the whole transistor loop at the typical corner and prints its figures
make test      # the unit tests under both Pythons, then signoff run signoff/andsam.toml, whole
```

`make loop` runs the `loop` bench at tt: the block measurements that the comparison needs, the whole transistor
loop until the model says it has settled, and the 10 ps step. It prints the loop's figures beside the model's
(`model_settle_cycles`, `model_error_pct`) and a line for each of the bench's rows. `signoff sim` exits non-zero
when a row is missed. `make model` runs the model bench at one corner. `make test` runs the unit tests under
`python3` and again under Debian's own `/usr/bin/python3`, then `signoff run signoff/andsam.toml`: every bench at
the typical, slow and fast corners with their mismatch samples, and the planted faults. Its last line is the
verdict of `signoff`. Only SIGNOFF
PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list, `signoff/pending`, with its
reason. One bench at one corner runs with `make bench BENCH=ring CORNER=ss`, and `make table` fits the pump table
again from the model's measurements at tt, ss and ff (18.5 minutes on eight cores on 2026-12-23).

`make crossings` runs each block's shortest bench once at four corners that the specification's ranges allow
beside the sign-off three (slow and cold, fast and hot at low supply, and passives against transistors), three
runs at a time, and prints one table of their rows. It is not part of `make test`, and its run of 2026-12-21
took 27 minutes on three cores. Two blocks failed there and are open: the output duty cycle at slow and cold and at
fast and hot, and the sampling detector at slow and cold. The ring's band margin with the held-plate bank was run
at all four on 2026-12-23 and met. The reference manual Crossing corners describes the corners and holds the
results.

Sign-off
--------

`signoff run signoff/andsam.toml` holds every bench to the specification. The specification's limits are in the
locked file `signoff/andsam.limits.toml`, which the project copies in and never edits. `signoff/andsam.toml` adds
the cells, the benches and the project's own rows. The corners are tt (1.80 V, 27 C), ss (1.71 V, 125 C, passives
high) and ff (1.89 V, -40 C, passives low).

| bench | what it runs |
|---|---|
| `ring` | every band at five vtune points over the control window (vmid +- 0.3 V), loaded by the real outbuf and divider and by a copy of the sspd's isolation inverter and RC |
| `pumps` | sspd with both pumps held at three vctrl levels, codes 0 and 7, two warm-up cycles and two tap offsets about the lock point in each run; 20 mismatch samples, and the nominal sample alone for the planted fault |
| `helper` | 20 ns helper pulses up and down at five vctrl levels, and the charge of 60 ps to 20 ns pulses at mid-window, through the real bias block |
| `deadzone` | the PFD's inner and outer dead zones for up and dn, and a scripted check of `hlp_act` |
| `divider` | the divider's highest correct input frequency for N = 20 and 25, against the ring's highest |
| `duty` | ring, outbuf and 200 fF at 0.8 and 1.0 GHz; 20 mismatch samples |
| `filter_hold`, `vmid_step` | hold settling of C1 to vmid, and vmid after a load step |
| `model` | the phase-domain model (`model/bench.py`): the block measurements at the corner, then every model row with the committed pump table |
| `loop` | the whole transistor loop at N = 25 from the leading side (`andsam_meas/loop.py`), its settling, and a 10 ps reference step against the model; at tt the same run from the lagging side at N = 20, without the step, runs beside it in its own folder and prints its figures with the prefix `lagging_` |
| `logic` | the control logic under cocotb and Icarus, closed around the behavioural loop model, then the Icarus reset test; run once, without corners |

The `model` bench runs, through the corner's header and netlist, the ring bench's deck, the filter's devices, the
sspd with a stand-in tap at every pump code, the detector deck (`benches/detector.spice`, the ring with its loop
loads as the sspd's tap, which scales the stand-in's gains to the real ring's), the helper, dead-zone and
filter-hold decks, and the jitter's `.noise` and impulse-sensitivity runs. The stand-in and detector runs are made
with the tap at 1.0 GHz and again at 0.8 GHz, and each lock point takes the pair at its own N. The model declares
lock by the sequencer's aligned windows and time-out. `doc/model.md` gives its method.

The whole-loop run takes the band that the logic's search picks from ring-only runs with the real loads, measures
the pumps at the table's code and the detector, the filter, the dead zones and the helper, and asks the model when
the loop will have settled from its start. It then starts the closed loop with vctrl, x and vtune preset and the
reference 0.3 ns beyond the outer dead zone, lets the helper act and hand over, and steps the reference by 10 ps
twelve cycles after the model's drift is under 0.2 ps a microsecond. It judges the microsecond before the step, and
compares the next 20 cycles (500 ns; the step settles within about 12) with the model's response to the same step
(`model_error_pct`, the largest difference over those cycles as a share of the step). So that no settling residue
enters, the transistors' response is taken less the straight line fitted to the locked microsecond before the step,
and the model's less its own unstepped run from the same start.
The behavioural twins in `spice/beh/` served only to close the loop first (`make twins`), and no run that signs
anything uses them.

The `flow` bench (`bash flow/run.sh`) takes the control logic through the kit's stock OpenROAD flow scripts on
sky130hd, from the RTL read by Yosys's `read_slang` to a routed GDS, in a build folder of its own (`$SIGNOFF_DIR`,
or `build/flow` when it is run by hand). The flow repairs the ss_100C_1v60 and ff_n40C_1v95 libraries together,
and the script then times the final database at each of them alone, on the flow's extracted parasitics with the
5 % derate of `flow/constraint.sdc`, and runs the kit's KLayout deck on the GDS with pin shapes counted as metal.
It prints the worse slack of the two libraries and one count of router markers, antenna nets, unrouted nets and
KLayout markers. In the clean-clone CI of 21:32 UTC it took 15.0 minutes on one core beside the loop runs and
gave the figures below, on the logic whose band and pump code are registered. The same logic held 19,416 um2 of cells in the CI of 15:45 UTC.

| figure | value | limit |
|---|---|---|
| setup slack, slow library | 0.65 ns | at least 0 |
| hold slack, fast library | 0.11 ns | at least 0 |
| router markers, antenna nets, unrouted nets, KLayout markers | 0, 0, 0, 0 | 0 in all |

The tightest path runs in the half cycle from the falling-edge synchroniser of the divided count, through its
Gray decode and the search's count comparison, to the band register. The flow leaves the kit's full-adder cells
out, because with them that path missed by 1.8 ns at the slow library in a run of the same flow on 2026-12-22,
started 13:03 UTC.

Repository
----------

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and the top `andsam.spice`, which only wires them |
| `spice/beh/` | behavioural twins of the blocks, for bring-up |
| `benches/` | ngspice testbenches |
| `andsam_meas/` | measurement code: edge timing, spur, power, pump charges, post scripts, the whole-loop run and the crossings table |
| `model/` | the phase-domain model: block measurements, ring table, filter, linear loops, cycle-by-cycle loop, band search, jitter, and the pump-table generator |
| `rtl/` | the control logic in SystemVerilog, one module a file |
| `tb/` | the logic bench: cocotb cases, the behavioural loop model, the random synchroniser and the reset test |
| `tests/` | unit tests of the measurement code and the loop model, the ring tables of the logic bench in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `corners/` | the crossing corners, a configuration that includes the sign-off one |
| `doc/` | design review findings, design failures, the model's, the logic's and the drawn detector's reference manuals, crossing corners, noise, `attempts/` on rows still missed, plots, and `runs/` with the console output of the runs that the README cites |

Ports of `andsam`
-----------------

| port | direction | meaning |
|---|---|---|
| `ref` | in | 40 MHz reference |
| `iref` | in | 10 uA bias reference, into the pin |
| `band0` to `band3` | in | ring band, 15 fastest |
| `pcode0` to `pcode2` | in | sub-sampling pump code, scaling CP1 and CP2 together |
| `n25` | in | 1 for N = 25, 0 for N = 20 |
| `hold` | in | ties vctrl and x to vmid |
| `ss_en` | in | enables the sub-sampling pumps |
| `hlp_en` | in | enables the helper loop; low holds the PFD in reset |
| `clk_out` | out | 1.0 GHz output into the lane driver |
| `div` | out | divided clock, to the control logic |
| `hlp_act` | out | high during a reference cycle after one with helper activity |
| `vdd`, `vss` | supply | 1.8 V +- 5 % |
