# phase_drift: divided-minus-reference phase drift before the 10 ps step (within +-0.2 ps/us)

The row is missed at tt and ss and met at ff. Every figure comes from the `loop` bench, run with `signoff sim
signoff/andsam.toml loop --corner C --out build/...` on 2026-12-21, in a copy of the tree where the attempt changed
a constant of `andsam_meas/loop.py`.

| attempt | what was tried | tt | ss | ff | cost |
|---|---|---|---|---|---|
| 1 | step 12 cycles after the model's settling (its drift under 0.2 ps/us), judged over the 40 cycles before it (kept) | 0.637 ps/us, step at cycle 134 | 0.68 ps/us, step at cycle 209, read from the run's waveform (the bench stopped on a script fault after its transient) | 0.058 ps/us, step at cycle 124 | tt transient 1316 s of CPU |
| 2 | step 40 cycles later, with a 40 ps time step in place of 20 ps to hold the CPU time | -0.056 ps/us (met), step at cycle 183 | | | tt transient 1069 s; `model_error_pct` 11.2 % against 4.7 %, and the 1.0 GHz vtune read 6 mV off |
| 3 | step 32 cycles after the model's settling, at the 20 ps time step | 0.361 ps/us, step at cycle 154; `model_error_pct` 5.2 % | | | tt transient 1704 s of CPU, 30 % more than attempt 1 |
| (ss) | step no later than cycle 160 to save CPU time | | -4.07 ps/us, `model_error_pct` 57.6 % | | not kept: the loop was still settling |

Attempt 3 halves the drift at tt for 30 % more CPU time, which the ss run, the longest, cannot afford within
the CI budget, and still misses.

The slow tail is the ring's own creep. At fixed vtune the ring's frequency rises by 200 to 500 ppm over its first
microseconds after a start from the operating point, because the switched-off band capacitors of one stage start
with the whole supply across them and the off switch's junction pumps their floating plates up for microseconds
(Ring frequency creep after a start from the operating point). The loop follows the creep with a slowly changing
phase error. A resistor across each band capacitor removes the creep in the ring alone, but it moves every band's
frequency, so the fix waits for the band table to be measured again. Attempt 2 meets the row only by running
1 us longer at a time step that distorts the ring. The row stays pending with its best figure at the 20 ps step,
0.637 ps/us at tt.

## Attempt 4: a resistor across each band capacitor

A `sky130_fd_pr__res_xhigh_po` w=0.35 l=14 (about 100 kohm) from each `bankN` to the stage output, four in every
`ring_stage`, as proposed in Ring frequency creep after a start from the operating point. It was run with `signoff
sim signoff/andsam.toml ring --corner C` and `model --corner ff` on 2026-12-21 in a copy of the tree (the model's
noise groups gained the four resistors). The band margins became 16.79 / 13.69 / 7.64 % at tt / ss / ff (against
15.9 / 14.7 / 9.8 % without them), but the model's `search_margin` at ff fell to 2.355 %, under its limit of 4 %,
because the resistors' parasitics move the bands unevenly. The fix was not kept, because it breaks a met row. The
loop run was not reached. The band bank has to be re-sized with the resistors in place before the fix can land.

The whole loop's locked window now starts no earlier than 160 cycles after the start (Design failures, a locked
window that came before the ring's creep had faded), so the figures after 2026-12-22, 21:32 UTC come from a later
window than those above: 0.168 ps/us at tt, 0.793 at ss and 0.038 at ff in that clean-clone CI. This is no attempt
on the creep itself, which stays until the band bank holds its off plates.

## Attempt 5: held off plates and a larger bank

Each band capacitor now has a keeper, one minimum `sky130_fd_pr__pfet_01v8` (w=0.42 l=0.15) from its plate `bankN`
to the stage output, gated by the bit's select line. It conducts only while the bit is off, and then only while
the output is high, so an off capacitor carries no charge and its plate swings inside the rails. The switched-on
capacitors see no added path to a rail, so there is no resistive loss in any band. The keepers load every band,
which slowed the fast bands, and the bank unit went from 21.4 to 22.7 fF (every bit 6 % larger, the fixed load
unchanged) so that the slowest band still reaches low enough at ff. The whole loop was not run with this attempt,
so the row's own figure is still the one above.

The creep was measured with `python3 -m andsam_meas.creep` on each corner's ring bench run, at the band and vtune
that the ring bench finds for 1.0 GHz, over a 2 us transient from the operating point (20 ps steps, trap, one
thread). The creep is the change of frequency from the 0.3 us window at 0.1 us to the one at 1.6 us. The runs
before the change used the ring runs of commit cc15f92, and those after it the runs of commit 5a5ba32, all on
2026-12-23 between 03:40 and 03:56 UTC.

| corner | before: band, vtune | first window (MHz) | creep (ppm) | after: band, vtune | first window (MHz) | creep (ppm) |
|---|---|---|---|---|---|---|
| tt | 11, 0.8795 V | 998.851 | 206.2 | 11, 0.9124 V | 1000.025 | 0.0 |
| ss | 15, 0.9209 V | 1000.253 | 484.2 | 15, 0.9441 V | 1000.562 | -0.1 |
| ff | 3, 0.9685 V | 1000.895 | 25.7 | 4, 0.9389 V | 1000.515 | 0.1 |

The table gives the bank's and the model's rows before and after, each at tt, ss and ff. The figures before come
from the clean-clone CI of 2026-12-22, started 21:32 UTC (the ring bench at commit cc15f92 gave the same band
margins again on 2026-12-23, started 02:52 UTC). Those after come from `signoff sim signoff/andsam.toml ring
--corner C` (started 03:07 UTC) and `signoff sim signoff/andsam.toml model --corner C -j 1` (started 03:10 UTC,
all three at once, 27 minutes each), on 2026-12-23 at commit 5a5ba32.

| row | limit | before tt / ss / ff | after tt / ss / ff |
|---|---|---|---|
| `band_margin` (%) | at least 4 | 15.88 / 14.68 / 9.805 | 15.26 / 12.97 / 13.19 |
| `search_margin` (%) | at least 4 | 13.31 to 13.91 / 12.62 to 14.15 / 4.479 to 13.87 | 12.82 to 13.42 / 12.74 to 12.97 / 7.922 to 14.54 |
| `ss_bandwidth` (MHz) | 1 to 4 | 1.677 to 2.553 / 1.423 to 1.89 / 2.002 to 2.898 | 1.654 to 2.498 / 1.092 to 1.865 / 1.949 to 3.103 |
| `ss_phase_margin` (deg) | at least 45 | 59.18 to 68.21 / 62.64 to 70.39 / 56.95 to 65.58 | 59.41 to 68.25 / 62.67 to 70.39 / 56.16 to 65.32 |
| `helper_phase_margin` (deg) | at least 45 | 61.46 to 63.99 / 65.55 to 66.33 / 54.25 to 59.42 | 61.33 to 63.99 / 65.48 to 66.33 / 54.38 to 59.62 |
| `lock_time` (us) | at most 20 | 13 / 13 to 14.6 / 11.4 to 13 | 13 / 9.8 to 14.6 / 11.4 to 13 |
| `handoff_sweep` | at most 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| `jitter` (ps) | at most 15 | 1.917 to 1.987 / 2.962 to 3.062 / 1.486 to 1.495 | 1.951 to 1.980 / 2.946 to 3.063 / 1.411 to 1.490 |
| `handoff_share` (pending) | at most 0.5 | 0.6821 to 0.8251 / 0.8156 to 1.014 / 0.644 to 0.7272 | 0.6844 to 0.7848 / 0.8282 to 1.019 / 0.6577 to 0.6702 |

The band plan holds at every corner. The fastest band's top at ss is 1.130 GHz (1.147 before), the slowest band's
bottom at ff is 0.6945 GHz (0.7216 before), and adjacent bands overlap by at least 32.0 %. At 1.0 GHz the ring
draws 3.10 mW at tt against 2.98 mW before, because the same band now runs at a higher vtune, and its duty at
`out` is 49.99 % against 49.97 %.

The lowest sub-sampling bandwidth at ss fell from 1.423 to 1.092 MHz. Band 15 at ss is 1.5 % slower with the
keepers, so its bottom, 0.8068 GHz before, now lies under 0.8 GHz, and N = 20 gains a lock point at vtune 0.571 V,
16 mV above the window's bottom, where the ring's gain is lowest (Kvco / f of 0.468 /V). The search picks bands
12 and 13 for 0.8 GHz over its whole sweep, never this one, but the row judges every lock point. Taking the
keepers' load out of the fixed capacitor would move that bottom back to about 0.807 GHz. It was not run.

At the four crossings the ring bench's band margin is 14.73 % (`ss_cold`), 17.75 % (`ff_hot_low`), 17.76 %
(`ss_passives_low`) and 17.61 % (`ff_passives_high`), from `signoff sim corners/crossings.toml ring --corner X`
(started 03:44 to 03:48 UTC). The logic bench's ring tables were written again from the three ring runs above
(`python3 tests/cases/ring_cases.py --runs build/s106 --reuse`), and `signoff sim signoff/andsam.toml logic`
(started 03:53 UTC) gave 0 failures.

The keepers load `out` only while it is high, so the duty rows were run again too (`signoff sim
signoff/andsam.toml duty --corner C -j 1`, 20 samples, started 03:59 UTC). Over 0.8 and 1.0 GHz, mean - 3 sigma to
mean + 3 sigma, the output's duty is 48.47 to 52.05 % at tt, 47.92 to 53.02 % at ss and 47.61 to 51.02 % at ff,
against 48.26 to 52.46 %, 47.54 to 53.82 % and 47.37 to 51.53 % in the clean-clone CI of 2026-12-22, 21:32 UTC.

The whole loop with the held-plate bank, the window ending 12 cycles after the model's settling and no earlier
bound, and the pump table of the schematic detector (loop and loop_lagging benches, `signoff sim
signoff/andsam.toml loop --corner C -j 1` on commit f233c96's tree, 2026-12-23, all four started 05:56 UTC):

| run | model's settling (cycles) | step at cycle | phase drift (ps/us) | phase spread (ps) | transient CPU (s) |
|---|---|---|---|---|---|
| loop, tt | 120 | 132 | 0.149 | 0.147 | 2643 |
| loop, ss | 135 | 147 | 0.092 | 0.104 | 2673 |
| loop, ff | 91 | 103 | -0.518 | 0.614 | 2278 |
| loop_lagging, tt, N = 20 | 121 | 133 (no step) | -1.314 | 1.505 | 2253 |

The creep is gone, and the row is met at ss for the first time. At ff and on the lagging start the window now comes
while the transistor loop is still settling, earlier than the model says. A later window would meet them at about
7 CPU-minutes a 20 cycles on this machine, which CI's time can't carry yet, so both rows stay pending with these
figures.
