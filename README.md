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
its figure at tt, ss and ff, its margin and its view, from one run: a clean-clone `.ci/run`
(`signoff run signoff/andsam.toml`, whole) of commit 28762cf on 2026-12-22, started 21:32 UTC, whose console
output is kept in `doc/runs/ci-2026-12-22-2132.log`. Every figure is from the schematic view (no block is drawn in
main's loop yet), with junction areas and the plan's estimated wire loads. Its verdict is SIGNOFF OPEN: the two
failing items are the phase drift and hand-off share rows, both on `signoff/pending`, and the three planted faults
were each caught. The main figures of that run:

| figure | tt | ss | ff | limit | unit |
|---|---|---|---|---|---|
| locked frequency error, microsecond before the step | -0.29 | -0.95 | -0.13 | within 100 | ppm |
| phase drift, same window | 0.168 | 0.793 | 0.038 | within 0.2 (own, pending) | ps/us |
| helper pump pulses before and after hand-off | 9, 0 | 7, 0 | 9, 0 | at least 1, then 0 | |
| model against transistors on a 10 ps reference step | 8.25 | 3.89 | 8.97 | at most 20 | % |
| supply power, locked, output into 200 fF | 5.60 | | | at most 14 at tt | mW |
| reference spur at 40 MHz (schematic sspd) | | -40.2 | | at most -32 at ss, extracted | dBc |
| integrated random jitter, 10 kHz to 20 MHz (estimate from .noise and the ISF) | 1.92 to 1.99 | 2.96 to 3.06 | 1.49 | at most 15 | ps |
| sub-sampling loop bandwidth, every lock point | 1.68 to 2.55 | 1.42 to 1.89 | 2.00 to 2.90 | 1 to 4 | MHz |
| cold-start lock time, band search included | 13.0 | 13.0 to 14.6 | 11.4 to 13.0 | at most 20 | us |
| C1 multiplication, mean - 3 sigma to mean + 3 sigma | 2.92 to 3.21 | 2.96 to 3.29 | 2.89 to 3.23 | 2.55 to 3.45 | |
| output duty cycle, mean - 3 sigma to mean + 3 sigma | 48.3 to 52.5 | 47.5 to 53.8 | 47.4 to 51.5 | 45 to 55 | % |
| logic's routed setup and hold slack, 5 % derate | 0.65, 0.11 | | | at least 0 | ns |
| hand-off share, what the helper leaves over what the sub-sampling loop captures | 0.68 to 0.83 | 0.82 to 1.01 | 0.64 to 0.73 | at most 0.5 (own, pending) | |

The release check, `signoff run signoff/andsam.toml --release` on a clean clone of commit 0de6b9d (2026-12-22,
started 14:54 UTC, 43 minutes, output in `doc/runs/release-2026-12-22.log`), ends SIGNOFF FAIL: its spec group
fails on the phase drift row alone (the hand-off share row came after it), which a release cannot carry as
pending, and its faults group passes. The row is not out of reach (the band bank now holds its switched-off
plates, which removes the creep in the ring alone, and the whole loop has yet to be run with it), so it has no
out-of-reach records.

In that run the phase drift row is missed at ss by the ring's start-up creep (Design failures, section Whole
loop), and the search margin at ff, N = 20, has 0.48 points to spare. With the held-plate bank the margin there
is 7.92 % (`signoff sim signoff/andsam.toml model --corner ff -j 1`, 2026-12-23, started 03:10 UTC). The spur
row binds the extracted sampling block at ss, so the spur above, from the schematic, does not sign it. `signoff/pending` lists each open part with its reason,
and `.ci/run` prints that list whole. `make datasheet RUN='...'` writes the datasheet again from the last whole
`signoff run` in `build/`, and `make plots` draws its plots.

The sampling detector is drawn in Magic and passes DRC, LVS and its own multiplication rows when extracted. The
side line `sspd-in-loop` (commit fa9f5bf, kept in main's history without its changes) puts the extracted block
into every bench and the whole loop, with its own configuration run beside the loop's. Its clean-clone CI of
2026-12-21, started 21:54 UTC (console output in `doc/runs/ci-2026-12-21-sspd-in-loop.log`), gave the figures below
against the schematic's above. The block does not land in main's loop yet, because that CI spent 106 minutes in
the spec group alone and was stopped at 00:09 UTC, 135 minutes in, with its faults group still running, and because
the multiplication at ss and the hand-off at ss miss there (Design failures, section sspd layout).

| figure, sspd extracted (side line's CI) | tt | ss | ff | limit | unit |
|---|---|---|---|---|---|
| reference spur at 40 MHz | -54.6 | -51.36 | -57.0 | at most -32 at ss | dBc |
| C1 multiplication, mean - 3 sigma to mean + 3 sigma of 20 samples | 2.862 to 3.235 | 2.604 to 3.489 (19 samples, one without a lock point) | 2.807 to 3.254 | 2.55 to 3.45 | |
| C1 multiplication, nominal sample | 3.057 to 3.098 | 3.022 to 3.099 | 3.071 to 3.109 | 2.55 to 3.45 | |
| locked frequency error | -0.27 | -1.85 | -0.32 | within 100 | ppm |
| phase drift, microsecond before the step | 0.083 | 1.911 | 0.346 | within 0.2 (own) | ps/us |
| helper pump pulses before and after hand-off | 7, 0 | 17, 0 | 8, 0 | at least 1, 0 | |
| model against transistors on a 10 ps step | 11.8 | 12.5 | 3.9 | at most 20 | % |
| supply power, locked | 5.61 | | | at most 14 at tt | mW |
| hand-off failures over 512 starts (model) | 0 | 34 | 0 | 0 | |
| CPU time of the whole-loop transient | 3593 | 3661 | 3067 | 1800 (stretch) | s |

Plots, drawn by `make plots` from the run of 21:32 UTC: the ring's tuning curves at tt, ss and ff
(`doc/tuning_tt.png` and its two siblings), the whole transistor loop locking at tt with the model's course beside
it (`doc/lock_tt.png`), and the phase noise at tt by source (`doc/phase_noise_tt.png`, an estimate from .noise and
the ISF).

![tuning curves at tt](doc/tuning_tt.png)
![lock transient at tt](doc/lock_tt.png)
![phase noise at tt](doc/phase_noise_tt.png)

### CI time

The clean-clone CI of 21:32 UTC took 53.7 minutes on eight cores (21:32:28 to 22:26:11 UTC): set-up and unit
tests about 1 minute, the spec group 2655 s and the faults group 545 s. That is longer than the 45 minutes that CI
must end within, and `ci_time` stays on the pending list. The table gives each bench's wall time in that run, from
the file times of its run folder, with its time-out. Every bench ended within half its time-out.

| bench | time-out (min) | wall time (min) |
|---|---|---|
| `ring` | 30 | 1.3 to 1.9 at the three corners |
| `divider` | 30 | 1.0 to 1.3 |
| `pumps`, each sample | 30 | 0.7 to 1.2 over all 63 runs |
| `helper` | 30 | 4.5 to 5.5 |
| `duty`, each sample | 30 | 0.2 to 0.5 over all 60 runs |
| `deadzone` | 30 | 1.0 to 1.3 |
| `filter_hold`, `vmid_step` | 30 | 0.2 to 0.4 |
| `model` | 30 | 10.7 to 11.5 |
| `loop` | 90 | 30.4 to 33.5 |
| `loop_lagging` | 75 | 23.6 |
| `logic` | 30 | 1.7 |
| `flow` | 60 | 15.0 |

The whole loop is the longest run at every corner. The helper's near units let the model settle at ss in 136
cycles instead of 197, but the locked window now starts no earlier than 160 cycles after the start, because the
ring's start-up creep, which the model does not hold, would otherwise spread the locked phase at ss past its row
(Design failures, section Whole loop). So every corner runs 220 reference cycles, and the transients took 1157 to
1341 CPU-seconds against 728 to 1126 in the CI of 15:45 UTC (42.1 minutes, `doc/runs/ci-2026-12-22-1545.log`).
The loop benches start about 10 minutes in, after the block benches that come before them in the specification's
order. CI time moves by a factor of about 2.5 between machines of the same kind: a close tree took 90 minutes in
the clean-clone CI of 06:12 UTC (`doc/runs/ci-2026-12-22.log`), and the tree submitted after it (e012cd1) took 103
minutes on the machine that landed it. The whole loop's length is set by the ring's creep, which the band bank
with held off plates removes from the ring, so the loop's locked window is the next lever on CI time.

Running it
----------

The machine needs ngspice, the SKY130 kit under `$PDK_ROOT`, Python 3 with `venv`, Icarus Verilog 13 for the
logic bench, and `signoff`, the sign-off tool that this project is judged by. The `flow` bench needs the kit's
OpenROAD flow scripts under `$FLOW_HOME`, OpenROAD, Yosys with `read_slang`, and a Python with KLayout's module
(`$PYTHON_EXE`), and `make logic-synth` needs Yosys too. On a fresh machine, from the clone:

```
make loop      # sets up .venv, then runs the whole transistor loop at the typical corner and prints its figures
make test      # sets up .venv, then runs the unit tests and signoff run signoff/andsam.toml, whole
```

`make loop` runs the `loop` bench at tt: the block measurements that the comparison needs, the whole transistor
loop until the model says it has settled, and the 10 ps step. It prints the loop's figures beside the model's
(`model_settle_cycles`, `model_error_pct`) and a line for each of the bench's rows. `signoff sim` exits non-zero
when a row is missed, so at tt the command ends with make's `Error 1` until the `phase_drift` row is met (it is
on the pending list, missed at 0.637 ps/us against 0.2 by the ring's start-up creep); every other row of the bench
is met there. `make model` runs the model bench at one corner. `make test` runs the unit tests and
`signoff run`, whole, at the typical, slow and fast corners with their mismatch samples and the planted faults.
Its last line is the verdict of `signoff`. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing
item is on the pending list, `signoff/pending`, with its reason. One bench at one corner runs with
`make bench BENCH=ring CORNER=ss`, and `make table` fits the pump table again from the model's measurements at tt,
ss and ff (about 13 minutes on eight cores).

`make crossings` runs each block's shortest bench once at four corners that the specification's ranges allow
beside the sign-off three (slow and cold, fast and hot at low supply, and passives against transistors), three
runs at a time, and prints one table of their rows. It is not part of `make test`, and its run of 2026-12-21
took 27 minutes on three cores. Two blocks fail there and are open: the output duty cycle at slow and cold and at
fast and hot, and the sampling detector at slow and cold. The reference manual Crossing corners describes the
corners and holds the results.

Sign-off
--------

`signoff run signoff/andsam.toml` holds every bench to the specification. The specification's limits are in the
locked file `signoff/andsam.limits.toml`, which the project copies in and never edits. `signoff/andsam.toml` adds
the cells, the benches and the project's own rows. The corners are tt (1.80 V, 27 C), ss (1.71 V, 125 C, passives
high) and ff (1.89 V, -40 C, passives low).

The locked limits describe the `logic_bench` row as run under Verilator. The logic bench runs under cocotb with
Icarus Verilog 13 instead, and the row is judged on its `failures` figure as the limit gives it.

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
| `loop` | the whole transistor loop at N = 25 from the leading side (`andsam_meas/loop.py`), its settling, and a 10 ps reference step against the model |
| `loop_lagging` | the same run at tt from the lagging side at N = 20, without the step |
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
gave the figures below, on the logic whose band and pump code are registered (19,416 um2 of cells in the CI of 15:45 UTC, on the same logic).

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
| `doc/` | design review findings, design failures, the model's and the logic's reference manuals, crossing corners, noise, `attempts/` on rows still missed, plots, and `runs/` with the console output of the run that the results table cites |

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
