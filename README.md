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

The figures below are from `.ci/run` on a clean clone of edf1cca on this machine (G), with the VCO,
the bias, the slicer and the data filter simulated from their extracted layouts in every bench of
the core. It took 4614 s and 7.32 CPU-hours, within CI's two hours, and ended with
`signoff/mast-lock.toml` SIGNOFF OPEN (the walk and the model's agreement, both in
`signoff/pending`) and every drawn block's own configuration SIGNOFF PASS.

The acceptance run switches the IF on as EN rises and starts from the operating point of a chip held
disabled, with TRACK high. Its deck runs on KLU with 1 TOhm from every node to ground, which drains
the VCO's held reference once TRACK falls (`acceptance_shunt` in `signoff/pending`).

| Row | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| Bit errors, 8-bit pattern | 0 | 0 | 0 | 0 | G |
| Lock time from EN | at most 20 us | 5.21 us | 7.35 us | 4.33 us | G |
| TRACK low after EN (own row) | at most 15 us | 7.59 us | 9.36 us | 6.71 us | G |
| LOCK's first rise after lock (own row) | at least 0 | 1.38 us | 1.01 us | 1.38 us | G |
| LOCK falls after its first rise (own row) | never | never | never | never | G |
| Control swing, ±300 kHz | at least 35 mV | 67.9 mV | 84.6 mV | 70.5 mV | G |
| AVG walk a slicer clock (own row) | within ±50 uV | -152.8 uV, missed | -149.4 uV, missed | -185.1 uV, missed | G |
| VCTRL one REF period after EN (own row) | -0.05 to 0.15 V | -0.025 V | -0.021 V | -0.016 V | G |
| Supply power, locked, at 1.2 V and 27 C | at most 30 uW | 18.9 uW |  |  | G |
| Supply power, stretch | at most 12 uW | 18.9 uW, missed |  |  | G |
| Loop phase margin | at least 45 deg | 55.2 deg | 54.1 deg | 52.2 deg | G |
| Kv and lock point at 8 MHz (no row) |  | 10.01 MHz/V at 0.462 V | 8.39 MHz/V at 0.506 V | 9.24 MHz/V at 0.558 V | G |
| OTA phase margin in the network | at least 45 deg | 68.0 deg | 69.8 deg | 68.0 deg | G |
| VCO at 0.15 V | at most 6 MHz | 4.31 MHz | 4.03 MHz | 4.36 MHz | G |
| VCO at VDD - 0.15 V | at least 10 MHz | 13.53 MHz | 11.26 MHz | 13.43 MHz | G |
| VCO at 0.15 V and VDD - 0.15 V (`signoff/vco.toml`) | at most 6, at least 10 MHz | 4.31, 13.41 MHz | 4.03, 11.16 MHz | 4.36, 13.37 MHz | G |
| VCO step when TRACK falls, CTRL held (own row) | within ±0.5% | +0.17% | +0.42% | +0.11% | G |
| VCO reference overshoot, REF step of 5% (own row) | at most 25% | 16.4% | 10.4% | 21.2% | G |
| WIDE with FB or with REF stopped (own rows) | 1 | 1, 1 | 1, 1 | 1, 1 | G |
| Count against FB's frequency, stretch | within ±0.5% | +0.07% | -2.03%, missed | +0.05% | G |
| Slicer offset, 3 sigma of 40 samples | within ±10 mV | -4.98 to +4.19 mV |  |  | G |
| Start-up after a 10 us supply ramp | at most 10 us | 0.5 us | 5.5 us | 1.5 us | G |
| Bias start-up alone (`signoff/bias.toml`) | at most 10 us | 0.93 us | 1.09 us | 0.77 us | G |
| AVG hold time constant (own rows) | 250 to 700 us | 536 us | 548 us | 519 us | G |
| Model against transistors, swing | within ±10% | no figure, the deck stops |  |  | G |
| Model errors in 2,000 bits of PRBS-15, slicer offset ±10 mV (own row) | 0 | 0 | 0 | 0 | G |
| Logic bench failures, unknowns after reset | 0, 0 | 0, 0 |  |  | G |
| Flow: setup slack (slow), hold slack (fast), violations | at least 0, at least 0, 0 | 9.22 ns, 0.107 ns, 0 |  |  | G |

The power at tt is 16.13 uW of transistors, from the transient, and 2.78 uW of logic,
OpenSTA's estimate from the synthesised netlist at the run's own activity with a clock tree's
share (G). The acceptance run also prints each block's share (the datasheet has the table). The
planted faults were each caught in (G): R2 shorted to a tenth on the model's PRBS errors (198 to
1113 errors), the OTA's Miller capacitor at a tenth on the OTA's phase margin (11.1 to 14.3 deg),
and the code shifted out LSB first on the logic bench (3 failures). The layout faults of the bias,
the slicer and the VCO are caught by their own configurations. Each drawn block's own
configuration ended SIGNOFF PASS in (G), DRC clean and LVS matched: `signoff/vco.toml` (8550 um2),
`signoff/bias.toml` (5576 um2), `signoff/data_filter.toml` (3740 um2) and `signoff/slicer.toml`
(6095 um2).

The four crossings of the supply, temperature and passive ranges are run outside CI by `make
crossings`; `doc/crossings.md` has their figures and misses.

![Acceptance run at tt](doc/demod_tt.png)

The plot is the acceptance run at tt from (G), drawn by `python3 -m mastlock.plots demod` on its
folder; `make demod` draws the same plot from its own `signoff sim` run. DAT follows
the tones, and AVG holds the carrier level that it had when TRACK fell.

## Quick start

You need the tools of this machine's image: ngspice 45, Icarus Verilog, Yosys, OpenSTA, OpenROAD
with OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout, the IHP SG13G2 kit under `$PDK_ROOT` and
`signoff`. The project needs `signoff` as its sign-off tool, and only a run whose last line is
SIGNOFF PASS is signed off. A failed check ends the run SIGNOFF OPEN only when `signoff/pending`
lists it under a key of the form NAME:CHECK. Every row there now is under one of the project's own
keys (power_stretch, pfd_current, demod_cpu, acceptance_shunt, ci_time, crossing_margins,
crossing_avg_walk, crossing_startup_fast_hot_wcs, count_stretch, decision_path_cpu), which CI prints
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
takes 51 to 53 CPU-minutes on one core at tt, slow_cold and fast_hot on this machine (G), far over
the 15-minute target.

CI runs `.ci/run`, which builds everything, runs `make test` and then `signoff run` on each
configuration in `signoff/`: `signoff/mast-lock.toml` on every core, and beside it the drawn blocks'
own configurations one after another on one core at the lowest priority. It prints its wall time and
the CPU time of everything it started. The run (G) took 4614 s and 7.32 CPU-hours on this machine;
the run of 8773026 took 5985 s, that of 6dcf3ca 4035 s and that of b704893 2911 s. `doc/ci_budget.md` gives each bench's CPU and budget, and `python3 -m
mastlock.budget build/signoff/mast-lock/spec` makes that table from a run's folders.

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

CI finishes within its two-hour limit on this machine (G, 4614 s), but not within its aims of 30
minutes and 3 CPU-hours: one acceptance run takes 51 to 53 CPU-minutes on KLU. The acceptance deck
has 1 TOhm on every node, and that drains the VCO's held reference once TRACK falls
(`acceptance_shunt`; `doc/design_notes.md`, "CI cost with the drawn VCO").

With every drawn block extracted the AVG walk reads -152.8, -149.4 and -185.1 uV a clock at tt,
slow_cold and fast_hot against ±50 (G), and the model bench's transistor deck stops, so
model_agreement has no figure. These two rows end `signoff run
signoff/mast-lock.toml` SIGNOFF OPEN. Also open are the swing and lock margin targets at the
crossings on the drawn VCO, the AVG walk and the start-up at one crossing each, the stretch power
and count rows, the PFD's current budget, and the CPU time of one acceptance run and of CI.
