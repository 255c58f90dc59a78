# vmid_settle_hold: vmid within 1 mV after a 10 uA load step, hold closed (at most 120 ns)

The row was missed at ss and is met now. Every figure here comes from bench `vmid_step`, run with `signoff sim
signoff/andsam.toml vmid_step --corner C` on a copy of the project on 2026-12-20. Only the bias block differed
between the attempts.

| attempt | what was tried | ss | tt | ff |
|---|---|---|---|---|
| 0 | vmid follower with a 120 uA tail (m=12), as first designed | 190 ns | | |
| 1 | 240 uA tail (m=24): settling on C1 and C2 goes with the follower's transconductance | 112 ns | | |
| 2 | 320 uA tail (m=32), kept | 97 ns | 56 ns | 31 ns |

Attempt 0's figure is the one recorded in `doc/failures.md` before this change. Attempt 1 met the limit with only
7 % to spare, so attempt 2 was kept. It costs 0.36 mW more than attempt 0. The full run of 2026-12-20, started
12:44 UTC, gave 97.3 ns at ss with attempt 2.
