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
