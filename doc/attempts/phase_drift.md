# phase_drift: divided-minus-reference phase drift before the 10 ps step (within +-0.2 ps/us)

The row is missed at tt and met at ff. Every figure here comes from the `loop` bench, run with `signoff sim
signoff/andsam.toml loop --corner C --out build/...` on 2026-12-21, except where a run is named otherwise.

| attempt | what was tried | tt | ss | ff | cost |
|---|---|---|---|---|---|
| 1 | step 12 cycles after the model's settling (drift under 0.2 ps/us), judged over the 40 cycles before it | 0.637 ps/us (step at cycle 134) | about 0.6 ps/us, read from the run's waveform (step at 209; the bench stopped on a script fault after the transient) | 0.058 ps/us (step at 124) | tt transient 1316 s of CPU |
| 2 | step 40 cycles later than attempt 1, with a 40 ps time step in place of 20 ps to hold the CPU time | -0.056 ps/us (met; step at 183) | | | tt transient 1069 s, model_error_pct 11.2 % against 4.7 %, and the 1.0 GHz vtune read 6 mV off |
| 3 | the ring alone, with its loop loads and vtune held at 0.8795 V in band 11 at tt, for 4 us | the ring's frequency rises 270 ppm over 3.3 us, by 90 kHz in the first 0.3 us and 8 kHz in the last, with the floating bank plates flat within 1 mV | | | 4 us of the ring alone |

Attempt 1 left a slow tail in the transistor loop that the model does not have. At tt the phase settled from
-80.20 ps at cycle 84 to -79.16 ps at cycle 132. At ss it had settled by cycle 150 and then rose steadily, from
61.55 ps at cycle 152 to 62.38 ps at cycle 208, while vtune fell by 70 uV a microsecond. Attempt 3 shows where the
drift comes from: the ring's own frequency at a fixed vtune creeps up for microseconds after the run starts from
its operating point, and the loop's phase error follows the slowing creep. The creep is smaller when cold, which
fits the ff result. Its source inside the ring is not found yet (the deck of attempt 3 is in no bench; it was run by
hand from a copy of the loop bench's ring deck).

Attempt 2 meets the row, but only by running 1 us longer. At the 20 ps step that the loop needs for 1.0 GHz
edges, that costs about 5 CPU-minutes a corner, and the ss run already settles in 160 cycles at the most the CI
budget allows (`LAST_STEP_CYCLE` in `andsam_meas/loop.py`), so the row stays pending with its best figure of
attempt 1 (0.637 ps/us at tt) until the creep is removed in the ring.
