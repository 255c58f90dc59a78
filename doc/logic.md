# Control logic

The control logic is not built yet. It will be synthesisable SystemVerilog clocked by the reference, with a
watchdog clocked by the divided clock. This page holds the rules that the design must keep, so that the bench
and the flow can check them once it exists.

## Start-up

Hold is asserted from reset, so that vctrl and x charge to vmid during the 1 us bias start. The band search does
not start by itself: it starts when the start bit of the control register is written. Any later write that
changes N clears lock, asserts hold and restarts the whole search, whatever the automatic-restart setting, because
a band chosen for one N need not reach the other.

## Band search

The search is a 4-step binary search over the sixteen bands. Each step settles for 16 reference cycles and then
counts the divided clock in its own domain. The count is read through a Gray-coded synchroniser on the falling
reference edge. The search keeps the counts of the two bands that bracket the target and picks the nearer one
after a final window of 128 reference cycles. A band that does not lock within the time-out is stepped once toward
the side to which the helper drove vctrl, and then the calibration failure flag is set.

## Lock detection

`hlp_act` from `pfd_dz` is high during reference cycle k+1 exactly when the helper pump received a pulse during
cycle k, and it is updated on the rising reference edge. The logic reads it on the falling edge. Lock is declared
after 64 reference cycles with `hlp_act` low and the count within one of the window. A watchdog clocked by the
divided clock sees a missing reference within four divided cycles, clears lock, holds vtune at vmid with the
helper off and sets the reference-loss flag.

## Pump table

The table of pump codes by band is one table for every corner, because the chip cannot tell its corner. Its reset
values come from the model, fitted to the block data of all three corners at once, and are written into a
generated package. The model computes every corner's bandwidth, phase margin, jitter and lock time with that same
table, never with one fitted to that corner alone.
