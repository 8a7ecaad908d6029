# Crossings of the ranges

The specification's corners pair slow devices with low supply, cold and worst passives, and fast
devices with high supply, hot and best passives. The crossings are the other pairings that its
ranges allow. Before the corners count as closed, you run every block bench once at each
crossing, and the acceptance bench at the two supply crossings, outside CI. The drawn blocks, the
VCO and the bias, are simulated from their extraction; every other block from its schematic.

This page records those runs, and the slicer across the range of control voltages at which the
loop locks.

## The seven points

The first three are the specification's corners; the four crossings are corners of
`bench/crossings.toml`, which includes `signoff/mast-lock.toml` and adds them.

| Point | Devices | Supply | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical |
| slow_cold | ss | 1.08 V | 0 C | wcs |
| fast_hot | ff | 1.32 V | 70 C | bcs |
| slow_cold_vmax | ss | 1.32 V | 0 C | wcs |
| fast_hot_vmin | ff | 1.08 V | 70 C | bcs |
| slow_cold_bcs | ss | 1.08 V | 0 C | bcs |
| fast_hot_wcs | ff | 1.32 V | 70 C | wcs |

## Running them

    make crossings                           every bench at the crossings, two at a time
    make crossings JOBS=3                    three at a time
    make crossings BENCHES="slicer filter"   a subset
    make slicer-lock-points                  the slicer at 0.40 and 0.60 V, all seven points

Each run is one `signoff sim bench/crossings.toml BENCH --corner C --samples 0 -j 1`, without
`--schematic`, so the slicer runs its nominal sample only. A bench extracts only the drawn blocks
that it instantiates:

| Bench | Drawn blocks extracted | Runs |
|---|---|---|
| demod | bias, VCO | slow_cold_vmax, fast_hot_vmin |
| loop, vco, startup, count, ota | bias, VCO | the four crossings |
| slicer | bias | the four crossings |
| filter, pfd, limiter | none | the four crossings |

Each run keeps its folder `build/crossings/BENCH@CORNER/`, its output in `BENCH@CORNER.log` and
GNU time's CPU and wall time of the whole run in `BENCH@CORNER.time`. `python3 -m
mastlock.crossings` then writes `build/crossings/table.md`: the figures of each bench, the runs
that failed, and a CPU table with the two-core estimate. A run that stops reads "run failed", a
figure that a bench did not print reads "none", and either makes `make crossings` fail. Where
signoff cuts a bench's summary line short (the loop bench prints 37 figures), the table reads
the rest from the run's own logs and checks them against the summary.

`make slicer-lock-points` runs the slicer bench with `--at cm=0.40` and `--at cm=0.60` (the
deck's parameter `cm`, VDD/2 when unset, as in CI) at the seven points, and writes
`build/lock_points/table.md`. `LOCK_POINTS="0.45 0.55"` picks other common modes.

Limits in the tables are the rows of `signoff/mast-lock.limits.toml` and `signoff/mast-lock.toml`
that hold at every corner. "missed" marks a row missed.

## Blocks without the VCO

`make crossings JOBS=3` on commit 2fb3dc4, 2026-12-24. The bias is extracted in the slicer bench;
the limiter, PFD and filter benches use no drawn block. Every run finished and every row holds.

### limiter

| Figure | Limit | slow_cold_vmax | fast_hot_vmin | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|
| freq_mhz | no row | 8.0001 | 8 | 7.9999 | 8 |
| duty_pct | no row | 50.928 | 45.595 | 48.58 | 46.983 |
| delay_ns | no row | 29.793 | 29.209 | 49.357 | 21.898 |
| i_ua | no row | 1.7406 | 2.0814 | 0.7654 | 3.6764 |
| freq_hi_mhz | no row | 8.3001 | 8.2999 | 8.3 | 8.3 |
| freq_lo_mhz | no row | 7.6999 | 7.7 | 7.6999 | 7.7 |
| freq_25mv_mhz | no row | 8.0004 | 8.0007 | 7.9999 | 8.0003 |
| duty_25mv_pct | no row | 47.956 | 45.577 | 40.329 | 47.357 |

### pfd

| Figure | Limit | slow_cold_vmax | fast_hot_vmin | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|
| area_0p5_ns | no row | 0.5838 | 0.61583 | 0.69502 | 0.53322 |
| area_4_ns | no row | 4.0601 | 4.0804 | 4.1611 | 4.0145 |
| area_20_ns | no row | 20.002 | 19.957 | 20.023 | 19.955 |
| min_pulse_ns | no row | 1.443 | 1.508 | 2.374 | 1.085 |
| wide_at_4ns | no row | 0 | 0 | 0 | 0 |
| wide_at_20ns | no row | 1 | 1 | 1 | 1 |
| i_ua | no row | 1.8982 | 2.134 | 1.8114 | 2.2631 |

### filter

| Figure | Limit | slow_cold_vmax | fast_hot_vmin | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|
| mux_r_kohm | no row | 1.7808 | 1.1378 | 13.454 | 0.554 |
| track_tau_us | no row | 0.75923 | 0.51316 | 0.64631 | 0.75393 |
| inject_mv | no row | -0.1993 | -0.2091 | -0.1915 | -0.2218 |
| dat_tau_us | no row | 0.3737 | 0.25447 | 0.25856 | 0.3767 |
| hold_tau_us | at least 250 (filter_hold), at most 700 (filter_hold_max) | 626.52 | 600.53 | 600.73 | 626.18 |
| run16_mv | no row | 26.623 | 26.488 | 26.517 | 26.623 |

### slicer

| Figure | Limit | slow_cold_vmax | fast_hot_vmin | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|
| offset_mv | no row (nominal sample) | 0.22676 | 0.19504 | 0.22701 | 0.28995 |
| walk_uv | no row | -1.7409 | -1.1698 | -2.2173 | -4.4647 |
| i_ua | no row | 0.15763 | 0.28206 | 0.1403 | 0.33101 |

## Benches with the VCO

**To be filled from `make crossings` once the VCO's layout matches `circuit/vco.sp`.**

| Bench | Crossings | State on 2026-12-24 (commit 2fb3dc4) |
|---|---|---|
| demod | slow_cold_vmax, fast_hot_vmin | run failed, VCO not extracted |
| loop | the four | run failed, VCO not extracted |
| vco | the four | run failed, VCO not extracted |
| startup | the four | run failed, VCO not extracted |
| count | the four | run failed, VCO not extracted |
| ota | the four | run failed, VCO not extracted |

The layout in `build/layout/vco.gds` is still that of the VCO before its redesign. Each of these
22 runs stops within 2 s with "vco can't be extracted: the port VREF has no label on a drawn
shape of the top cell", and the same for REF and TRACK, so `make crossings` fails today.

### The same benches with the VCO's schematic

Until the layout lands, these runs show where the redesigned VCO stands at the crossings. They
are not the record: each is `signoff sim bench/crossings.toml BENCH --corner C --schematic
--samples 0 -j 1`, so the VCO and the bias come from their schematics, on commit 63896ac,
2026-12-24.

| Bench | Figure | Limit | slow_cold_vmax | fast_hot_vmin | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|
| demod | bit_errors | at most 0 (demod_errors) | 0 | 4, missed | | |
| demod | avg_walk_uv | -50 to 50 (avg_walk) | 145.4, missed | 191.6, missed | | |
| demod | swing_mv | at least 35 (demod_swing) | 78.9 | 49.7 | | |
| demod | lock_us | at most 20 (lock_time) | 10.98 | 3.59 | | |
| demod | track_us | at most 15 (track_time) | 9.84 | 5.97 | | |
| demod | vctrl_after_en_v | -0.05 to 0.15 (vctrl_at_enable) | -0.022 | -0.024 | | |
| demod | power_uw | at most 30 (power) | 19.17 | 17.11 | | |
| loop | phase_margin_deg | at least 45 (phase_margin) | 57.6 | 50.3 | 49.8 | 58.5 |
| loop | crossover_khz | no row | 363 | 671 | 524 | 383 |
| loop | kv_mhz_per_v | no row | 8.92 | 12.49 | 11.93 | 7.92 |
| loop | vlock_v | no row | 0.568 | 0.422 | 0.515 | 0.545 |
| vco | fmin_mhz | at most 6 (vco_fmin) | 3.83 | 4.74 | 3.81 | 4.74 |
| vco | fmax_mhz | at least 10 (vco_fmax) | 13.07 | 14.07 | 12.52 | 12.71 |
| vco | f_vref_mhz | no row | 8.83 | 9.49 | 8.31 | 8.92 |
| startup | ready_us | at most 10 (startup) | 1.5 | 1 | 1 | 1.5 |
| count | error_pct | -0.5 to 0.5 (count_accuracy, stretch) | -0.165 | -0.045 | 0.009 | -0.009 |
| ota | phase_margin_deg | at least 45 (ota_phase_margin) | 68.1 | 69.8 | 69.1 | 68.6 |

On the schematic, the redesign mends the old misses at fast_hot_vmin: the VCO runs at 9.49 MHz
at VREF, the loop locks at 0.42 V with 50.3 deg of margin, and the swing is 49.7 mV. The vco and
loop runs at the ss crossings, which stopped in the bias before, now finish. Two rows still
miss, both in the acceptance bench:

- **4 bit errors at fast_hot_vmin.** When TRACK falls, VCTRL on the bare 8 MHz carrier settles
  28 mV higher and stays there (0.425 V before, 0.453 V from 8 us on), while AVG holds the level
  from before. The tones then sit at +2 and +50 mV from AVG in place of about +-24 mV, and the
  0 bits read 1. At slow_cold_vmax the same step is 25 mV (0.564 to 0.589 V); the 0 bits still
  read 0, with 10.6 mV of margin on the last ones. The step is in the VCO's held gate: the same
  deck run by ngspice to 12 us, with the VCO's nodes saved, shows the held gate VGF stepping
  from 0.60344 to 0.60546 V as TRACK falls and staying there, while VG, which still tracks,
  settles at 0.60436 V (averages over 1 us before and 1 to 2 us after the edge). The copy XMPS1
  in weak inversion then carries about 5% less, NS falls 1.8 mV, and the loop makes up the
  frequency, about 350 kHz at 12.5 MHz/V, with 28 mV more control. The 600 fF of XCF was sized
  for a step under 1%. Not fixed; it belongs to the VCO.
- **AVG walk of 145 and 191 uV a clock** against 50 uV. AVG climbs 1.5 mV over the pattern at
  fast_hot_vmin. The slicer bench's walk stays within 12.5 uV a clock at every crossing and
  lock point (the tables on this page), so most of the climb comes from outside the slicer and
  the data filter as the slicer bench drives them. Not fixed; not split further.

## The slicer at the lock points

The loop locks between about 0.42 V and 0.57 V of control on the schematic (0.485 V at tt), and
the data filter hands the slicer that level as its common mode. `make slicer-lock-points JOBS=3`
on commit 2fb3dc4, 2026-12-24, nominal sample, bias extracted:

| Point | offset_mv at 0.40 V | walk_uv at 0.40 V | offset_mv at 0.60 V | walk_uv at 0.60 V |
|---|---|---|---|---|
| tt | 0.35158 | -2.477 | 0.20328 | -1.0905 |
| slow_cold | 0.31652 | -7.3204 | 0.098121 | -1.2449 |
| fast_hot | 0.12869 | 12.137 | 0.36094 | -2.025 |
| slow_cold_vmax | -0.38256 | -12.515 | 0.29682 | -3.2613 |
| fast_hot_vmin | 0.059739 | 7.2134 | 0.27747 | -5.7305 |
| slow_cold_bcs | 0.42005 | -7.5222 | 0.19611 | -1.5527 |
| fast_hot_wcs | 0.055109 | 10.534 | 0.21573 | -0.32661 |

The slicer decides at every point. Its nominal offset stays within 0.42 mV of zero, against the
specification's 10 mV at 3 sigma (slicer_offset, a mismatch row at tt). At 0.40 V the walk of AVG
grows to 12.5 uV a clock and takes the sign of the process: negative at ss, positive at ff. That
is a quarter of the 50 uV that the acceptance bench allows the whole core (avg_walk); over a run
of sixteen equal bits it moves AVG by at most 0.2 mV.

## How long make crossings takes

The runs without the VCO are measured with their extraction. The VCO's runs are measured on
the schematic, above, and stand in as the estimate for their extraction: CI's runs with the
previous VCO extracted cost about the same as these (see the CI budget, "Measured cost and
budget"). CPU is GNU time's user and system time of each whole `signoff sim`.

| Runs | Count | CPU min | Source |
|---|---|---|---|
| limiter, pfd, filter, slicer | 16 | 10.8 | measured, `make crossings JOBS=3`, 2fb3dc4 |
| demod | 2 | 47.2 | estimate, schematic VCO |
| count | 4 | 21.6 | estimate, schematic VCO |
| loop | 4 | 14.4 | estimate, schematic VCO |
| vco | 4 | 9.4 | estimate, schematic VCO |
| startup | 4 | 6.3 | estimate, schematic VCO |
| ota | 4 | 0.5 | estimate, schematic VCO |
| all | 38 | 110.3 | |

`make crossings` starts the two demod runs first, 25.1 and 22.1 CPU minutes, and the rest share
the two cores after them. On two cores the whole target takes about 55 minutes (110.3 / 2, and
55.2 minutes in the order that make runs them), and about 37 minutes with `JOBS=3`. CPU time on
this machine moves 10 to 20% from run to run, and a run that stalls can take up to its bench's
time-out (30 minutes, 45 for demod). `make slicer-lock-points` takes 10.9 CPU minutes, 5.5
minutes on two cores.

Today, with the VCO's layout not yet matching, `make crossings` takes 11.5 CPU minutes, and its 22
VCO runs fail within 2 s each.
