# Crossings of the ranges

The specification's corners pair slow devices with low supply, cold and worst passives, and fast devices with high supply, hot and best passives. The crossings are the other pairings that its ranges allow. Before the corners count as closed, you run each block's shortest bench once at each crossing, outside CI.

| Crossing | Devices | Supply | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| slow_cold_vmax | ss | 1.32 V | 0 C | wcs |
| fast_hot_vmin | ff | 1.08 V | 70 C | bcs |
| slow_cold_bcs | ss | 1.08 V | 0 C | bcs |
| fast_hot_wcs | ff | 1.32 V | 70 C | wcs |

## Running them

The crossings are corners of `bench/crossings.toml`, which includes `signoff/mast-lock.toml` and adds them. It lives outside `signoff/`, so CI never runs it.

    make crossings                           every bench, about 2 hours on 2 cores
    make crossings BENCHES="slicer filter"   a subset

Each block bench runs at all four crossings, and the demod bench at the two supply crossings, with `signoff sim ... --schematic --samples 0 -j 1`, at most two at a time. The slicer therefore runs its nominal sample only. Each run keeps its own folder, `build/crossings/BENCH@CORNER/`, and its output in `build/crossings/BENCH@CORNER.log`. `python3 -m mastlock.crossings` then writes `build/crossings/table.md` and fails if a run could not simulate.

## Results

The figures come from the schematic with estimated wire loads, from `make crossings` on 2026-12-23 (commit fc31a00, before the Kf bench's reset). Limits are the rows of `signoff/mast-lock.limits.toml` and `signoff/mast-lock.toml` that hold at every corner. "missed" marks a row missed, "none" a figure the bench did not print, and "run failed" a simulation that stopped.

### demod

| Figure | Limit | slow_cold_vmax | fast_hot_vmin |
|---|---|---|---|
| bit_errors | at most 0 (demod_errors) | 0 | 0 |
| lock_us | at most 20 (lock_time) | 7.715 | 3.3413 |
| track_us | at most 15 (track_time) | 10.094 | 5.7184 |
| swing_mv | at least 35 (demod_swing) | 53.931 | 30.683 missed |
| vctrl_after_en_v | at least -0.05, at most 0.15 (vctrl_at_enable) | -0.017658 | -0.0010785 |
| transistor_uw | no row | 11.812 | 12.977 |
| logic_uw | no row | 14.094 | 9.7289 |
| power_uw | no row | 25.906 | 22.706 |

### startup

| Figure | Limit | slow_cold_vmax | fast_hot_vmin | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|
| ready_us | at most 10 (startup) | 0 | 0 | 0 | 0 |
| bias_us | no row | 0 | 0 | 0 | 0 |
| vref_us | no row | 0 | 0 | 0 | 0 |
| limiter_us | no row | 0 | 0 | 0 | 0 |
| vco_us | no row | 0 | 0 | 0 | 0 |
| vco_final_mhz | no row | 8.2991 | 12.15 | 7.5488 | 8.1541 |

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

### ota

| Figure | Limit | slow_cold_vmax | fast_hot_vmin | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|
| phase_margin_deg | at least 45 (ota_phase_margin) | 68.621 | 70.325 | 69.788 | 69.12 |
| cross_mhz | no row | 3.688 | 4.2034 | 3.9014 | 3.9254 |
| gain_dc_db | no row | 57.798 | 53.482 | 55.435 | 55.768 |
| gbw_mhz | no row | 4.4841 | 5.9629 | 5.1033 | 5.0889 |

### vco

| Figure | Limit | slow_cold_vmax | fast_hot_vmin | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|
| fmin_mhz | at most 6 (vco_fmin) | run failed | 5.2854 | run failed | 3.4865 |
| fmax_mhz | at least 10 (vco_fmax) | run failed | 17.637 | run failed | 12.43 |
| f_vref_mhz | no row | run failed | 12.128 | run failed | 8.1471 |
| kv_mhz_per_v | no row | run failed | 19.374 | run failed | 8.6037 |
| vlock_v | no row | run failed | 0.27141 | run failed | 0.64287 |
| i_ua | no row | run failed | 3.0739 | run failed | 3.352 |

### filter

| Figure | Limit | slow_cold_vmax | fast_hot_vmin | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|
| mux_r_kohm | no row | 1.7808 | 1.1378 | 13.454 | 0.554 |
| track_tau_us | no row | 0.75044 | 0.50856 | 0.57488 | 0.75021 |
| inject_mv | no row | 0.3745 | 0.431 | 0.3578 | 0.4404 |
| dat_tau_us | no row | 0.37404 | 0.25468 | 0.25883 | 0.37695 |
| hold_tau_us | at least 250 (filter_hold) | 4.6921e+05 | 1621 | 4.984e+05 | 1924.3 |
| run16_mv | no row | 29.619 | 28.331 | 29.635 | 28.505 |

### slicer

| Figure | Limit | slow_cold_vmax | fast_hot_vmin | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|
| offset_mv | no row | 0.0082 | none | 0.1502 | none |
| i_ua | no row | 0.068833 | 0.097913 | 0.045885 | 0.13368 |

### loop

| Figure | Limit | slow_cold_vmax | fast_hot_vmin | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|
| phase_margin_deg | at least 45 (phase_margin) | 57.264 | 42.129 missed | run failed | 58.717 |
| crossover_khz | no row | 488.7 | 1021.9 | run failed | 413.88 |
| kf_mv_per_rad | no row | 106.27 | 89.382 | run failed | 106.9 |
| kv_mhz_per_v | no row | 12.228 | 19.242 | run failed | 8.5993 |
| vlock_v | no row | 0.63781 | 0.27277 | run failed | 0.64307 |
| fn_khz | no row | 234.26 | 414.42 | run failed | 213.35 |
| zeta | no row | 0.97903 | 1.1627 | run failed | 0.90463 |
| ota_gain_db | no row | 57.788 | 53.466 | run failed | 55.755 |

## Misses and failures

| Bench, crossing | What was seen | Cause | State |
|---|---|---|---|
| demod, fast_hot_vmin | swing 30.7 mV against at least 35 mV | The VCO runs at 12.1 MHz at VREF, so the loop locks at 0.27 V, where Kv is 19.4 MHz/V (8.6 at fast_hot_wcs) | open, in the VCO |
| loop, fast_hot_vmin | phase margin 42.1 deg against at least 45 | Kv of 19.2 MHz/V with bcs R1 (301 kOhm) puts the crossover at 1.02 MHz, where the sampling delay costs 23 deg | open, in the VCO |
| slicer, fast_hot_vmin and fast_hot_wcs | OUT never rose during the ramp, so no offset | The held AVG climbs about 40 uV/us at ff and 70 C, with the clock stopped too, and not without the slicer: about 50 pA of gate leakage from the pmos input and dummy on INN, whose channels sit near VDD. In the demod run at fast_hot_vmin AVG climbed 7.8 mV over the 40 us pattern, which leaves 4 mV of margin on the last one | mended by the slicer's preamplifier and the switched hold; see the rerun below |
| vco, slow_cold_vmax | operating point failed (node xbias.nb) | convergence of the whole bench; the bias alone converges at these corners | open |
| vco, slow_cold_bcs | timestep too small at 4.45 us (node xbias.nm), IVCO at 87 mV | the VCO's tail sink sits in triode; not split further | open |
| loop, slow_cold_bcs | loop_f did not finish in 30 minutes | its operating point fails and the transient fallback runs with the ring oscillating | open |
| loop, slow_cold_vmax | kf_wide_ratio -10.7 | the Kf bench held EN high from the start, and the -4 ns point began with DN set | mended in `bench/loop_kf.sp`: kf_wide_ratio 0.996, phase margin 57.3 deg unchanged; at slow_cold 54.9 deg and Kf 87.0 mV/rad as before |

## Slicer and data filter after the repair

The slicer (with its preamplifier) and the data filter (with its switched hold) were run again at
the four crossings by `make crossings BENCHES="slicer filter"` on 2026-12-23, from the schematic,
with the slicer's nominal sample. The slicer decides at every crossing, and the hold's time
constant stays inside its rows.

| Figure | Limit | slow_cold_vmax | fast_hot_vmin | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|
| slicer offset_mv | no row (nominal sample) | 0.240 | 0.016 | 0.085 | 0.137 |
| slicer walk_uv | no row | -1.70 | -1.09 | -2.25 | -4.33 |
| slicer i_ua | no row | 0.158 | 0.282 | 0.141 | 0.330 |
| filter hold_tau_us | 250 to 700 (filter_hold, filter_hold_max) | 626.5 | 600.5 | 600.7 | 626.2 |
| filter track_tau_us | no row | 0.759 | 0.513 | 0.646 | 0.754 |
| filter inject_mv | no row | -0.199 | -0.209 | -0.192 | -0.222 |

The demod runs at the supply crossings, and the vco and loop benches at all four, have not been run
again with the drawn VCO. `make crossings` runs them with `--schematic`, so it simulates the VCO's
schematic, which has lost its wire loads to the layout. They stay open in `signoff/pending`.

## The drawn VCO at fast_hot_vmin

The drawn VCO, extracted, fails inside the specified range. These runs used `bench/crossings.toml`
without `--schematic`, so the VCO came from its extraction and every other block from its
schematic, on a clean clone of 886c69c:

| Run | Figure | Value | Limit |
|---|---|---|---|
| `signoff sim bench/crossings.toml vco --corner fast_hot_vmin` | fmin_mhz, VCO at 0.15 V | 6.46 MHz, missed | at most 6 (vco_fmin) |
| same | f_vref_mhz, VCO at VREF | 14.6 MHz | no row |
| same | vlock_v, lock point | 0.20 V | no row |
| same | kv_mhz_per_v at the lock point | 29 MHz/V | no row |
| `signoff sim bench/crossings.toml loop --corner fast_hot_vmin` | phase_margin_deg | 27.3 deg, missed | at least 45 (phase_margin) |
| same | crossover_khz | 1490 kHz | no row |
| `signoff sim bench/crossings.toml demod --corner fast_hot_vmin` | swing_mv | 19.7 mV, missed | at least 35 (demod_swing) |
| same | bit_errors | 0 | at most 0 (demod_errors) |
| same | lock_us | 2.97 us | at most 20 (lock_time) |

At slow_cold_vmax the same vco run gives 3.33 to 14.97 MHz, with Kv at 12.8 MHz/V and the lock point
at 0.60 V, so the range rows hold there.

The cause is the VCO's centre, not its layout. The ring runs at 14.6 MHz at VREF, so the loop locks
0.4 V below VREF, where the tuning curve is steep. The crossover then rises to 1.49 MHz, where the
PFD's sampling delay and the OTA's pole take most of the zero's lead, and the swing falls as 1/Kv.
The first-cut schematic VCO showed the same direction here with 12.1 MHz at VREF (the table above).
The VCO is re-centred next, with I0 from a source that tracks the ring's capacitor, and these three
rows stay open in `signoff/pending` until the crossings run again with the new VCO drawn.
