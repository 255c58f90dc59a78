# Crossing corners

The three sign-off corners move every parameter the same way: slow transistors with 125 C, 1.71 V and high
passives, fast transistors with -40 C, 1.89 V and low passives. The specification's ranges also allow corners
in which these parameters work against each other, and a block can hold at the sign-off corners yet fail at one
of them. Each block's shortest bench is therefore run once at four crossings, outside CI, before the corners
are taken as closed.

| crossing | transistors | supply (V) | temperature (C) | res and cap | what it crosses |
|---|---|---|---|---|---|
| `ss_cold` | ss | 1.71 | -40 | high | slow and cold |
| `ff_hot_low` | ff | 1.71 | 125 | low | fast and hot at low supply |
| `ss_passives_low` | ss | 1.71 | 125 | low | slow transistors, low passives |
| `ff_passives_high` | ff | 1.89 | -40 | high | fast transistors, high passives |

The crossings are `[[corner]]` entries of `corners/crossings.toml`, which includes the sign-off configuration
and so inherits its cells, benches and rows. `signoff validate` accepts the file, and `signoff sim` takes the
crossings by name with `--corner`, which replaces each row's own corner list.

## Benches

| bench | block | rows judged | samples |
|---|---|---|---|
| `ring` | ring | `band_margin` | nominal |
| `divider` | divider | `divider_margin` | nominal |
| `pumps` | sspd pump pair | `c1_mult_nominal_max`, `c1_mult_nominal_min` | nominal (`--samples 0`) |
| `detector` | sspd on the real ring | `detector_mult` | nominal |
| `helper` | helper_cp | `helper_charge`, `helper_mult_short_min`, `helper_mult_short_max` | nominal |
| `filter_hold` | filter and bias | `hold_settle` | nominal |
| `vmid_step` | bias | `vmid_settle`, `vmid_settle_hold` | nominal |
| `deadzone` | pfd_dz | the six dead-zone and activity rows | nominal |
| `duty` | ring and outbuf | `duty_min`, `duty_max` | 20 mismatch samples, mean - 3 sigma and mean + 3 sigma |

Two rows exist only in the crossing configuration. Without mismatch samples the pump bench judges its highest
multiplication alone, so `c1_mult_nominal_min` holds its lowest to at least 2.55 on the nominal sample. In CI the
detector deck runs inside the `model` and `loop` benches and has no row of its own, so the crossing configuration
adds it as a bench, and `detector_mult` holds its C1 multiplication at the
balance point of CP1 and CP2 to the window of the pump rows (2.55 to 3.45). A detector run that finds no balance
point or no zero of CP1's charge is voided by its own deck and counts as a failure.

## Running

`make crossings` starts one `signoff sim -j 1 corners/crossings.toml BENCH --corner CROSSING` for each bench and
crossing, three at a time, each with its own `--out build/crossings/BENCH_CROSSING`. The console output of each
run, followed by its exit status, goes to `build/crossings/BENCH_CROSSING.log`. `python3 -m andsam_meas.crossings`
then reads every log and writes `build/crossings/table.md`, a table of every row by crossing with its figure and
met or missed. A run fails when its log is missing, has no exit status, prints no row, reports a row as not
measured, or exits non-zero with every row met. The target exits non-zero when any row is missed or any run
fails. It is not part of `make test`.

## Results

All figures are from the schematic netlists, from one run of `make crossings` on 2026-12-21, started at 03:01 UTC
in a copy of the tree at commit 6e699c5 ("Duty bench: count the ring's cycles after its start-up and read the
period at mid-run"). It took 27 minutes on three cores.

| bench | row | limit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|
| ring | band_margin (%) | at least 4 | 15.03 met | 16.35 met | 15.93 met | 16.72 met |
| divider | divider_margin (%) | at least 10 | 49.57 met | 89.18 met | 90.90 met | 57.39 met |
| pumps | c1_mult_nominal_max | at most 3.45 | 3.243 met | 3.112 met | 3.172 met | 3.084 met |
| pumps | c1_mult_nominal_min | at least 2.55 | 3.152 met | 3.078 met | 3.094 met | 3.062 met |
| helper | helper_charge | at least 0.5 | 0.831 met | 0.659 met | 0.640 met | 0.887 met |
| helper | helper_mult_short_min | at least 2.55 | 2.839 met | 2.888 met | 2.813 met | 2.947 met |
| helper | helper_mult_short_max | at most 3.45 | 2.889 met | 3.121 met | 3.052 met | 3.065 met |
| filter_hold | hold_settle (ns) | at most 1000 | 459 met | 331 met | 385 met | 292 met |
| vmid_step | vmid_settle (ns) | at most 120 | 8.1 met | 8.7 met | 7.7 met | 8.3 met |
| vmid_step | vmid_settle_hold (ns) | at most 120 | 68.9 met | 68.9 met | 77.1 met | 38.9 met |
| deadzone | inner_zone_max (ns) | at most 0.6 | 0.391 met | 0.484 met | 0.352 met | 0.586 met |
| deadzone | inner_zone_min (ns) | at least 0.3 | 0.391 met | 0.477 met | 0.344 met | 0.578 met |
| deadzone | zone_gap (ns) | at least 0.85 | 1.859 met | 1.196 met | 1.068 met | 2.098 met |
| deadzone | outer_zone_max (ns) | at most 6 | 2.250 met | 1.688 met | 1.428 met | 2.699 met |
| deadzone | zone_search | at most 0 | 0 met | 0 met | 0 met | 0 met |
| deadzone | activity_flag | at most 0 | 0 met | 0 met | 0 met | 0 met |
| duty | duty_min (%) | at least 45 | **43.09 missed** | 51.07 met | 48.18 met | 47.43 met |
| duty | duty_max (%) | at most 55 | 49.19 met | **55.33 missed** | 53.76 met | 51.36 met |
| detector | detector_mult | 2.55 to 3.45 | **failed** | 3.007 met | 3.019 met | 3.034 met |

An earlier run of the same target, started at 02:18 UTC on the same day before the duty bench was mended, gave
the same figures for every other bench, and duty figures within 0.01 points of these at the other crossings. In
that run 13 of the 20 duty samples at `ff_hot_low` were voided, as described under Mended below.

The ring bench was run again at the four crossings after the band bank gained its off-plate keepers and its
larger unit (`signoff sim corners/crossings.toml ring --corner X`, 2026-12-23, started 03:44 to 03:48 UTC, commit
5a5ba32). Its band margin is 14.73 % at `ss_cold`, 17.75 % at `ff_hot_low`, 17.76 % at `ss_passives_low` and
17.61 % at `ff_passives_high`, each met. The other benches were not run again.

## Open cases

**Output duty cycle at `ss_cold` and `ff_hot_low`.** The duty cycle misses its lower limit when cold on slow
transistors (43.09 % against 45 %) and its upper limit when hot on fast transistors (55.33 % against 55 %). The
ring's own duty at `out` rises from -40 C to 125 C by 4.4 points on slow transistors and by 5.2 points on fast
ones. The outbuf then lowers the duty by about 2 points on slow transistors and moves it by less than 1 point on
fast ones. The sign-off corners pair slow with hot and fast with cold, so the two shifts partly cancel there, and the
crossings add them.

| corner | ring duty at 1.0 GHz (%) | output duty at 1.0 GHz (%) | sigma of output duty (%) |
|---|---|---|---|
| ss (125 C) | 51.97 to 52.37 | 48.43 to 51.92 | 0.90 |
| ss_cold (-40 C) | 47.60 to 47.99 | 43.77 to 47.57 | 0.91 |
| ff (-40 C) | 48.19 to 48.54 | 48.00 to 50.16 | 0.57 |
| ff_hot_low (125 C) | 53.43 to 53.83 | 51.91 to 54.55 | 0.72 |

Ranges are over the 20 samples. The ss and ff rows are from `signoff sim -j 1 corners/crossings.toml duty
--corner ss` and `--corner ff` of 2026-12-21, with the mended bench. Moving the duty by a fixed amount cannot
close both cases, because the lower case needs 1.91 points more and the upper one 0.33 points less. The ring's
rise and fall must track over temperature, or the output must be corrected for duty. No circuit was changed.

**Sampling detector at `ss_cold`.** The detector bench stops with "CP1's charge has no rising zero over one ring
period". Over its coarse sweep CP1's charge stays between -62 and -4.9 fC a reference cycle. The difference of
CP1 and CP2 rises through zero between +57 and +152 ps of tap offset, reaches +0.65 fC at +152 ps and falls
below zero again by +245 ps, so a balance point remains but with almost no range or gain. The tracked difference
on the sampling capacitor (`ctop` less `cbot`) never reaches zero there, that is, the triangle never reaches
vmid:

| corner | tracked difference, lowest to highest (mV) | mean (mV) | isolation inverter mean (V) |
|---|---|---|---|
| ss | -157 to +16 | -70.5 | 0.775 |
| ss_cold | -217 to -31 | -123.0 | 0.723 |
| ss_passives_low | -238 to +44 | -97.0 | 0.748 |

These figures are from copies of the detector deck that `signoff sim` wrote for `ss_cold` and `ss_passives_low`,
stopped after the tracking run and measured from 80 to 100 ns, run by hand with ngspice on 2026-12-21. The ss row
is the `ss_cold` copy with its temperature set to 125 C, which gives the ss corner's deck. The tap's duty moves with temperature like the ring's
output above, so the isolation inverter's mean, and with it the triangle, falls by 52 mV from ss to `ss_cold`,
while the high passives keep the triangle small. The vmid reference on the dummy plate has only 16 mV to spare at
the triangle's peak even at ss. A dummy plate on the triangle's own mean removes this offset, but it was not
kept, because it spread CP1's slope at the balance point further and, with a replica pair, lowered the C1
multiplication below 2.55 (Design failures, section sspd). No circuit was changed.

**Whole loop at `ss_cold`.** The loop bench was run once at `ss_cold` on commit 716a6d1, with the helper's near
units (`signoff sim -j 1 corners/crossings.toml loop --corner ss_cold`, 2026-12-22, 22:29 UTC). The search picked
band 15, with 1.0 GHz at vtune 0.843 V and pump code 2. The bench then stopped in its own detector run with
"CP1's charge has no rising zero over one ring period", before the whole-loop transient, because the model needs
the detector's balance point and the triangle never reaches vmid there. So the transistor loop at `ss_cold` has
no run of this tree. It waits for the detector centred on the triangle's own level. The review's run of the same
deck with the stand-in tap's gains locked there, on a balance point with little gain.

## Mended

**Duty bench at `ff_hot_low`.** The bench counted the ring's cycles with the period between the third and fourth
rising edges after a start from zero. At `ff_hot_low` that period is 1.224 ns while the ring settles at 1.437 ns
(band 2, vtune 0.853 V, nominal sample). The count of cycles came out wrong, the search ended at 0.747 GHz for
a target of 0.8 GHz in one sample, and the final run held too few cycles for its measures. The count now starts at the first
rising edge after 3 ns, and the period is read at mid-run. With the mended bench the rows at the sign-off
corners are all met, and they agree to one decimal with the figures in the Results section of the README:

| corner | duty_min (%) | duty_max (%) |
|---|---|---|
| tt | 48.26 | 52.46 |
| ss | 47.54 | 53.82 |
| ff | 47.37 | 51.53 |

These are from `signoff sim -j 1 corners/crossings.toml duty --corner tt`, and `--corner ss` and `--corner ff`,
each with its 20 samples, on 2026-12-21.

## Not run

The whole loop (`loop`, with its lagging start at tt) and the phase-domain model were not run at the crossings. The pump bench
ran without its mismatch samples, so the specification's C1 multiplication rows, which take mean - 3 sigma and
mean + 3 sigma of 20 samples, were not judged there. Every crossing was run once, with the default seed.
