# ci_time: clean-clone CI within 45 minutes on 8 cores

The row is missed. The clean-clone CI of commit 1f024cf, the first with the drawn block in every bench that ended
green, took 6,243 s, 104 minutes (attempt 4). The last one of main before the drawn block returned took 95 minutes
(5,699 s, the landing CI of commit 7054791). On this machine each whole loop's transient, 3.3 to 4.4 simulated
microseconds, takes 43 to 46 CPU-minutes on one thread, and signoff starts the loop benches only after every block
bench and mismatch sample ahead of them in the row order (about 30 minutes in).

Attempts 1 to 3 were runs of a shortened deck or of one bench. Attempts 1 and 2 change the simulator's numerics
and were refused on accuracy. Attempt 3 was kept because it changes only when runs start.

| attempt | what was tried | figure | run | kept |
|---|---|---|---|---|
| 1 | ngspice device bypass (`.options bypass=1`), which skips a device's evaluation while its terminal voltages stay within tolerance | loop deck, first 300 ns at tt: 110 s against 142 s of CPU (-22 %) with the same time points; pump bench at tt, nominal: C1's multiplication -0.385 to 3.498 against 3.037 to 3.080 without bypass | loop deck of the tt loop bench of commit f233c96's tree, run by hand on one thread, 2026-12-23, 09:10 UTC; `signoff sim signoff/andsam.toml pumps --corner tt --samples 0 -j 1` in two copies of the tree, 09:30 UTC | no: the pump charges are wrong |
| 2 | a longer time step: the loop deck at 40 ps in place of 20 ps, the pump bench at 41 ps in place of 13 ps | loop deck, first 300 ns at tt: 99 s against 142 s, but the output ran about 4,000 ppm slow over its first 60 ns (80 ps every 20 ns); pump bench, nominal: 2.952 to 3.099 at tt, 2.675 to 2.942 at ss and 3.148 to 3.601 at ff, against 3.037 to 3.080, 2.999 to 3.084 and 3.087 to 3.099 at 13 ps, for 1.7 against 2.6 to 3.0 minutes a run | the same loop deck, 09:10 UTC; `signoff sim signoff/andsam.toml pumps --corner tt,ss,ff --samples 0 -j 3` in two copies of the tree, 09:37 UTC | no: the ring's frequency and the multiplication move, and the ff maximum misses its row |
| 3 | the run order: the lagging start at N = 20 runs beside the leading start in the loop bench at tt, instead of as a bench of its own that signoff started after every other bench (52 minutes into the clean-clone CI of commit d8e785b); the model bench's eight pump gain runs go four at a time instead of one after another | with the drawn block in every bench, the clean-clone CI of commit 8c1ef7e took 7,409 s (123 minutes): block benches 42 minutes, whole loops to about 111 minutes, faults 12 minutes; the lagging start ended with the other loops | clean-clone CI of commit 8c1ef7e, 2026-12-23, started 09:44 UTC, beside two other runs for most of its time (`doc/runs/ci-2026-12-23-0944-drawn.log`) | yes, with the drawn block taken out again (commit 0419830), whose clean-clone CI took 5,590 s, 93 minutes (2026-12-23, started 12:00 UTC, `doc/runs/ci-2026-12-23-1200.log`) |
| 4 | less work and a priority, with the drawn block in every bench (commit 1f024cf): the loop and model benches make the detector, helper-charge and dead-zone runs once a corner, through a store in signoff's spec folder keyed by each run's text and included files (`andsam_meas/runner.py`); the lagging start takes the leading start's runs; the helper deck runs in parts, the helper bench the two that its figures need (179 against 454 CPU-seconds at tt, every figure equal) and the model and loop benches the four width parts side by side (the same tables to every printed digit); the pump bench starts from the drawn block's lock point (6 jobs in place of 7 at tt and ss, the multiplication within 0.002); the model bench's own runs at niceness 10 | 6,243 s, 104 minutes, green (SIGNOFF OPEN with every miss pending, all three faults caught, `signoff/sspd.toml` SIGNOFF PASS): the loop benches began 33 minutes in, their transients about 48 minutes in (2,559 to 2,785 CPU-seconds each), the last ended 94 minutes in, and the faults took 587 s; model bench 38 to 39 minutes, helper 3.6 to 4.0, pump runs 1.9 to 4.2 each | clean-clone CI of commit 1f024cf, 2026-12-23, started 17:44 UTC (`doc/runs/ci-2026-12-23-1744.log`), on an otherwise idle machine | yes |

The behavioural twins of the ring and the divider (`spice/beh/`), which the specification's two-run substitute would
put in its settling run, were timed on the same 300 ns of the loop deck, each run on one thread beside the others
(2026-12-23, 09:10 to 09:20 UTC). With both twins the deck took 136 s against 142 s for the transistor deck,
because the divider twin's event-driven edges added 47 % more time points (22,934 against 15,615). With the ring's
twin alone the time points stayed at 15,552, and the run took 160 s while the machine's load rose, so its share is
below what these runs resolve. The other blocks' transistors (sspd 152, helper 126, PFD 102 of about 530) carry
most of the load, so a settling run with both twins would cost nearly as much as the whole loop, and the
substitute was not built.

A reading of this change after the CI of commit 0419830 found two things left for the next attempt. At tt the
lagging start measures the detector, the helper's charges and the dead zones again, although they are the same
runs at the same corner as the leading start's, and the detector run is the longest of the bench's measurements.
The model bench's four gain runs also add to the runs that the loop benches' measurements share the cores with.
Both were left as they are, because no CI would have checked a change before this tree lands.

Before attempt 4's run, the same tree with `signoff/sspd.toml` and the flow at niceness 10 as well ran as the
clean-clone CI of 2026-12-23, 16:06 UTC (`doc/runs/ci-2026-12-23-1606-stopped*`). Its loop benches began 29 minutes
in, their transients about 43 minutes in, and the last ended 89 minutes in, but two of the block configuration's
pump runs passed their 30-minute time-out behind the loop's runs, and the model bench at ss stopped on a pulse run
too short for the drawn block (Design failures, sections Noise model and sspd layout). It was stopped by hand at
17:44 UTC in its faults group; its log's last line says exit 0 because `.ci/run` prints its trailer on any exit,
and the make line after it shows the stop. The whole loop's transient, 2,444 to 2,737 CPU-seconds there for 3.3 to
4.4 simulated microseconds, is now the longest part: at this machine's speed no order of the other benches brings a
clean-clone CI near 45 minutes while each whole loop runs that long on one thread.

The clean-clone CI of commit da4168f (2026-12-23, started 22:03 UTC, `doc/runs/ci-2026-12-23-2203*`) ran the work of
attempt 4 with the corrected hand-off budget, the helper's current rows and the logic's `acq` added. It took 2,644 s,
44 minutes, green: the loop benches began 13 minutes in, each whole loop's transient took 1,071 to 1,158
CPU-seconds, the spec group 2,314 s and the faults 267 s. That is 2.4 times faster than attempt 4's run on the
machine of five hours earlier, the same ratio as its transients' CPU time, so the difference is the machine's speed,
not the work. The row stays pending until a CI holds 45 minutes on the slower machines of this kind too.
The clean-clone CI of commit 9e551ce (23:07 UTC, `doc/runs/ci-2026-12-23-2307*`) took 2,317 s, 39 minutes, on the
same machine, with every figure equal to the 22:03 UTC run's and transients of 863 to 986 CPU-seconds.
The clean-clone CI of commit a1d0f95 (23:51 UTC, `doc/runs/ci-2026-12-23-2351*`) took 2,206 s, 37 minutes, with every
figure equal again and transients of 840 to 965 CPU-seconds.
