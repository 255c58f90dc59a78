# Andsam datasheet

Andsam is an integer-N sub-sampling ring PLL on SKY130 that multiplies a 40 MHz reference to 1.0 GHz (N = 25) or
0.8 GHz (N = 20), as the forwarded clock of a die-to-die link. The sub-sampling detector samples a tap of the
three-stage ring on each reference edge and drives two charge pumps. CP1 charges the filter's control node and CP2
draws two thirds of that charge out of the integrating capacitor, so the 36 pF drawn C1 acts as about 108 pF. A
frequency-locked helper loop with a two-zone dead-zone PFD brings the ring within capture range and then falls
silent. The control logic powers up the bias, searches the 16 ring bands, closes the loops, declares lock and
watches for reference loss, under an APB3 register block.

## Operating conditions

| parameter | value |
|---|---|
| supply `vdd` | 1.71 to 1.89 V (1.8 V +- 5 %) |
| junction temperature | -40 to 125 C |
| reference | 40 MHz, rail to rail |
| output | 1.0 GHz at N = 25, 0.8 GHz at N = 20, into 200 fF |
| bias current `iref` | 10 uA into the pin |
| process corners signed off | tt at 1.8 V and 27 C, ss at 1.71 V and 125 C with high passives, ff at 1.89 V and -40 C with low passives |

## Pins

The analog macro `andsam` (`spice/andsam.spice`) and the control logic `andsam_ctrl` (`rtl/`) connect as below.
The logic's APB3 port is described in the control logic reference (Control logic, section Ports).

| pin | direction | block | function |
|---|---|---|---|
| `ref` | in | both | 40 MHz reference |
| `iref` | in | analog | 10 uA bias reference |
| `band[3:0]` | in | analog | ring band, 15 fastest, from the logic |
| `pcode[2:0]` | in | analog | sub-sampling pump code, from the logic's pump table |
| `n25` | in | analog | 1 selects N = 25, 0 selects N = 20 |
| `hold` | in | analog | ties `vctrl` and `x` to `vmid` while the band is searched |
| `ss_en` | in | analog | enables the sub-sampling pumps |
| `hlp_en` | in | analog | enables the helper loop, low holds its PFD in reset |
| `clk_out` | out | analog | PLL output |
| `div` | out | analog | divided clock, to the logic's counter and watchdog |
| `hlp_act` | out | analog | high in the reference cycle after one in which the helper pumped |
| `lock` | out | logic | lock declared |
| `acq` | out | logic | acquisition gear, high while the loops are closed and lock is not declared, not yet taken by the analog blocks |
| `vdd`, `vss` | supply | both | 1.8 V and ground |

## Operation

After reset the logic waits 1 us for the bias, then searches the bands with the loops open and `vtune` held at
`vmid`. It counts divided edges over a 32-cycle window in each step and a 128-cycle window at the end, 288
reference cycles (7.2 us) in all, and keeps the band whose count lies nearest N. It then releases `hold`, enables
the helper and the sub-sampling pumps, and declares lock at the end of a lock window (64 cycles from reset) in
which the helper stayed silent and the divided count lies within one of the window's length. The sub-sampling pumps are off whenever `hlp_act` is high, so the two loops never pull
against each other. If lock is not declared within 480 cycles, the logic steps one band toward the target and
tries again, and a second time-out flags a calibration failure and opens the loops.

The band is picked at the supply and temperature of the search. The ring runs from vdd unregulated, so a later
move of the supply across its range can take N x fref outside the band's control window. Lock is then lost and,
with automatic restart, the search runs again.

A change of N restarts the whole search. Manual mode closes the loops on the band and pump code of the MANUAL
register without a search. When the reference stops, the watchdog on the divided clock clears `lock` within four
divided cycles, holds the filter and turns the loops off, and the logic restarts when the reference returns if
automatic restart is set.

## Registers

The registers are 32 bits wide at word-aligned byte addresses. A write that the design cannot take is refused with
`pslverr` and changes nothing.

| address | name | access | fields |
|---|---|---|---|
| 0x00 | CONTROL | read, write | bit 0 start (reads 0), bit 1 N select (1 for 25, reset 1), bit 2 automatic restart (reset 1), bit 3 manual mode (reset 0) |
| 0x04 | MANUAL | read, write | bits 3:0 band (reset 8), bits 6:4 pump code (reset `table[8]`) |
| 0x08 | LOCK_WINDOW | read, write | bits 7:0 lock window in reference cycles (reset 64, 16 to 160) |
| 0x0C | TABLE_LOW | read, write | pump codes of bands 0 to 7, band k in bits 3k+2:3k |
| 0x10 | TABLE_HIGH | read, write | pump codes of bands 8 to 15, band k in bits 3(k-8)+2:3(k-8) |
| 0x14 | STATUS | read, write 1 to clear | bit 0 lock, bit 1 loss of lock, bit 2 calibration failure, bit 3 reference loss, bit 4 searching, bits 11:8 present band |
| 0x18 | LAST_COUNT | read | bits 9:0 divided count of the last window |

A lock window above 160 is refused, because two windows and the acquisition must fit into the 480-cycle
time-out. Writes to MANUAL or the pump table reach `band` and `pcode` only while the loops are held, so a write
made in lock takes effect at the next run. The pump table resets to one set of codes for every corner, fitted by the model to the block data of tt, ss and ff
at once.

## Performance

Each row holds at every sign-off corner unless its limit names one. The view says what was simulated: the whole
transistor loop or a block bench on the schematic netlists, with the drawn sampling detector's reduced extracted
netlist in every bench that holds it, the phase-domain model fed by block benches at the same corner, or the
logic's own benches. The margin is the distance of the worst figure from its limit, in the row's
unit, negative where the row is missed. A stretch row gates nothing. Rows with mismatch samples give mean - 3 sigma
and mean + 3 sigma of 20 samples. Rows from `tt` alone (the lagging start and the typical lock) are the project's
own or the specification's typical rows.

<!-- rows -->

The rows that are missed stand in `signoff/pending` with their causes. The phase drift is missed at ss and ff and
on the lagging start: the locked window ends 12 cycles after the model's settling, where the transistor loop is
still settling (Attempts, phase_drift). The hand-off share is missed at every corner. Its budget is taken from the
hardest start, cold starts across the control window included, and from a capture with the helper enabled, and
there the helper leaves 0.8 to 2.7 times what the loops capture. The acquisition gear of the plan (R1 raised and
the helper at 2/3 while `acq` is high) is sized on the model but not built in the circuit yet (Hand-off budget). The pump pair is read at the
balance point of CP1 less CP2, where the loop settles, and on the real ring outside CI (`make pump-pair`). Some mismatch samples of the drawn detector
have no balance point at a level of the control window, so such a chip has no lock point there, and the
multiplication's mean and 3 sigma can't be judged at those corners (Attempts, pump balance). The reference spur binds the extracted sampling detector at ss, and the figure above is the drawn
block's: every bench of the run simulates its reduced extracted netlist (Sampling detector layout). The ring's
gain lies outside the plan's 300 to 900 MHz/V in some bands, which the model's loop rows account for band by band.

Two crossings outside the sign-off corners miss rows (`make crossings` of 2026-12-21, Crossing corners): the output
duty cycle is 43.1 % at ss and -40 C and 55.3 % at ff, 125 C and 1.71 V, and at ss and -40 C the sampled triangle
never reaches `vmid`, so the detector has no zero there.

## Changes from the 55 nm design

The design follows "A Subsampling Phase-Locked Loop with a Dual Charge Pump Based on Capacitor Multipliers for
CMOS Image Sensor" (Micromachines, 2025), sections 2 and 3, in its dual charge pump, clamp amplifier, dead-zone PFD
and band-switched ring. The table gives what changed and the simulation of this design that carries each change.

| item | 55 nm design | Andsam | reason | backed by |
|---|---|---|---|---|
| supply and output | 1.2 V, 1.2 GHz at N = 30 | 1.8 V, 1.0 GHz at N = 25 and 0.8 GHz at N = 20 | the link's clock rates, on the kit's 1.8 V devices | rows `lock`, `band_margin` and `search_margin` at N = 25 and 20 |
| reference | 40 MHz | 40 MHz | kept: the helper's dead zones (0.4 to 2.5 ns) and the sampling detector's 4 ns pump pulse are sized for its 25 ns period | rows `ss_bandwidth`, `ss_phase_margin`, `outer_zone_max` |
| bands | eight switched levels and a capacitor array | 16 bands from a binary bank of MIM capacitors on each stage, searched by the logic | 16 bands keep 0.8 and 1.0 GHz inside a band with at least 9.8 % of margin over the three corners (no eight-band bank was simulated) | rows `band_margin` (at least 4 %) and `search_margin` |
| pump currents | CP1 30 to 120 uA, CP2 20 to 80 uA (90 and 60 uA in the results) | CP1 three and CP2 two units of 5.3 to 14.6 uA each, set by a 3-bit code a band | the sub-sampling detector's gain scales with the ring's tap slope, so the code keeps the loop gain even across bands, and the same 3 to 2 ratio keeps the multiplication near 3 | rows `c1_mult_min` and `c1_mult_max` over every code, and the model's `ss_bandwidth` at every band |
| helper pump | at least 30 uA | three units up and three down, 94 and 95 uA a side at tt and 89 to 103 uA at ss and ff (31.5 and 31.7 uA a unit), with its own CP2 copy and one more CP2 unit inside the outer zone | the helper loop keeps its phase margin over the 16 bands' gains, and the near unit halves what its last approach leaves on C1 | rows `helper_phase_margin`, `helper_charge`, `handoff_share`, `helper_current_up`, `helper_current_dn` |
| filter | third order, values not stated | R1 3.3 kohm, C1 36 pF (108 pF multiplied), C2 1.35 pF, R3 1.1 kohm, C3 0.2 pF with about 0.3 pF of ring input | bandwidth of 1.4 to 2.9 MHz and a phase margin of at least 56.9 degrees over bands and corners | rows `ss_bandwidth`, `ss_phase_margin`, `jitter` |
| ring | three stages of variable-resistor delay cells with tuning switches and cross-coupled nmos | three current-starved stages, low-Vt nfets in the switching pair and the tuned foot | the 0.6 V window about `vmid` starts near the low-Vt threshold, so the slowest corner still reaches 1.0 GHz inside it (no standard-Vt ring was simulated for comparison) | rows `band_margin` and `divider_margin` at ss |
| lock detection | not described | the logic counts divided edges over two windows | lock must be a digital fact for the link | rows `logic_bench` and `lock_time` |

## Area

The sampling detector is drawn in Magic (`make layout`, `doc/sspd_layout.png`), and no other analog block is drawn
yet. The device area counts each MOSFET's gate and 0.29 um of diffusion a side, each MIM capacitor's plate and each poly
resistor's body, from the netlists of the run named under Performance.

<!-- areas -->

The control logic, placed and routed by the `flow` bench in the clean-clone CI of 2026-12-22, 15:45 UTC, holds 19,416 um2 of
cells at 49 % utilisation, so its core takes about 40,000 um2. With the analog blocks above, Andsam comes to about
0.08 mm2 before the blocks are placed together, against 0.064 mm2 for the 55 nm design. The loop filter's C1 is
the largest part even at a third of its effective size, because SKY130's MIM capacitor holds 2 fF/um2.

## Plots

The plots are drawn by `make plots` from the run named under Performance.

![tuning at tt](tuning_tt.png)
![tuning at ss](tuning_ss.png)
![tuning at ff](tuning_ff.png)
![lock transient at tt](lock_tt.png)
![phase noise at tt by source](phase_noise_tt.png)
![sampling detector layout](sspd_layout.png)
