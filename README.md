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
each is signed off alone by its own configuration in `signoff/`. Every bench simulates the extracted
netlists of the bias, the slicer and the data filter; the VCO is signed off extracted by
`signoff/vco.toml`, and the core's benches simulate its schematic until its extraction is centred
(see "What is open"). The logic is `rtl/ctrl.sv` with `rtl/ctrl_cg.sv` and `rtl/ctrl_count.sv`. In the
benches its synthesised gate netlist runs in Icarus on the kit's cell models through d_cosim, and
each of its outputs reaches the analog blocks through a kit standard-cell buffer on transistors. The
loop model is `model/loop_model.sv`, described in `doc/model.md`. The datasheet, with the tester
procedure, is `doc/datasheet.md`.

## Results

The figures below were printed by `signoff run signoff/mast-lock.toml`, `signoff run
signoff/vco.toml` and `signoff run signoff/bias.toml` inside `.ci/run` on a clean clone of b704893
on 2026-12-24, and are kept in each run's `build/signoff/NAME/spec/values.csv` and logs. The Source
column says which blocks were simulated from their extracted layout. The VCO and the bias are drawn.
In `signoff/mast-lock.toml` the bias is extracted and every other block, the VCO included, is on its
schematic (junction areas and estimated wire loads); the VCO's own configuration simulates its
extraction.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Bit errors, 8-bit pattern | 0 | 0 | 0 | 0 | bias extracted |
| Lock time from EN | at most 20 us | 5.47 us | 8.48 us | 3.96 us | bias extracted |
| TRACK low after EN (own row) | at most 15 us | 7.84 us | 10.74 us | 6.33 us | bias extracted |
| LOCK falls after its first rise (own row) | never | never | never | never | bias extracted |
| Control swing, ±300 kHz | at least 35 mV | 61.3 mV | 80.1 mV | 61.0 mV | bias extracted |
| AVG walk a slicer clock (own row) | within ±50 uV | -46.8 uV | -49.6 uV | -36.6 uV | bias extracted |
| VCTRL one REF period after EN (own row) | -0.05 to 0.15 V | -0.025 V | -0.014 V | -0.021 V | bias extracted |
| Supply power, locked, at 1.2 V and 27 C | at most 30 uW | 17.5 uW | | | bias extracted |
| Supply power, stretch | at most 12 uW | 17.5 uW, missed | | | bias extracted |
| Loop phase margin | at least 45 deg | 55.0 deg | 54.7 deg | 51.5 deg | bias extracted |
| OTA phase margin in the network | at least 45 deg | 68.3 deg | 70.0 deg | 68.3 deg | bias extracted |
| VCO at 0.15 V | at most 6 MHz | 4.09 MHz | 3.59 MHz | 4.22 MHz | bias extracted |
| VCO at VDD - 0.15 V | at least 10 MHz | 13.75 MHz | 11.24 MHz | 14.06 MHz | bias extracted |
| VCO at VDD - 0.15 V (`signoff/vco.toml`) | at least 10 MHz | 15.97 MHz | 12.41 MHz | 16.35 MHz | VCO and bias extracted |
| VCO reference overshoot, REF step of 5% (own row) | at most 25% | 15.4% | 12.9% | 18.9% | bias extracted |
| Count against FB's frequency, stretch | within ±0.5% | +0.13% | -2.04%, missed | +0.06% | bias extracted |
| Slicer offset, 3 sigma of 40 samples | within ±10 mV | -5.96 to +6.03 mV | | | bias extracted |
| Start-up after a 10 us supply ramp | at most 10 us | 1.5 us | 5.0 us | 1.5 us | bias extracted |
| Bias start-up alone (`signoff/bias.toml`) | at most 10 us | 0.93 us | 1.09 us | 0.77 us | bias extracted |
| AVG hold time constant (own rows) | 250 to 700 us | 612 us | 625 us | 606 us | schematic |
| Model against transistors, swing | within ±10% | -6.57% | | | model, bias extracted |
| Model errors in 2,000 bits of PRBS-15, slicer offset ±10 mV (own row) | 0 | 0 | 0 | 0 | model from the block benches, bias extracted |
| Logic bench failures, unknowns after reset | 0, 0 | 0, 0 | | | RTL and gate netlist |
| Flow: setup slack (slow), hold slack (fast), violations | at least 0, at least 0, 0 | 9.22 ns, 0.107 ns, 0 | | | routed logic |

The power at tt is 14.6 uW of transistors, from the transient, and 2.90 uW of logic, OpenSTA's
estimate from the synthesised netlist at the run's own activity with a clock tree's share. The
acceptance run also prints each block's share (the datasheet has the table). The three planted
faults of mast-lock were each caught: R2 shorted to a tenth on the model's PRBS errors, the OTA's
Miller capacitor at a tenth on the OTA's phase margin, and the code shifted out LSB first on the
logic bench. So were the VCO's and the bias's layout faults. `signoff/vco.toml` (8761 um2) and
`signoff/bias.toml` (5576 um2) end SIGNOFF PASS: DRC clean, LVS matched.

The four crossings of the supply, temperature and passive ranges are run outside CI by `make
crossings`; `doc/crossings.md` has their figures and misses.

![Acceptance run at tt](doc/demod_tt.png)

The plot is the acceptance run at tt, from the same CI run, drawn by `make plots`; `make demod`
draws the same plot from its own `signoff sim` run. DAT follows the tones, and AVG holds the
carrier level that it had when TRACK fell.

## Quick start

You need the tools of this machine's image: ngspice 45, Icarus Verilog, Yosys, OpenSTA, OpenROAD
with OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout, the IHP SG13G2 kit under `$PDK_ROOT` and
`signoff`. The project needs `signoff` as its sign-off tool, and only a run whose last line is
SIGNOFF PASS is signed off. A failed check ends the run SIGNOFF OPEN only when `signoff/pending`
lists it under a key of the form NAME:CHECK. Every row there now is under one of the project's own
keys (power_stretch, pfd_current, demod_cpu, ci_time, vco_extracted_in_core, crossing_margins,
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
installed into it from `requirements.txt`). One acceptance run takes 33 to 34 minutes of CPU time on
one core at each corner (`signoff sim signoff/mast-lock.toml demod --corner tt`), over the
15-minute target.

CI runs `.ci/run`, which builds everything, runs `make test` and then `signoff run` on each
configuration in `signoff/`, side by side, and prints its wall time and the CPU time of everything
it started. On a clean clone of b704893 it took 2911 s and 18,111 CPU-seconds (5.03 CPU-hours) on
this eight-core machine, over the aims of 30 minutes and 3 CPU-hours, and exited 0: pytest passed
282 tests, and `signoff run` ended SIGNOFF PASS for `signoff/mast-lock.toml`, `signoff/vco.toml`
and `signoff/bias.toml`. For its first 30 minutes a 30-minute `signoff sim` of the extracted VCO ran
beside it on the same machine, so its wall time is on the high side; the run of 66d8f64, alone,
took 2482 s and 4.53 CPU-hours. The stretch rows are missed and printed, and gate nothing.
`doc/ci_budget.md` gives each bench's CPU and budget, and `python3 -m mastlock.budget
build/signoff/mast-lock/spec` makes that table from a run's folders.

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

The slicer and the data filter are drawn and each ends SIGNOFF PASS alone, but with both extracted
in `signoff/mast-lock.toml` the last CI run, on a clean clone of 6dcf3ca (4035 s, 6.53 CPU-hours),
ended SIGNOFF FAIL for it: the AVG walk read -86.6, -97.4 and -78.5 uV a clock at tt, slow_cold
and fast_hot against ±50, and the model bench's transistor deck stopped, so model_agreement had no
figure. Its other 23 rows were met (bit errors 0, the 40-sample slicer offset -5.09 to +4.26 mV,
the hold 536, 548 and 519 us), and `signoff/slicer.toml`, `signoff/data_filter.toml`,
`signoff/bias.toml` and `signoff/vco.toml` ended SIGNOFF PASS. Both misses, and the CPU of the
benches that hold the drawn blocks, now stand in `signoff/pending`; CI has not been run with them
there. The results table above is the run of b704893, with the slicer and the data filter on their
schematics.

The drawn VCO's extraction runs off-centre (30.8 fF of wiring on C0's node against C0's 35 fF) and
costs about five to eight times the CPU, so the core's benches simulate its schematic. Also open are
the margin targets on the extracted VCO at the seven points, the AVG walk and the start-up at one
crossing each, the stretch power and count rows, the PFD's current budget, and the CPU time of one
acceptance run and of CI.
