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
       +--> pfd_dz (inner and outer dead zone) --> helper_cp: HP1 -> vctrl, HP2 <- x        |
              ^------------------------------------------------------------------------------+
       bias: 10 uA reference, pump and helper bias, vmid = vdd/2
```

The sub-sampling pumps are off while `hlp_act` is high, that is while the helper is acting, so that the two loops
never pull against each other.

Results
-------

Every figure below is from the schematic view (no block is drawn yet), with junction areas and the plan's
estimated wire loads, from one run: `signoff run signoff/andsam.toml` of 2026-12-20, started 12:44 UTC, whose
console output, as `signoff` printed it, is kept in `doc/runs/signoff-2026-12-20.log`. Its verdict reads SIGNOFF FAIL
because `signoff/pending` was written after that run had started; the thirteen items that failed in it are all
named on the list now. Rows with mismatch samples give mean - 3 sigma or
mean + 3 sigma of 20 samples, as the row says.

| figure | tt | ss | ff | limit | unit | bench |
|---|---|---|---|---|---|---|
| locked frequency error, last microsecond | -1.26 | -8.89 | -0.08 | within 100 | ppm | `loop` |
| helper pump pulses before hand-off | 6 | 5 | 6 | at least 1 | | `loop` |
| helper pump pulses in the locked window | 0 | 0 | 0 | 0 | | `loop` |
| hand-off, from the first helper pulse to its last | 0.127 | 0.102 | 0.126 | | us | `loop` |
| supply power, locked, output into 200 fF | 5.20 | 4.18 | 7.23 | 14 at tt | mW | `loop` |
| reference spur at 40 MHz (schematic sspd) | -38.8 | -39.5 | -39.5 | -32 at ss, extracted | dBc | `loop` |
| cycles where `hlp_act` departs from its definition | 0 | 0 | 0 | 0 | | `loop` |
| CPU time of the whole-loop transient | 2080 | 1910 | 2255 | 1800 (stretch) | s | `loop` |
| band margin of 0.8 and 1.0 GHz | 15.9 | 14.7 | 9.8 | at least 4 | % | `ring` |
| vtune input capacitance | 134 | | | | fF | `ring` |
| divider margin above the ring's highest frequency | 73.1 | 111.5 | 41.4 | at least 10 | % | `divider` |
| C1 multiplication, lowest (mean - 3 sigma) | 2.84 | 2.71 | 2.84 | at least 2.55 | | `pumps` |
| C1 multiplication, highest (mean + 3 sigma) | 3.24 | 3.42 | 3.23 | at most 3.45 | | `pumps` |
| helper net charge, lowest share of mid-window | 0.90 | 0.81 | 0.91 | at least 0.5 | | `helper` |
| output duty cycle, lowest (mean - 3 sigma) | 48.3 | 47.5 | 47.4 | at least 45 | % | `duty` |
| output duty cycle, highest (mean + 3 sigma) | 52.5 | 53.8 | 51.5 | at most 55 | % | `duty` |
| inner dead zone, larger of up and dn | 0.523 | 0.500 | 0.414 | at most 0.6 (own) | ns | `deadzone` |
| outer dead zone, larger of up and dn | 1.90 | 1.74 | 1.43 | at most 6 (own) | ns | `deadzone` |
| vmid settling after a 10 uA step, hold closed | 56 | 97 | 31 | at most 120 (own) | ns | `vmid_step` |
| hold settling of C1 and vtune to vmid, worst start | 333 | 484 | 235 | at most 1000 (own) | ns | `filter_hold` |

The ring, divider and pump benches were shortened after that run, and two of their figures moved because the
old benches mismeasured them (see the ring and sspd sections of the design failures). With the revised benches
the vtune input capacitance is 206 fF at tt (`signoff sim signoff/andsam.toml ring --corner tt`, 2026-12-20), and
the C1 multiplication is 2.92 at tt and 2.96 at ss at its lowest (mean - 3 sigma), and 3.21 at tt and 3.29 at ss
at its highest (mean + 3 sigma), from `signoff sim signoff/andsam.toml pumps --corner tt --samples 20` and
`--corner ss` of 2026-12-21. The pump bench was not rerun with samples at ff.

The spur row binds the extracted sampling block at ss, so the spur figures above, from the schematic, do not
sign it. The phase-domain model (jitter, loop bandwidth, phase margins, lock time, hand-off sweep, search margin,
agreement with the transistors), the logic's flow, the layout and the datasheet are not built yet;
`signoff/pending` lists each with its reason, and `.ci/run` prints that list whole. The control logic and its
bench came after that run, and their figures are in the Verification section of Control logic.

Plots, drawn by `make plots` from the same run: the ring's tuning curves at tt (`doc/tuning_tt.png`) and the
whole transistor loop locking at tt (`doc/lock_tt.png`).

![tuning curves at tt](doc/tuning_tt.png)
![lock transient at tt](doc/lock_tt.png)

Running it
----------

The machine needs ngspice, the SKY130 kit under `$PDK_ROOT`, Python 3 with `venv`, Icarus Verilog 13 for the
logic bench, and `signoff`, the sign-off tool that this project is judged by. `make logic-synth` also needs Yosys
with `read_slang`. On a fresh machine, from the clone:

```
make loop      # sets up .venv, then runs the whole transistor loop at the typical corner and prints its figures
make test      # sets up .venv, then runs the unit tests and signoff run signoff/andsam.toml, whole
```

`make loop` takes about 40 to 45 minutes of one core: 2655 s of CPU at tt in the run above, on a machine busy with
the other benches, of which the closed-loop transient took 2080 s. It prints the loop's figures and a line for
each of the bench's rows. It ends with make's `Error 1`, because `signoff sim` exits non-zero while a row of the
bench has no value, and `model_match` has none until the phase-domain model is built (it is on the pending list).
Run on a clean clone on 2026-12-20, it printed the figures of the table above for tt and then that error.
`make test` runs every bench at the typical, slow and fast corners with their mismatch samples and the planted
fault, and takes over an hour on eight cores (the run above took 108 minutes, with two other loop runs beside it).
Its last line is the verdict of `signoff`. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the
pending list, `signoff/pending`, with its reason. One bench at one corner runs with
`make bench BENCH=ring CORNER=ss`.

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
sspd with a stand-in tap at every pump code, the detector deck (`benches/detector.spice`, the ring at 1.0 GHz with
its loop loads as the sspd's tap, which scales the stand-in's gains to the real ring's), the helper, dead-zone and
filter-hold decks, and the jitter's `.noise` and impulse-sensitivity runs. `doc/model.md` gives its method.

The whole-loop run takes the band that the logic's search picks from ring-only runs with the real loads, measures
the pumps at the table's code, the detector, the filter, the dead zones and the helper, and asks the model when the
loop will have settled from its start. It then starts the closed loop with vctrl, x and vtune preset and the
reference 0.3 ns beyond the outer dead zone, lets the helper act and hand over, and steps the reference by 10 ps
once the model's drift is under 0.2 ps a microsecond. It judges the microsecond before the step, and compares the
next microsecond with the model's response to the same step (`model_error_pct`, the largest difference over the
40 cycles after the step as a share of the step). So that no settling residue enters, the transistors' response
is taken less the straight line fitted to the locked microsecond before the step, and the model's less its own
unstepped run from the same start.
The behavioural twins in `spice/beh/` served only to close the loop first (`make twins`), and no run that signs
anything uses them.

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
