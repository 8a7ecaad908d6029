# mast-lock

mast-lock is a microwatt FSK demodulator IP on IHP SG13G2 (sg13_lv devices, 1.2 V). It recovers
200 kb/s binary FSK at ±300 kHz from an 8 MHz IF with a type 2, second-order PLL whose PI filter
voltage is the data. The PFD drives the filter through a pair of resistors switched rail to rail,
never left open, so each pulse delivers exactly its voltage-time area down to sub-nanosecond phase
errors. The slicer's reference is released by the loop's own lock detection, so it settles on the
preamble's carrier and holds through the data.

```
        +----------------------------- VCO clock <----------------------------------+
        v                                                                           |
IF -> limiter -REF-> pfd -UPN,DN-> pi_network + ota -VOTA-> test_mux -VCTRL-+-> vco -+
                      | WIDE                                  ^ ATEST       |
                      v                                       | OPEN        v
EN, TM1, TM0 ----> ctrl (logic) ------------------------------+       data_filter <- TRACK
                      | LOCK, TRACK, DATA                          DAT  |  AVG
CKS ----------------->|<------------------------- slicer <--------------+
```

Every analog block is a hand-written SPICE subcircuit in `circuit/`, and `circuit/mast_lock_core.sp`
wires them. The VCO, the bias, the slicer and the data filter are also drawn, by `layout/vco.py`,
`layout/bias.py`, `layout/slicer.py` and `layout/data_filter.py` on the shared `layout/kit.py`, and
each is signed off alone by its own configuration in `signoff/`. Every bench of the core simulates
the extracted netlists of all four. The logic is `rtl/ctrl.sv` with `rtl/ctrl_cg.sv` and `rtl/ctrl_count.sv`. In the
benches its synthesised gate netlist runs in Icarus on the kit's cell models through d_cosim, and
each of its outputs reaches the analog blocks through a kit standard-cell buffer on transistors. The
loop model is `model/loop_model.sv`, described in `doc/model.md`. The datasheet, with the tester
procedure, is `doc/datasheet.md`.

## Results

The figures below are the design at 3e26823, with the VCO, the bias, the slicer and the data filter
simulated from their extracted layouts in every bench of the core. No whole CI run has finished on
it: with the drawn VCO one acceptance run takes about 2.5 hours of CPU on this machine, and
CI stopped at its two-hour limit (see "What is open"). So each figure names its own run:

- (A) the acceptance deck that `signoff run signoff/mast-lock.toml` wrote at 3e26823, run by
  `ngspice -b` alone at each corner, and read by `mastlock.demod`;
- (B) `signoff sim signoff/mast-lock.toml BENCH --corner C` at 3e26823, on 2026-12-25;
- (C) `signoff run signoff/vco.toml` at 3e26823, SIGNOFF PASS;
- (D) `.ci/run` on a clean clone of 6dcf3ca, the last whole run with the slicer and the data filter
  extracted (VCO on its schematic), for the benches that do not hold the VCO;
- (E) `.ci/run` on a clean clone of b704893, the last whole run that signed off, for the logic,
  the flow and the bias alone.

| Row | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| Bit errors, 8-bit pattern | 0 | 0 | 0 | 0 | A |
| Lock time from EN | at most 20 us | 6.22 us | 10.61 us | 4.21 us | A |
| TRACK low after EN (own row) | at most 15 us | 8.59 us | 12.61 us | 6.58 us | A |
| LOCK falls after its first rise (own row) | never | never | never | never | A |
| Control swing, ±300 kHz | at least 35 mV | 66.4 mV | 83.7 mV | 68.5 mV | A |
| AVG walk a slicer clock (own row) | within ±50 uV | -101.3 uV, missed | -124.6 uV, missed | -111.4 uV, missed | A |
| VCTRL one REF period after EN (own row) | -0.05 to 0.15 V | -0.025 V | -0.014 V | -0.022 V | A |
| Supply power, locked, at 1.2 V and 27 C | at most 30 uW | 19.0 uW |  |  | A |
| Supply power, stretch | at most 12 uW | 19.0 uW, missed |  |  | A |
| Loop phase margin | at least 45 deg | 55.2 deg | 54.3 deg | 52.2 deg | B |
| Kv and lock point at 8 MHz (no row) |  | 10.00 MHz/V at 0.470 V | 8.56 MHz/V at 0.510 V | 9.30 MHz/V at 0.569 V | B |
| OTA phase margin in the network | at least 45 deg | 68.0 deg | 69.8 deg | 68.0 deg | B |
| VCO at 0.15 V | at most 6 MHz | 4.27 MHz | 3.99 MHz | 4.28 MHz | B |
| VCO at VDD - 0.15 V | at least 10 MHz | 13.45 MHz | 11.21 MHz | 13.32 MHz | B |
| VCO at 0.15 V and VDD - 0.15 V (`signoff/vco.toml`) | at most 6, at least 10 MHz | 4.28, 13.34 MHz | 3.99, 11.11 MHz | 4.29, 13.25 MHz | C |
| VCO step when TRACK falls, CTRL held (own row) | within ±0.5% | +0.25% | +0.44% | +0.27% | B |
| VCO reference overshoot, REF step of 5% (own row) | at most 25% | 18.2% | 13.5% | 21.5% | B |
| Count against FB's frequency, stretch | within ±0.5% | -0.06% | -2.82%, missed | -0.05% | B |
| Slicer offset, 3 sigma of 40 samples | within ±10 mV | -5.09 to +4.26 mV |  |  | D |
| Start-up after a 10 us supply ramp | at most 10 us | 0.5 us | 5.5 us | 1.5 us | B |
| Bias start-up alone (`signoff/bias.toml`) | at most 10 us | 0.93 us | 1.09 us | 0.77 us | E |
| AVG hold time constant (own rows) | 250 to 700 us | 536 us | 548 us | 519 us | B |
| Model against transistors, swing | within ±10% | no figure, the deck stops |  |  | B |
| Model errors in 2,000 bits of PRBS-15, slicer offset ±10 mV (own row) | 0 | 0 | 0 | 0 | B |
| Logic bench failures, unknowns after reset | 0, 0 | 0, 0 |  |  | E |
| Flow: setup slack (slow), hold slack (fast), violations | at least 0, at least 0, 0 | 9.22 ns, 0.107 ns, 0 |  |  | E |

The power at tt is 16.1 uW of transistors, from the transient, and 2.99 uW of logic,
OpenSTA's estimate from the synthesised netlist at the run's own activity with a clock tree's
share (A). The acceptance run also prints each block's share (the datasheet has the table). The
planted faults were each caught in the run of b704893: R2 shorted to a tenth on the model's PRBS
errors, the OTA's Miller capacitor at a tenth on the OTA's phase margin, and the code shifted out
LSB first on the logic bench. The layout faults of the bias, the slicer and the VCO are caught by
their own configurations. Each drawn block's own configuration ended SIGNOFF PASS in its last run,
DRC clean and LVS matched: `signoff/vco.toml` (8550 um2) in (C), `signoff/bias.toml` (5576 um2)
and `signoff/data_filter.toml` (3740 um2) in the CI run of 3e26823 before it stopped, and
`signoff/slicer.toml` (6095 um2) in (D).

The four crossings of the supply, temperature and passive ranges are run outside CI by `make
crossings`; `doc/crossings.md` has their figures and misses.

![Acceptance run at tt](doc/demod_tt.png)

The plot is the acceptance run at tt from (A), drawn by `python3 -m mastlock.plots demod` on its
folder; `make demod` draws the same plot from its own `signoff sim` run. DAT follows
the tones, and AVG holds the carrier level that it had when TRACK fell.

## Quick start

You need the tools of this machine's image: ngspice 45, Icarus Verilog, Yosys, OpenSTA, OpenROAD
with OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout, the IHP SG13G2 kit under `$PDK_ROOT` and
`signoff`. The project needs `signoff` as its sign-off tool, and only a run whose last line is
SIGNOFF PASS is signed off. A failed check ends the run SIGNOFF OPEN only when `signoff/pending`
lists it under a key of the form NAME:CHECK. Every row there now is under one of the project's own
keys (power_stretch, pfd_current, demod_cpu, ci_time, crossing_margins, crossing_avg_walk,
crossing_startup_fast_hot_wcs, count_stretch, decision_path_cpu), which CI prints
and which do not change the verdict, except `mast-lock:spec:avg_walk` and
`mast-lock:spec:model_agreement`, which end `signoff run signoff/mast-lock.toml` SIGNOFF OPEN.

Pass the tests (pytest on the measurements, the logic, the Kv code and the flow's report reading):

    make test

Run the acceptance run at the typical corner and plot VCTRL, DAT, AVG, DATA and LOCK into
`doc/demod_tt.png`:

    make demod

Run the logic's flow alone (about 14 minutes on two cores, output in `build/flow`):

    make flow

Turn two count-mode captures into Kv (the datasheet gives the capture format):

    python3 -m mastlock.kv first.csv 0.35 second.csv 0.55

Both `make` commands install the Python packages of `requirements.txt` first. `make all` also draws
the VCO and the bias into `build/layout/` with `$PYTHON_EXE`, the Python that has KLayout (gdstk is
installed into it from `requirements.txt`). With every drawn block extracted, one acceptance run
takes 140, 150 and 142 CPU-minutes on one core at tt, slow_cold and fast_hot on this machine, far over
the 15-minute target.

CI runs `.ci/run`, which builds everything, runs `make test` and then `signoff run` on each
configuration in `signoff/`, side by side, the drawn blocks' own configurations on one core each,
and prints its wall time and the CPU time of everything it started. With the drawn VCO in the core
(3e26823) it did not finish within its two-hour limit, and no whole run has finished since: one
acceptance run alone takes over two hours of CPU on this machine. The last whole runs took 4035 s
and 6.53 CPU-hours (6dcf3ca, SIGNOFF FAIL on the walk and the model's agreement) and 2911 s and
5.03 CPU-hours (b704893, every configuration SIGNOFF PASS). `doc/ci_budget.md` gives each bench's
CPU and budget, and `python3 -m mastlock.budget build/signoff/mast-lock/spec` makes that table
from a run's folders.

Longer runs are make targets outside CI, whose results are kept in `doc/`:

| Target | What it runs | Record |
|---|---|---|
| `make prbs` | 10,000 bits of PRBS-15 in the loop model at each corner, slicer offset ±10 mV | `doc/prbs.md` |
| `make lockin` | lock-in range against an IF step in the loop model at each corner | `doc/lockin.md` |
| `make crossings` | block benches at the crossings of the ranges, about 77 minutes on two cores | `doc/crossings.md` |
| `make slicer-lock-points` | the slicer at 0.40 and 0.60 V of common mode at the seven points, about 6 minutes on two cores | `doc/crossings.md` |
| `make plots` | the datasheet's plots from the last whole sign-off run | `doc/*.png` |
| `make sizing` | the design-time sizing scripts of `sizing/` | printed sizes |

## Layout of the project

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a file |
| rtl/ | the control logic |
| model/ | the loop model and its record bench |
| bench/ | ngspice decks, the command benches' templates, the logic benches, the cosimulation wrapper |
| sizing/ | design-time sizing from gm/ID and delay tables, run once while choosing sizes |
| mastlock/ | what the benches, the records and the tester run: measurements, the model's runs, plots, the Kv code |
| layout/ | the layout scripts of the VCO, the bias, the slicer and the data filter, their shared `kit.py`, and the picture script |
| flow/ | synthesis, the power estimate and the OpenROAD flow of the logic |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | pytest, with cases/ and faults/ |
| doc/ | datasheet, design review, design notes, plots |

## What is open

`signoff/pending` lists every open item with its reason and best figure, and CI prints it.

CI does not finish within its two-hour limit with the drawn VCO in the core: one acceptance run
takes 140, 150 and 142 CPU-minutes at tt, slow_cold and fast_hot on this machine. The extraction splits
the VCO's fingers into 161 transistors against the schematic's 81 instances, and the machine itself
ran every deck about 2.5 times slower than in the run of 6dcf3ca. Looser tolerance and the KLU
solver were tried and stop the run (`doc/design_notes.md`, "CI cost with the drawn VCO").

With every drawn block extracted the AVG walk reads -101.3, -124.6 and -111.4 uV a clock at tt, slow_cold and
fast_hot against ±50, and the model bench's transistor deck stops, so model_agreement has no
figure. These two rows end `signoff run signoff/mast-lock.toml` SIGNOFF OPEN. Also open are the
swing and lock margin targets at the crossings on the drawn VCO, the AVG walk and the start-up at
one crossing each, the stretch power and count rows, the PFD's current budget, and the CPU time of
one acceptance run and of CI.
