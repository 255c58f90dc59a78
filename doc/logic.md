# Control logic

The control logic `andsam_ctrl` picks the ring band before the loops close, supervises lock afterwards and holds
the register block. It is synthesisable SystemVerilog in `rtl/`, one module a file. Almost all of it runs on the
40 MHz reference. A Gray counter of the divided clock and the reference-loss watchdog run on `div`.

| module | clock | contents |
|---|---|---|
| `andsam_ctrl` | both | top: synchronisers, reference beat, output gating |
| `andsam_sequencer` | `ref_clk` | start-up, band search, acquisition, lock and loss of lock, time-out, band and pump code |
| `andsam_regs` | `ref_clk` | APB3 register block and pump table |
| `andsam_gray_counter` | `div` | free-running 10-bit Gray count of divided edges |
| `andsam_watchdog` | `div` | reference-loss watchdog |
| `andsam_sync` | either | two-flop synchroniser, rising or falling edge |
| `andsam_reset_sync` | either | reset release synchroniser |
| `andsam_pump_table_pkg` | | reset values of the pump table, written by the model's generator |

## Ports

The reference input is named `ref_clk` because `ref` is a SystemVerilog keyword. Every other analog-side name
matches the `andsam` top.

| port | direction | width | meaning |
|---|---|---|---|
| `ref_clk` | in | 1 | 40 MHz reference |
| `div` | in | 1 | divided clock from the divider, near 40 MHz |
| `rst_n` | in | 1 | reset, active low, asserted asynchronously |
| `hlp_act` | in | 1 | high during reference cycle k+1 when the helper pump received a pulse in cycle k |
| `band` | out | 4 | ring band, 15 fastest |
| `pcode` | out | 3 | sub-sampling pump code, `table[band]` or the manual code |
| `n25` | out | 1 | 1 for N = 25, 0 for N = 20 |
| `hold` | out | 1 | ties vctrl and x to vmid |
| `ss_en` | out | 1 | sub-sampling pumps on |
| `hlp_en` | out | 1 | helper loop on, and low holds the PFD in reset |
| `lock` | out | 1 | lock declared |
| `acq` | out | 1 | acquisition gear of the loop filter and the helper pump, high while the loops are closed and lock is not declared |
| `psel`, `penable`, `pwrite` | in | 1 | APB3 control |
| `paddr` | in | 8 | byte address of a 32-bit register |
| `pwdata` | in | 32 | write data |
| `prdata` | out | 32 | read data, 0 outside a read access |
| `pready` | out | 1 | always 1 |
| `pslverr` | out | 1 | refused access |

Every analog-side output comes straight from a flop. `hold`, `ss_en`, `hlp_en`, `lock` and `acq` are also gated by
the watchdog's loss signal. `lock` and `acq` come from flops on the falling reference edge and every other output
from the rising edge. `band` and `pcode` are flops of the sequencer that load only on a reference edge with `hold`
asserted both before and after it, so the ring and the pumps never see a band or code change while a loop is closed.

## Start-up

Reset is asserted asynchronously in both clock domains and released through two flops in each. From reset `hold`
is 1, both loops are off, the band is 8, `pcode` is `table[8]` and N is 25. The bias start then takes 40
reference cycles (1 us), during which C1 and C2 charge to vmid. The search begins at the end of the bias start
and only after the start bit has been written. A start written during the bias start is kept and acted on when
the bias start ends. The start bit does not survive a reset.

## Band search

The search is a 4-step binary search from band 8 with `hold` asserted. Each step sets the trial band, waits 16
reference cycles for the ring to settle and then counts divided edges over a window of 32 reference cycles
(steps 1 to 3) or 128 (step 4). A trial passes when its count is at most the window length, that is when the ring
runs at or below N x fref, and then it keeps its bit. Three steps of 48 cycles and a final one of 144 take
288 cycles (7.2 us).

The two bands that bracket the target are b, the highest band that passed, and b + 1. One of them was counted in
step 4 and the other earlier over 32 cycles. Both counts are scaled to 128 cycles and the band whose count lies
nearer 128 is chosen, with a tie going to the band counted in step 4. When no trial passed, band 0 is the only
candidate, and when every trial passed, band 15 is.

## Acquisition and lock

The picked band and its code load on the last edge of the search, and one cycle later `hold` is released and
`hlp_en` and `ss_en` are asserted. The divided count is then read over back-to-back windows of the lock-window
length (64 cycles from reset). Lock is declared at the end of a window in which `hlp_act` stayed low on every cycle
and the count lies within one of the window length. Lock can therefore take up to two windows after the helper
falls silent.

The lock window is limited to 160 cycles so that the acquisition and two windows fit into the 480-cycle time-out.
The first window always holds helper activity, so a loop that acquires in A cycles locks by A plus two windows at
the latest. The acquisition allowance of 160 cycles (4 us) and this ceiling are sized on the model's acquisition:
the bench's loop model needs 160 cycles to slew vtune across the whole 0.6 V control window, and from vmid its
longest acquisition in any band that holds N x fref is 88 cycles at tt and ff and 65 at ss, for N = 20 and 25
(`python -m pytest -q -s tests/test_loop_model.py -k acquisition`, 2026-12-22, 15:08 UTC). The whole transistor
loop, started from the state that the logic leaves at loop closure at vmid, can take longer than 160 cycles to hand
off at ss and ff, so a lock window near 160 is not assured to lock before the time-out there. The default window of
64 is the setting to use. A larger window would leave the time-out to step the band of a loop that is about to lock,
and from 241 cycles up lock could never be declared at all.

The `lock` pin rises half a cycle after the STATUS lock bit is set, on the falling reference edge.

While locked, `hlp_act` high in any cycle or a window count outside the window length plus or minus one clears
`lock` and sets the sticky loss-of-lock flag. With automatic restart enabled the whole search then runs again.
Without it the loops stay on and lock may be declared again in the same band, with no time-out.

If lock has not been declared 480 cycles (12 us) after acquisition began, the band is stepped once toward the side
that the last window count shows. A count below the window means the ring is slow, so the band rises by one, and a
count above it lowers the band by one. An equal count steps toward the other bracketing band. The step is made
under hold. The loops are turned off and `hold` asserted on the time-out, the new band and its code load one cycle
later, and after 16 cycles of settling acquisition starts again with a new time-out. The searching bit of STATUS
stays 0 through this settle. A second time-out, or a step that would leave bands 0 to 15, sets the
calibration-failure flag, asserts `hold` and turns both loops off. Lock is never declared again until a new start.

## Acquisition gear

`acq` selects the acquisition gear, in which R1 of the loop filter is raised and the helper pump scaled down. It is
high while the loops are closed and lock is not declared, and it changes only on a falling reference edge, between
the detector's samples on the rising edge. It rises on the first falling edge after `hold` is released and falls on
the falling edge on which `lock` rises. A loss of lock without automatic restart keeps the loops on, so `acq` rises
again on the edge on which `lock` falls and stays high until lock is declared again.

When the sequencer opens the loops (on a time-out, a calibration failure, a change of N or a loss of lock with
automatic restart), `acq` falls on the falling edge before `hold` is asserted. It is therefore never high under
hold, and a restart from lock leaves it low throughout. `acq` is 0 in reset, through the bias start and the search,
after a calibration failure and after a reference loss. In manual mode it follows the same rule. The analog blocks
do not take `acq` yet.

## Change of N

A write that changes the N bit clears lock, asserts `hold` and restarts the whole search, whatever the
automatic-restart setting, because a band chosen for one N need not reach the other. The new N reaches `n25` on the
same edge as `hold`, and band 8 loads one edge later. Every restart from a closed loop waits for `hold` this way, and
the search's first 16 settling cycles count from the band's load. A write of the same N changes nothing. Before the
first start, after a calibration failure and while idle after a reference loss the N bit only changes `n25`.

## Manual mode

With the manual bit set when a run begins, the band and pump code come from the manual register and no search is
made. The loops close two reference cycles after the start bit is written (or at the end of the bias start, for a
start written during it), and lock detection runs as in acquisition, without the time-out. A restart from a
running loop in manual mode holds for 16 cycles first. The mode bit is read only when a run begins.

A write to the manual register or the pump table reaches `band` and `pcode` only while they are held, that is
before a run, during the search and after it has ended. A write made while the loops are closed takes effect at
the next run.

## Reference loss

The reference domain advances a two-bit Gray count (the beat) on every reference edge. The watchdog in the divided
domain synchronises the beat through two flops and declares the reference lost when it has not moved for two divided
cycles in a row. It is armed by the first beat after reset, so a reference held in reset is not taken for a lost
one. When the reference is lost the watchdog clears `lock` and `acq`, asserts `hold` and turns both loops off
through the output gating, without the reference clock. Reset and this gating are the only paths by which `acq`
changes off a falling reference edge, and with the reference stopped the detector takes no samples. Lock is cleared
at the fourth divided edge after the first missing reference edge, or the fifth when a divided edge falls inside the
synchroniser's aperture.

The watchdog stays quiet while the divided clock runs between 0.27 and 2 times the reference. The beat repeats
every four reference edges, which sets the lower end, and a divided clock over twice the reference can see two
cycles without a beat. A single toggle would alias below about 0.67 of the reference, and at ss the band-8 step of the search runs the ring at 0.57 of 1.0 GHz. At ff and
N = 20 the fastest band that the search counts runs at 1.62 times the reference. Both figures are from the ring
bench tables in `tests/cases/` (`signoff sim signoff/andsam.toml ring --corner ss` and `--corner ff`, schematic,
2026-12-20).

The lost level is synchronised into the reference domain, where it sets the reference-loss flag when the reference
returns. A running loop then waits until the watchdog has seen eight beats and released its hold. With automatic
restart the whole search runs again, and without it the logic waits for a start bit. If lock was declared when the
reference stopped, the loss-of-lock flag is set as well. The reference-loss flag stays set until it is cleared.

## Clock-domain crossings

| signal | from | to | scheme |
|---|---|---|---|
| divided count | `div` | `ref_clk` | 10-bit Gray count, two flops on the falling reference edge, decoded after them |
| `hlp_act` | analog, on the rising reference edge | `ref_clk` | two flops on the falling reference edge |
| beat | `ref_clk` | `div` | two-bit Gray count, two flops |
| watchdog lost | `div` | `ref_clk` | two flops (it also gates the analog outputs directly) |
| `rst_n` release | pin | each domain | two flops, asynchronous assertion |

In lock the divided edge lies near the rising reference edge, so the count is read half a period away from it. A
read that still falls on a changing count returns one of two neighbouring values, because only one Gray bit
moves, and the lock test accepts a difference of one for that reason.

## State sequence

| state | `hold` | loops | `acq` | leaves |
|---|---|---|---|---|
| bias | 1 | off | 0 | after 40 cycles, to idle or to a run if a start is pending |
| idle | 1 | off | 0 | on the start bit |
| settle | 1 | off | 0 | 16 cycles after the band loads, to count (to track in manual mode, to acquire after a time-out step) |
| count | 1 | off | 0 | after the window, to the next settle or to acquire |
| acquire | 0 | on | 1 | to locked, or on the time-out to settle with the next band or to failed |
| track | 0 | on | 1 | to locked (manual mode, or after a loss of lock without restart) |
| locked | 0 | on | 0 | on loss of lock, to a new run or to track |
| failed | 1 | off | 0 | on the start bit |
| lost | 1 | off | 0 | when the watchdog releases, to a new run or to idle |

`hold` and the loop enables follow the state one reference cycle later from flops of their own, so that a state
change cannot glitch them. On entry to settle from a closed state the band therefore waits one more cycle, until
`hold` is asserted. `lock` follows the sequencer's lock flop half a cycle later, on the falling edge. `acq` is
registered on the same edge and is high when the state and the loop enables both show closed loops and lock is not
declared.

## Timing figures

| parameter | value | note |
|---|---|---|
| bias start | 40 cycles (1 us) | `BIAS_CYCLES` |
| settling before a count | 16 cycles | `SETTLE_CYCLES` |
| search windows | 32 and 128 cycles | `STEP_WINDOW`, `FINAL_WINDOW` |
| whole search | 288 cycles (7.2 us) | |
| acquisition time-out | 480 cycles (12 us) | `TIMEOUT` |
| lock window | 64 cycles from reset, 16 to 160 | register, `WINDOW_MAX` of `(TIMEOUT - ACQUISITION) / 2` |
| acquisition allowed for | 160 cycles (4 us) | `ACQUISITION` |
| time-out band step | 1 cycle to `hold`, 1 to the band, 16 of settling | |
| lock tolerance | plus or minus 1 count | `LOCK_MARGIN` |
| reference loss to lock cleared | 4 divided cycles | `QUIET_LIMIT` of 2 |
| watchdog release | 8 beats | `REARM_BEATS` |
| divided count | 10 bits | `COUNT_WIDTH` |

## Registers

The registers are 32 bits wide at word-aligned byte addresses. A write that the design cannot take is refused
with `pslverr` and changes nothing: a reserved bit set, a read-only bit set, a lock window outside 16 to 160, any
write to a read-only register, and any access to an unmapped or unaligned address. Reserved bits read 0.

| address | name | access | fields |
|---|---|---|---|
| 0x00 | CONTROL | read, write | bit 0 start (reads 0), bit 1 N select (1 for 25, reset 1), bit 2 automatic restart (reset 1), bit 3 manual mode (reset 0) |
| 0x04 | MANUAL | read, write | bits 3:0 band (reset 8), bits 6:4 pump code (reset `table[8]`) |
| 0x08 | LOCK_WINDOW | read, write | bits 7:0 lock window in reference cycles (reset 64, 16 to 160) |
| 0x0C | TABLE_LOW | read, write | pump codes of bands 0 to 7, band k in bits 3k+2:3k |
| 0x10 | TABLE_HIGH | read, write | pump codes of bands 8 to 15, band k in bits 3(k-8)+2:3(k-8) |
| 0x14 | STATUS | read, write 1 to clear | bit 0 lock, bit 1 loss of lock (sticky, write 1 to clear), bit 2 calibration failure, bit 3 reference loss (sticky, write 1 to clear), bit 4 searching, bits 11:8 present band |
| 0x18 | LAST_COUNT | read | bits 9:0 divided count of the last window, search or lock |

Only bits 1 and 3 of STATUS may be written. The pump table resets to the codes of the generated package
`andsam_pump_table_pkg` (`PUMP_CODES`, three bits a band with band 15 first, read through `pump_code(band)`), one
table for every corner because the chip cannot tell its corner. The model fits it to the block data of all three corners at once, and
computes every corner's bandwidth, phase margin, jitter and lock time with that same table.

## Verification

The `logic` bench (`python3 -m tb.run`) runs the cases below under cocotb with Icarus Verilog 13 and then the
reset test, and prints `failures` (every failed check of every case, and one for a case that stops before its
checks are recorded) and `unknown_outputs`. The loop model in `tb/loop_model.py` takes the ring's frequency
against band and vtune from the ring bench's tables in `tests/cases/` (written by `make cases`). With the loops on,
vtune slews at 0.15 V/us toward the value that gives N x fref, or toward the supply rail on its side when the band
cannot reach it. Past the window's edges the ring keeps the edge's frequency, because the tables stop there. Under
hold, vtune settles to vmid with a time constant of a third of the filter bench's hold settling time (the
`hold_settle` row of the datasheet: 333 ns at tt, 483 ns at ss, 235 ns at ff), so a band counted or closed too soon
after a rail is counted off frequency. `hlp_act` is high after a cycle with a frequency error over 300 ppm or a
phase error beyond 1.5 ns. Icarus 13 takes no array
parameters, so the package holds the table as one 48-bit vector with a lookup function, which the bench compiles
as it stands.
The stress case swaps `andsam_sync` for `tb/andsam_sync_random.sv`, whose first flop resolves at random (fixed
seed) when its input moves within 100 ps of the clock edge.

| case | what it checks |
|---|---|
| every case | every change of `band` or `pcode` finds `hold` asserted before and after it, every change of `acq` lies on a falling reference edge (a fall in reset or with the reference stopped excepted), `acq` is never high with `hold` asserted, a loop off or `lock` high, and it falls at every rise of `lock` |
| every lock | `acq` low in lock, one rise of `acq` on the first falling edge after `hold` is released (or as `lock` falls with the loops kept on) and no other edge before it falls with `lock` |
| cold start, tt, ss and ff, N = 25 and 20 | lock within 20 us of reset in the band that holds N x fref nearest vmid, `pcode` = `table[band]`, search after the bias start |
| change of N after lock | a pump-table write in lock leaves `pcode` alone, hold with the new N, `band` and `pcode` sampled every reference cycle and unchanged while `hold` is low, restart from band 8 with automatic restart off, `acq` low in every sampled cycle of the restart, lock at the other N with the new table, no effect from the same N |
| start bit | nothing moves for 5 us without it, a start written in the bias start begins at its end |
| reference loss | reference stopped 2 us: lock cleared within 4 divided cycles, hold, loops off, flag set and cleared by writing 1, `acq` low through the outage and after the reference returns, relock with automatic restart, wait for a start without it with `acq` low |
| loss of lock | a 3 % frequency jump: flag set, search restarted or loops kept on, `acq` high in every cycle of the kept loop without lock, lock again |
| reset during the search | outputs at their reset values (`acq` 0) 1 ns into reset, no restart without a start |
| calibration failure | ring at half speed: failure flagged, hold and loops off, `acq` high in the acquisition and low after the failure, lock never declared |
| band that cannot lock | the chosen band untunable: `hold` after 480 cycles with the band unchanged, one step under hold toward the target, release 16 cycles later and lock there, or with its neighbours untunable too a failure after the second time-out with the loops off and `acq` low |
| longest lock window, tt, ss and ff | 161 and 255 refused with `pslverr` and the register unchanged, 160 taken and, on the bench's loop model, locking before the time-out without a band step |
| manual mode | loops closed on the manual band and code with `acq` high, lock declared, manual and table writes in lock without effect on `band`, `pcode`, `lock` and `acq` |
| gear in acquisition | `acq` high eight cycles into an acquisition, 0 1 ns after reset is asserted there, and in a second acquisition cleared with `hold` within 4 divided cycles of a 2 us reference stop, low after the reference returns, relock with automatic restart |
| count on the falling edge | locked divided edge on the falling reference edge with the random synchroniser: 1000 locked cycles without a loss of lock, at least two of the counts 63, 64 and 65 seen |
| registers | every illegal write refused and without effect on the registers and the outputs, legal writes read back, reset values |

`signoff sim signoff/andsam.toml logic` of 2026-12-23, started 21:52 UTC, printed `failures = 0` and
`unknown_outputs = 0` in 33 s of CPU. Every cold start locked 11.45 us after reset (bands 11 and 8 at tt, 15 and 13
at ss, 4 and 0 at ff for N = 25 and 20), because the model settles inside the first lock window and lock follows the
second. With the lock window at 160 every corner of the loop model locked 16.25 us after reset, and the time-out case locked in the
neighbouring band 15.62 us after the loops first closed. The bench reads these times on the rising edge after `lock`
rises. The planted fault `logic_n_change_no_restart` drops the restart on a change of N. Applied to a copy of the
project and run with `python3 -m tb.run` at 21:49 UTC the same day, it failed 6 checks of the change-of-N case, one
of them `acq` high after the change. Four variants of the `acq` logic, each on a copy run the same way at 21:43 UTC,
failed too: `acq` taken straight from the sequencer on the rising edge (64 checks), `lock` left on the rising edge
(61), `acq` without the closed-state term, which pulses it on a restart from lock (6), and `acq` without the
watchdog's gating (3, all in the gear-in-acquisition case).

The reset test (`tb/reset_test.sv`, plain Icarus) holds `ref_clk` and `div` low with reset asserted and checks every
output bit for X or Z, then releases reset and checks again with both clocks running for about ten reference cycles
and one register read. `make logic-synth` reads the RTL with Yosys's `read_slang`, synthesises it and fails on a
latch. The flow bench (`signoff sim signoff/andsam.toml flow`, started 2026-12-23 at 21:45 UTC on this RTL) gave a
setup slack of 0.35 ns at the slow library, a hold slack of 0.10 ns at the fast library and no violation. Its worst
setup path runs in the half cycle from the falling-edge synchroniser of the divided count to the pump-code register.
OpenSTA on that run's final database and parasitics, with the same constraints and the slow library, gave `acq` and
`lock` 4.42 ns of setup slack from their falling-edge flops and 2.78 ns inside the 10 ns bound from the watchdog.
