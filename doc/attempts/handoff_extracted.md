# handoff_failures at ss with the extracted sampling detector (limit 0 of 256 starts)

The row is met on the schematic sspd (0 failures for both moduli at every corner, CI of 2026-12-21) and missed at
ss once every bench simulates the drawn block's extracted netlist. tt and ff stay at 0 in every attempt below. Each
figure comes from the model bench, run through `make table` (`signoff sim signoff/andsam.toml model --corner C`
at tt, ss and ff) on the branch `sspd-layout` on 2026-12-21, and is the number of the 256 starts (both sides, eight
divider-to-sampler delays, sixteen start phases) in which lock is not declared or the helper acts after it. The
codes are those of the committed pump table (3, and 4 in band 14) unless the row says otherwise; the code sweep
reran the hand-off alone on the ss measurements with `bench.handoff`.

| attempt | what was tried | N = 20 (band 13) | N = 25 (band 15) | real ring at ss, code 3: Kt1, balance from CP1's zero |
|---|---|---|---|---|
| 1 | the block as first drawn, pump table fitted on it | 256 | 256 | 87.5 uA, 249 ps |
| 2 | pulse and pulseb led to the row through the left end cell | 3 | 0 | 92.1 uA, 259 ps |
| 3 | bias lines led through the right end cell as well | 3 | 0 | 92.1 uA, 259 ps |
| 4 | pulse and pulseb from two equal drivers after the nand3, iso pfet 1.25 um | 20 | 27 | 83.5 uA, 41 ps |
| 5 | as 4, without the 20 fF gate capacitors on samp and dum | 7 | 15 | 94.4 uA, 33 ps |
| 5, codes | attempt 5's ss data at codes 2, 3, 4, 5, 6 for band 13 | 17, 7, 4, 2, 1 | | |
| landed | attempt 5's drawing on main, pump table fitted on it again (code 2 in bands 13 and 15) | 17 | 17 | |

Attempts 4 and 5 fixed what attempts 1 to 3 chased: the balance point now lies within 41 ps of CP1's zero at every
corner, the stand-in tap and the real ring read the same gain at ss (94.8 and 94.4 uA), and Kt1 is within 10 % of
the schematic's at every corner. The hand-off got worse all the same, and every failure starts with the reference
lagging. A traced failing start (N = 20, side -1, delay 0.125, start 0.188, code 3) shows why: the helper's first
burst (cycles 0 to 7) leaves a frequency error that moves the phase about 65 ps a reference cycle, so the phase
slips through more than two ring periods and out of the outer dead zone; a second burst (cycles 49 to 56) brings
it back, lock is declared at cycle 120, and the phase slips again until a third burst at cycle 135. The sampling detector cannot
brake a slip, because its charge averages to nearly zero over a ring period now that its characteristic is centred.
With the schematic's characteristic, which at ss reached only 5.9 fC above zero and 28.7 fC below it, the average
over a slip was a large pull in one direction, and it happened to brake the lagging side. The hand-off at ss
therefore rests on the helper leaving less frequency error, or on a detector whose average over a slip is
deliberately not zero, and no longer on the drawing.

The block went into the loop as attempt 5 drew it. `make table` fitted the pump table on it again (2026-12-21,
20:57 UTC, main), which gives code 2 in bands 13 and 15 and code 3 in bands 6, 7, 11 and 14, and the model's
evaluation with that table, rerun on the same measurements, fails 17 of 256 starts at ss for each modulus and
none at tt and ff. The table is fitted for bandwidth, and the hand-off is not a reason to move it, so the row
stands missed at ss with 7 and 15 (attempt 5, code 3) as its best figure.
