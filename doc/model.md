# Loop model

`model/loop_model.sv` is a real-number SystemVerilog model of the analog loop: limiter, PFD with its resistor pair, PI filter and OTA, test mux, VCO, data filter, hold and slicer. You use it for records too long for the transistors (PRBS error counts and the lock-in range) and as the analog side of the logic bench. It runs in Icarus Verilog (`iverilog -g2012`), and a 10,000-bit record (50 ms) takes about a minute and a half.

The model is event driven. Every input change and every REF or VCO edge is an event, and between events the integrator, the data filter and the track filter are advanced by their closed-form solutions, so no fixed time step is needed.

## Ports

| Port | Direction | Type | Function |
|---|---|---|---|
| en | in | logic | EN pin. Low holds INN at VREF and VOTA at VSS, resets the PFD and stops the VCO |
| open_loop | in | logic | OPEN from the logic. High makes VCTRL follow ATEST instead of VOTA |
| track | in | logic | TRACK from the logic. AVG follows DAT while high and holds while low |
| cks | in | logic | slicer clock (CKS pin) |
| if_hz | in | real | instantaneous IF frequency in Hz. 0 stops REF |
| atest_v | in | real | ATEST level in V |
| ref_clk | out | logic | limiter output REF, its phase continuous when if_hz changes |
| vco_clk | out | logic | VCO output FB |
| wide | out | logic | PFD WIDE, set at the end of each UP or DN pulse that lasted longer than wide_s, and at a second REF or VCO edge inside one pulse |
| slice | out | logic | slicer decision, DAT > AVG + offset at the CKS rising edge |
| vctrl_v | out | real | VCTRL |
| dat_v | out | real | DAT |
| avg_v | out | real | AVG |

## Equations

| Block | Model |
|---|---|
| PFD and pair | UP drives +2π·Kf and DN drives −2π·Kf into the filter for the length of each pulse, so the mean drive is Kf times the phase error |
| PI filter | F(s) = (1 + s·τ2)/(s·τ1 + leak). The output clips to vota_min and vota_max. C charges on while a pulse clips the output, but it cannot carry VOTA outside that range at rest |
| Enable | While EN is low, C holds VREF and VOTA sits at VSS, so VCTRL rises from 0 V once EN rises |
| VCO | Frequency from the tuning table, through a monotone cubic, so Kv is continuous. Beyond the table the end slopes continue |
| Data filter | DAT is VCTRL through a first-order low-pass, of dat_track_tau_s while TRACK is high (AVG's capacitor hangs on DAT then) and of dat_tau_s after |
| Track and hold | While TRACK is high, AVG is DAT through a low-pass of track_tau_s. When TRACK falls, AVG steps by track_inject_v. After that, at each CKS rising edge, AVG moves by (DAT − AVG)·(1 − exp(−5 µs/hold_tau_s)) + walk_v_per_clock |
| Slicer | SLICE takes DAT > AVG + slicer_offset_v at each CKS rising edge, before the hold's share |

## Parameters

You give the parameter file with the plusarg `+model_params=FILE`. Each line holds one name and one number in SI units, and `#` starts a comment. An unknown name, a repeated name, a missing name or a line that is not one name and one number stops the run with `$fatal`. Without the plusarg the model uses the typical values below and says so.

| Name | Typical | Meaning |
|---|---|---|
| vdd_v | 1.2 | supply |
| vref_v | 0.6 | VCTRL with no phase error |
| kf_v_per_rad | 0.0973 | PFD and pair gain |
| tau1_s, tau2_s | 2.60e-6, 1.10e-6 | R1·C and R2·C |
| leak | 1e-3 | the integrator's leak, the inverse of the OTA's gain |
| vota_min_v, vota_max_v | 0.15, 1.05 | OTA output range |
| wide_s | 8e-9 | pulse length that sets WIDE |
| dat_tau_s | 0.3e-6 | data low-pass while AVG holds |
| dat_track_tau_s | 0.66e-6 | data low-pass while TRACK is high |
| track_tau_s | 0.5e-6 | AVG from DAT while TRACK is high |
| hold_tau_s | 612e-6 | AVG while TRACK is low, at the 200 kHz slicer clock |
| walk_v_per_clock | -33.9e-6 | AVG step each slicer clock while held |
| track_inject_v | 0 | AVG step when TRACK falls |
| slicer_offset_v | 0 | slicer offset on the DAT side |
| vco_v_N, vco_hz_N | 4.17 MHz at 0.15 V to 17.49 MHz at 1.05 V | tuning curve, N from 0 up, rising in both |

## Benches

Two benches of `signoff/mast-lock.toml` run the model. Both take the parameters from the same four block decks at their corner, run side by side, at most three at once: `bench/loop_kf.sp` (Kf), `bench/loop_f.sp` (F(jw), VREF), `bench/model_vco.sp` (the tuning curve) and `bench/model_hold.sp` (the data filter and hold).

| Bench | Corners | Command | What it prints |
|---|---|---|---|
| model_params | every corner | `python3 -m mastlock.model model_params` | every parameter, Kv, the lock point, fn, the damping, `lock_us`, `prbs_errors` and its two parts |
| model | tt | `python3 -m mastlock.model model` | every parameter, and `swing_error_pct`: the model's control swing on the acceptance timeline against that of a transistor run of the loop's blocks (`bench/model_loop.sp`) on the same timeline |

The model_params bench writes `loop_model.params` into its run folder. It then runs the record bench on 2,000 bits of PRBS-15 after the acceptance preamble, once with the slicer's offset at +10 mV and once at -10 mV, side by side. `prbs_errors_plus_10mv` and `prbs_errors_minus_10mv` are the errors of each run, and `prbs_errors` their total, which the row `model_prbs` holds at 0 at every corner. `lock_us` is the later of the two runs' lock times, from EN to 16 REF cycles in a row without WIDE. A run that never locks, decides fewer bits or prints no count fails the bench. The model bench carries the row `model_agreement`, at tt alone. That locked row names its figure `model.swing_error_pct`, and signoff reads a figure as BENCH.NAME, so the bench that compares the model with the transistors keeps the name `model`, and the per-corner bench is `model_params`. The planted fault `pi_r2_short` (R2 at a tenth of its length) is judged on `model_prbs`: its damping falls below 0.1, the loop rings from bit to bit, and the model misreads hundreds of the 2,000 bits at each corner.

Both print their CPU seconds (`cpu_s`, ngspice and Icarus included) and wall time (`wall_s`), and for each deck DECK its CPU seconds `DECK_cpu_s` and the figures of the `rusage all` at the deck's end: `DECK_iterations`, `DECK_timepoints`, `DECK_rejected` and `DECK_analysis_s`, with `DECK_elapsed_s` for the whole deck. After a `reset` these are the last analysis's alone, and ngspice's times are wall-clock times, which a busy machine stretches past the CPU time. The loop bench (`python3 -m mastlock.loop`) prints the same for its Kf, F(jw) and Kv decks, which it also runs side by side.

## Record bench

`model/record_tb.sv` drives the model on the acceptance timeline: EN rises at 1 µs, the 8 MHz carrier runs to 21 µs, and the bits follow at ±300 kHz, 5 µs a bit, with CKS rising 3.0 µs into each bit. TRACK falls 8 REF cycles after the bench's lock (16 REF cycles in a row without WIDE), unless you give `+track_ns`. It prints its figures as `name = value` lines.

| Plusarg | Effect |
|---|---|
| +bits=0110... | the bits after the preamble (default 10111000) |
| +prbs=N | N bits of PRBS-15 instead |
| +track_ns=T | TRACK falls at T ns |
| +step_hz=F, +step_ns=T | no bits, the IF steps by F at T ns, and slip_cycles is printed |
| +open, +atest_v=V | the loop open with VCTRL at V |
| +stop_ns=T | end of the run |
| +wave=FILE | VCTRL, DAT, AVG, FB and CKS every 10 ns |
| +edges=FILE | the time of every VCO rising edge |

`make prbs` and `make lockin` run the model_params bench at tt, slow_cold and fast_hot (through `model/records.toml`, which includes `signoff/mast-lock.toml`), then the long records, and write `doc/prbs.md` and `doc/lockin.md`.
