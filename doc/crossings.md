# Crossings of the ranges

The specification's corners pair slow devices with low supply, cold and worst passives, and fast
devices with high supply, hot and best passives. The crossings are the other pairings that its
ranges allow. Before the corners count as closed, you run every block bench once at each
crossing, and the acceptance bench at the two supply crossings, outside CI. The four drawn blocks
(the VCO, the bias, the slicer and the data filter) are simulated from their extractions, and every
other block from its schematic.

This page records those runs, and the slicer across the range of control voltages at which the
loop locks. Every run here predates the VCO's preset of its reference while EN is low and the PFD's
flag on unended pulses (edf1cca), and none was run again since.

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
| demod | bias | slow_cold_vmax, fast_hot_vmin |
| loop, vco, startup, count, ota | bias | the four crossings |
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

## Benches with the VCO on its schematic

`make crossings JOBS=4` on commit 8bee023, 2026-12-24, before the core simulated the drawn VCO.
The core's benches simulated the VCO on its schematic and the bias from its extraction, and the
slicer and the data filter on their schematics. That commit had the AVG hold at 672 us, 10% longer than CI's; the demod and
filter figures below come from it. Two runs failed and three rows were missed.

| Bench | Figure | Limit | slow_cold_vmax | fast_hot_vmin | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|
| demod | bit_errors | at most 0 (demod_errors) | 0 | 0 | | |
| demod | lock_us | at most 20 (lock_time) | 9.84 | 3.84 | | |
| demod | track_us | at most 15 (track_time) | 12.09 | 6.22 | | |
| demod | swing_mv | at least 35 (demod_swing) | 78.1 | 49.3 | | |
| demod | avg_walk_uv | -50 to 50 (avg_walk) | -59.5, missed | -30.9 | | |
| demod | vctrl_after_en_v | -0.05 to 0.15 (vctrl_at_enable) | -0.023 | -0.024 | | |
| demod | power_uw | no row at these points | 19.41 | 17.09 | | |
| loop | phase_margin_deg | at least 45 (phase_margin) | 57.6 (a) | 50.2 | 49.7 (a) | 57.9 |
| loop | crossover_khz | no row | 375 (a) | 671 | 525 (a) | 477 |
| loop | kv_mhz_per_v | no row | 9.24 (a) | 12.48 | 11.96 (a) | 10.03 |
| loop | vlock_v | no row | 0.567 (a) | 0.419 | 0.512 (a) | 0.540 |
| vco | fmin_mhz | at most 6 (vco_fmin) | 3.71 | 4.77 | 3.83 | 4.70 |
| vco | fmax_mhz | at least 10 (vco_fmax) | 13.08 | 14.12 | 12.55 | 12.74 |
| vco | f_vref_mhz | no row | 8.84 | 9.53 | 8.34 | 8.95 |
| vco | kv_mhz_per_v | no row | 9.01 | 12.54 | 11.96 | 7.94 |
| vco | vlock_v | no row | 0.566 | 0.419 | 0.511 | 0.540 |
| startup | ready_us | at most 10 (startup) | 4.5 | 1.5 | 3 | run failed |
| count | error_pct | -0.5 to 0.5 (count_accuracy, stretch) | -0.60, missed | -0.05 | -0.37 | 0.00 |
| ota | phase_margin_deg | at least 45 (ota_phase_margin) | 68.2 | 69.9 | 69.3 | 68.7 |

(a) Rerun at a5198c2 with `signoff sim bench/crossings.toml loop --corner C --samples 0 -j 1`,
after the Kv deck was mended (see below). At 8bee023 the loop bench at slow_cold_vmax had read
55.9 deg with Kv 13.7 MHz/V, and at slow_cold_bcs it had failed.

Against the margin targets of the re-centring (VCO within 5.4 MHz at 0.15 V and past 11 MHz at
VDD - 0.15 V, swing at least 38.5 mV, phase margin at least 49.5 deg, lock within 16 us), every
figure that was measured holds: 4.77 MHz and 12.55 MHz are the worst ends, 49.3 mV the least
swing, 49.7 deg the least margin (slow_cold_bcs) and 9.84 us the longest lock. They hold on the VCO's schematic,
not on its extraction.

What failed:

- **loop at slow_cold_bcs: run failed** at 8bee023. The Kv deck (`bench/loop_kv.sp`) enabled the
  VCO from the operating point, where at ss the ring sat at its midpoint, and waited only 2.5 us
  for the reference current; at slow_cold_vmax it read Kv 13.7 MHz/V where the vco bench reads 9.0.
  Mended at 5da9f96 to a5198c2 (EN rises behind 1 kOhm after the operating point, 6 us of lead);
  the reruns are in the table.
- **startup at fast_hot_wcs: run failed** with "timestep too small" in the extracted bias
  (xbias.net_12_n8_78) at 12.27 us, after the ramp. Not mended.
- **AVG walk at slow_cold_vmax, -59.5 uV a clock.** The swing there is 78 mV, and the walk follows
  the swing; the same miss stands at slow_cold in CI (`signoff/pending`).
- **count at slow_cold_vmax, -0.60%.** A stretch row, printed only.

## Benches with the drawn VCO

The VCO, loop and hold benches were run again with every drawn block extracted, by `make
build/crossings/BENCH@POINT.log` at 3e26823 (2026-12-25). The demod, startup, count and ota
benches were not run again at the crossings on the drawn VCO, so the table above is still their
last record.

| Bench | Figure | Limit | slow_cold_vmax | fast_hot_vmin | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|---|
| vco | fmin_mhz | at most 6 (vco_fmin) | 4.27 | 4.75 | 4.08 | 4.82 |
| vco | fmax_mhz | at least 10 (vco_fmax) | 13.33 | 13.30 | 12.14 | 12.42 |
| vco | f_vref_mhz | no row | 9.35 | 9.16 | 8.42 | 8.84 |
| vco | kv_mhz_per_v | no row | 8.59 | 11.46 | 10.78 | 7.55 |
| vco | vlock_v | no row | 0.501 | 0.439 | 0.502 | 0.548 |
| vco_hold | hold_step_pct | -0.5 to 0.5 (vco_hold_step) | +0.41 | +0.15 | +0.29 | +0.21 |
| loop | phase_margin_deg | at least 45 (phase_margin) | 57.5 | 51.0 | 49.8 | 58.4 |
| loop | crossover_khz | no row | 359 | 617 | 471 | 364 |
| loop | kv_mhz_per_v | no row | 8.82 | 11.42 | 10.60 | 7.50 |
| loop | zeta | no row | 0.83 | 0.89 | 0.74 | 0.85 |

Every row holds at every crossing. Against the margin targets, the VCO's worst ends are 4.82 MHz
(within 5.4) and 12.14 MHz (past 11), and the least phase margin is 49.8 deg at slow_cold_bcs
(target 49.5). The swing and lock targets have no figure on the drawn VCO at the crossings, since
the demod bench was not run there.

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

The run above took 153.5 CPU minutes in its 38 runs (GNU time's user and system time of each whole
`signoff sim`); the longest is demod at slow_cold_vmax, 35.5 minutes, and the other demod run took
29.3. On two cores the whole target therefore takes about 77 minutes (153.5 / 2), and it took 43
minutes of wall time with `JOBS=4` on this machine while other runs shared it. `make
slicer-lock-points` takes 10.9 CPU minutes, 5.5 minutes on two cores.

On the drawn VCO, at 3e26823, the vco bench took 13 to 20 CPU minutes a point, the loop bench 25
to 27 and the hold bench 8 to 10, on a machine that then ran every bench about 2.5 times slower
than for the run above.
