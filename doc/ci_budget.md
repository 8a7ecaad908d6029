# CI budget

CI (`.ci/run`) builds everything, runs `make test`, and then runs `signoff run` on every
configuration in `signoff/`: `signoff/mast-lock.toml` on every core, and beside it the drawn blocks'
own configurations one after another on one core at the lowest priority. The aims are at most 30
minutes on eight cores and at most 3 CPU-hours in all, so that a two-core machine still finishes
inside CI's two-hour limit. Both aims are missed today, by the acceptance runs, and both stay open
in `signoff/pending` as `ci_time` and `demod_cpu`. With the drawn VCO in the core, CI finishes
inside its two-hour limit on this machine only with the acceptance deck on KLU (see "The core with
the drawn VCO on KLU").

## How the cost is measured

Every deck that signoff runs ends with ngspice's `rusage all`, which gives its Newton iterations,
time points and rejected points, and then writes its own CPU time (user and system of the ngspice
process, from /proc) into `cpu.txt` beside its log, through `mastlock/cpu.py`. Every command bench
prints its own CPU, with its children's, as `cpu_s`. You make the table below from a run's folders
with

    python3 -m mastlock.budget build/signoff/mast-lock/spec
    python3 -m mastlock.budget build/signoff/mast-lock/faults/NAME/run/spec

and `.ci/run` prints the wall time and the CPU time of every process it started, from the shell's
`times`. CPU time grows by about 5% when all eight cores are busy, so a bench run alone reads a
little lower than in CI. It also moves from run to run on this shared machine: four whole runs read
3.35, 3.38, 3.77 and 3.92 CPU-hours, the last two with every bench 10 to 20% higher on the same time
points.
Budgets are therefore set from the lowest run with room for that spread.

## Measured cost and budget

Measured in `.ci/run` on a clean clone of b704893 on this machine (eight cores), with an empty HOME.
The run took 2911 s of wall time and 18,111 CPU-seconds (5.03 CPU-hours). For its first 30 minutes
a `signoff sim` of the extracted VCO ran beside it, so every figure may read up to about 10% high:
the acceptance runs read 32.6 to 34.3 CPU-minutes here against 30.3 to 31.4 in the run of 66d8f64,
with the same decks. The table lists each bench's CPU at each corner, with the Newton iterations a
time point and the share of rejected points summed over its decks. The budget of each line is its
measured cost with room for the spread between runs, and a change that takes a bench past its
budget must come with a note in `doc/design_notes.md`.

| Bench | Corners, runs | CPU min a run | Iterations a point | Rejected points | Budget a run, CPU min |
|---|---|---|---|---|---|
| demod | tt, slow_cold, fast_hot | 32.6, 34.3, 34.2 | 3.66 to 3.71 | 31 to 32% | 37 |
| slicer | tt, 40 samples | 0.86 (34.3 in all) | 3.80 | 24% | 1.0 |
| model | tt | 24.6 | 4.75 | 22% | 27 |
| model_params | tt, slow_cold, fast_hot | 5.5, 5.2, 5.8 | 3.46 to 3.58 | 14 to 16% | 6.5 |
| count | tt, slow_cold, fast_hot | 8.4, 7.5, 8.4 | 4.35 to 4.60 | 16 to 17% | 9.5 |
| flow | once | 11.0 | | | 12 |
| loop | tt, slow_cold, fast_hot | 7.1, 6.7, 7.2 | 3.72 to 3.86 | 13 to 15% | 8 |
| vco | tt, slow_cold, fast_hot | 4.8, 4.0, 4.3 | 3.96 to 4.13 | 15 to 17% | 5.5 |
| vco_reference | tt, slow_cold, fast_hot | 1.8, 1.5, 2.1 | 4.13 to 4.32 | 23 to 27% | 2.5 |
| startup | tt, slow_cold, fast_hot | 2.8, 2.2, 3.3 | 4.49 to 4.77 | 23 to 27% | 3.7 |
| filter | tt, slow_cold, fast_hot | 1.1, 1.2, 1.3 | 2.99 to 3.15 | 14 to 15% | 2 |
| ota | tt, slow_cold, fast_hot | 0.2 each | no transient | | 0.5 |
| pfd (rows since edf1cca) | tt, slow_cold, fast_hot | 0.9, 1.0, 1.0 (run of edf1cca) | | | 1.2 |
| logic | once | under 0.1 | | | 0.5 |
| fault pi_r2_short (model_params at three corners) | tt, slow_cold, fast_hot | 6.9, 6.4, 6.6 | 3.46 to 3.58 | 14 to 16% | 7.5 |
| fault ota_miller_small (ota) | tt, slow_cold, fast_hot | 0.3, 0.2, 0.2 | no transient | | 0.5 |
| fault ctrl_lsb_first (logic) | once | under 0.1 | | | 0.5 |
| vco.toml: vco (range deck, VCO and bias extracted) | tt, slow_cold, fast_hot | 4.7, 4.4, 5.2 | 3.43 to 3.76 | 16 to 18% | 6 |
| bias.toml: bias_startup (bias extracted) | tt, slow_cold, fast_hot | under 0.1 each | 2.09 to 2.10 | 0% | 0.5 |

The benches add up to 263.9 CPU-minutes in the specification check of `signoff/mast-lock.toml`,
20.6 in its faults, 14.3 in `signoff/vco.toml` and 0.1 in `signoff/bias.toml`; the build, the
tests, DRC, LVS, extraction and signoff itself take the rest of the 302 minutes. The acceptance runs
alone take 101 of them.

Against the run of 3050c97, the budgets rose with the re-centred VCO: its switched-capacitor
reference adds REF's edges to the VCO in every bench that holds it (demod, model, count, loop, vco,
startup), the loop bench waits 6 us for that reference before its Kv levels, `vco_reference` is new,
and the drawn VCO's range bench in `signoff/vco.toml` simulates 900 fF of extracted wiring with about
1,400 coupling capacitors (0.5 to 4.7 CPU-minutes at tt). The design notes keep these changes.

The limiter bench carries no row, so `signoff run` does not run it. The pfd bench carries the rows
on WIDE with FB or REF stopped since edf1cca; its CPU is from the run of edf1cca (below).

## The run with the slicer and the data filter drawn

`.ci/run` on a clean clone of 6dcf3ca simulated the slicer and the data filter from their
extractions. It took 4035 s and 23,519 CPU-seconds (6.53 CPU-hours) and ended red (avg_walk missed,
model_agreement without a figure). The benches that hold the drawn blocks, in CPU-minutes a run:

| Bench | Corners, runs | CPU min a run | Budget a run | Within |
|---|---|---|---|---|
| demod | tt, slow_cold, fast_hot | 50.5, 54.8, 51.3 | 37 | no |
| slicer | tt, 40 samples | 1.54 (61.5 in all) | 1.0 | no |
| model | tt | no figure, the run stopped | 27 | no figure |
| model_params | tt, slow_cold, fast_hot | 8.2, 7.6, 8.4 | 6.5 | no |
| loop | tt, slow_cold, fast_hot | 6.3, 5.8, 6.4 | 8 | yes |
| filter | tt, slow_cold, fast_hot | 1.5, 1.4, 1.7 | 2 | yes |
| startup | tt, slow_cold, fast_hot | 2.8, 2.2, 3.6 | 3.7 | yes |
| slicer.toml: slicer_offset | tt, slow_cold, fast_hot | 0.6 each | | |
| data_filter.toml: data_filter_hold | tt, slow_cold, fast_hot | 1.2, 1.1, 1.2 | | |

The misses stand in `signoff/pending` as `decision_path_cpu`.

## The core with the drawn VCO

With the VCO's layout key in `signoff/mast-lock.toml` (3e26823), CI did not finish within 7200 s. No
whole run finished on those decks, so the table below gives each bench alone, in CPU-minutes of GNU
time for the whole `signoff sim signoff/mast-lock.toml BENCH --corner C -j 1` at 3e26823, with six
to ten runs sharing the eight cores. On that day one slicer sample took 229 s alone against 92 s in
the run of 6dcf3ca, so the machine ran every deck about 2.5 times slower than in the tables above.

| Bench | Corners, runs | CPU min a run | Budget a run | Within |
|---|---|---|---|---|
| demod, `ngspice -b` alone on the deck signoff wrote | tt, slow_cold, fast_hot | 140, 150, 142 | 37 | no |
| vco | tt, slow_cold, fast_hot | 16.1, 14.7, 16.7 | 5.5 | no |
| loop | tt, slow_cold, fast_hot | 21.6, 20.9, 21.9 | 8 | no |
| vco_hold (new) | tt, slow_cold, fast_hot | 8.9, 8.1, 9.2 | | |
| model_params | tt | 20.5 | 6.5 | no |
| filter | tt, slow_cold, fast_hot | 3.3, 3.1, 3.9 | 2 | no |
| ota | tt, slow_cold, fast_hot | 0.8 each | 0.5 | no |
| slicer | tt, one sample alone | 3.8 | 1.0 | no |
| vco.toml, whole run | tt, slow_cold, fast_hot | 11.4 in all | | |

Those acceptance runs, each past CI's two hours alone, were on SPARSE; the design notes ("CI cost
with the drawn VCO") keep their profile.

## The core with the drawn VCO on KLU

The acceptance, slicer and model_hold decks now run on KLU (the acceptance deck with 1 TOhm on every
node, `acceptance_shunt` in `signoff/pending`), and `.ci/run` runs the drawn blocks' configurations
one after another beside the core's. `.ci/run` on a clean clone of 8773026 on this machine (eight
cores, empty HOME) then took 5985 s of wall time and 39,529 CPU-seconds (10.98 CPU-hours), within
CI's 7200 s and past both aims. Its benches, in CPU-minutes of ngspice or of the command, on the
same machine, where one slicer sample on SPARSE took 203 s that day against 92 s in the run of
6dcf3ca:

| Bench | Corners, runs | CPU min a run | Budget a run | Within |
|---|---|---|---|---|
| demod (KLU) | tt, slow_cold, fast_hot | 76.2, 79.3, 76.2 | 37 | no |
| slicer (KLU) | tt, 40 samples | 1.0 to 1.6 (47.8 in all) | 1.0 | no |
| count | tt, slow_cold, fast_hot | 21.3, 21.3, 21.5 | 9.5 | no |
| loop | tt, slow_cold, fast_hot | 17.0, 17.4, 17.9 | 8 | no |
| model_params (model_hold on KLU) | tt, slow_cold, fast_hot | 13.4, 14.7, 15.4 | 6.5 | no |
| vco | tt, slow_cold, fast_hot | 12.9, 12.1, 11.9 | 5.5 | no |
| startup | tt, slow_cold, fast_hot | 8.1, 6.2, 9.2 | 3.7 | no |
| vco_hold | tt, slow_cold, fast_hot | 8.3, 6.9, 7.1 | | |
| vco_reference | tt, slow_cold, fast_hot | 5.9, 5.3, 5.8 | 2.5 | no |
| filter | tt, slow_cold, fast_hot | 2.6, 3.4, 3.0 | 2 | no |
| ota | tt, slow_cold, fast_hot | 0.7, 0.6, 0.6 | 0.5 | no |
| flow | once | 22.2 | 12 | no |
| model | tt | no figure, the transistor deck stops at 18.53 us | 27 | no figure |

The specification took 5061 s of the core's run and its three planted faults 843 s. The budgets
above were set on the faster machine and are kept; the misses stand in `signoff/pending` as
`decision_path_cpu`.

## The run with LOCK waiting for the VCO

At edf1cca the acceptance deck switches the IF on at EN and starts TRACK high at the operating
point, the PFD flags unended pulses, and the VCO's reference is preset while EN is low, so the loop
locks 0.3 to 4.4 us sooner than in the run of 8773026. `.ci/run` on a clean clone of edf1cca on this machine (eight cores,
empty HOME) took 4614 s of wall time and 26,355 CPU-seconds (7.32 CPU-hours), within CI's 7200 s
and past both aims. Its benches, in CPU-minutes:

| Bench | Corners, runs | CPU min a run | Budget a run | Within |
|---|---|---|---|---|
| demod (KLU) | tt, slow_cold, fast_hot | 51.2, 52.6, 51.4 | 37 | no |
| slicer (KLU) | tt, 40 samples | 0.68 to 0.84 (30.2 in all) | 1.0 | yes |
| count | tt, slow_cold, fast_hot | 15.5, 14.6, 14.6 | 9.5 | no |
| loop | tt, slow_cold, fast_hot | 11.6, 11.1, 11.2 | 8 | no |
| model_params (model_hold on KLU) | tt, slow_cold, fast_hot | 9.0, 8.5, 9.3 | 6.5 | no |
| vco | tt, slow_cold, fast_hot | 8.4, 7.9, 8.0 | 5.5 | no |
| startup | tt, slow_cold, fast_hot | 5.5, 4.7, 6.3 | 3.7 | no |
| vco_hold | tt, slow_cold, fast_hot | 5.4, 4.7, 4.8 | | |
| vco_reference | tt, slow_cold, fast_hot | 3.6, 3.5, 3.4 | 2.5 | no |
| filter | tt, slow_cold, fast_hot | 1.5, 1.5, 1.6 | 2 | yes |
| pfd | tt, slow_cold, fast_hot | 0.9, 1.0, 1.0 | 1.2 | yes |
| ota | tt, slow_cold, fast_hot | 0.4, 0.5, 0.4 | 0.5 | yes |
| flow | once | 12.4 | 12 | no |
| model | tt | no figure, the transistor deck stops at 20.28 us | 27 | no figure |

The specification took 3959 s of the core's run and its three planted faults 608 s. The misses
stand in `signoff/pending` as `decision_path_cpu`, `demod_cpu` and `ci_time`.

## Where the time goes

Loading the models is not the cost. A deck of the kit's model header, one transistor and an
operating point takes 0.15 s, and the block decks spend 0.3 to 0.9 s before their analysis. About
90% of each run is device evaluation of the PSP transistors at every Newton iteration, so the cost
is the number of time points times the iterations a point.

| Bench | Time points at tt, in the measured run | Where the points come from |
|---|---|---|
| demod | 247,556, 31% rejected | 70% of the accepted points lie within 4 ns of one of the 1933 REF or FB edges, in the PFD's reset chain. The 2 ns largest step binds on 2.8% of the steps. Breakpoints are few: 62 PWL and pulse corners, and about 20 from the 10 output changes of the logic (estimated). The logic's 1987 input events set none. Any XSPICE device makes ngspice cut trtol from 7 to 1 for the whole circuit, which doubles the points of every edge. |
| model (transistor deck) | 118,471, 25% rejected | the same REF and FB edges without the logic; trtol stays 7 |
| slicer | 18,032 in the first sample, 24% rejected | the latch and the share switches in the 50 ns after each of 42 clock edges |
| vco | 37,651, 16% rejected | the ring's own edges under the 1 ns largest step that the frequency's accuracy needs |
| count | 60,083, 11% rejected | 64 us of the ring and the logic, with trtol 1 for the logic's bridges |

The design notes keep each trial with its figures: the acceptance run's profile and the four
attempts on it (reltol 1e-3, a larger largest step, the KLU solver, trtol 7), and the cuts that
held in the slicer, vco, startup, model and flow benches.

## Wall time

The three acceptance runs start first and end about 41 minutes into the run of b704893 (28
minutes in the run of 3050c97), each taking longer than its CPU time because the model and loop
benches run three decks at once while signoff counts them as one job. The faults then follow. So the
run cannot end under about 35 minutes on eight cores until one acceptance run takes less than about
20 CPU-minutes. On two cores 16,317 to 18,111 CPU-seconds need at least 136 to 151 minutes, over
CI's 120-minute limit.

## Runs named here

| Run | What it gave |
|---|---|
| `.ci/run` on a clean clone of edf1cca | the table of the run with LOCK waiting for the VCO, and the pfd bench's budget |
| `signoff sim signoff/mast-lock.toml BENCH --corner C -j 1` at 3e26823, and `ngspice -b` on the acceptance decks that signoff wrote there | the table of the core with the drawn VCO |
| `.ci/run` on a clean clone of 6dcf3ca | the table of the run with the slicer and the data filter drawn |
| `.ci/run` on a clean clone of b704893 | the measured table, the totals and the wall time; every row met and the three configurations SIGNOFF PASS |
| `.ci/run` on a clean clone of 66d8f64 | 2482 s and 16,317 CPU-seconds (4.53 CPU-hours), the re-centred VCO's first whole run; acceptance runs 30.3, 31.4 and 30.7 CPU-minutes |
| `.ci/run` on a clean clone of 3050c97 | 1960 s and 12,150 CPU-seconds (3.38 CPU-hours), the first VCO; acceptance runs 25.8 CPU-minutes each |
| `.ci/run` on a clean clone of da1f10a | the same figures as 3050c97, every row met and both configurations SIGNOFF PASS, in 2228 s and 13,580 CPU-seconds (3.77 CPU-hours): every bench read 10 to 15% more CPU than in the run of 3050c97, with the same decks and the same time points |
| `.ci/run` on a clean clone of 5068ba1 | the same figures again, in 2325 s and 14,096 CPU-seconds (3.92 CPU-hours) |
| `.ci/run` on a clean clone of b072f70 | 2183 s of wall time and 12,054 CPU-seconds, before the model's tuning deck held REF low |
| `signoff sim signoff/mast-lock.toml BENCH --corner tt` for each bench, at 313a098 | the profile before the cuts: demod 23.1, model 18.7, flow 21.5, vco 6.3, count 4.9, startup 3.3, loop 2.9 CPU-minutes, a slicer sample 0.8 |
