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
wires them. The VCO and the bias are also drawn, by `layout/vco.py` and `layout/bias.py` on the
shared `layout/kit.py`. Every bench simulates the bias's extracted netlist; the VCO is signed off
extracted by `signoff/vco.toml`, and the core's benches simulate its schematic until its extraction
is centred (see "What is open"). The logic is `rtl/ctrl.sv` with `rtl/ctrl_cg.sv` and `rtl/ctrl_count.sv`. In the
benches its synthesised gate netlist runs in Icarus on the kit's cell models through d_cosim, and
each of its outputs reaches the analog blocks through a kit standard-cell buffer on transistors. The
loop model is `model/loop_model.sv`, described in `doc/model.md`. The datasheet, with the tester
procedure, is `doc/datasheet.md`.

## Results

The figures below were printed by `signoff run signoff/mast-lock.toml` and
`signoff run signoff/vco.toml` inside `.ci/run` on a clean clone of 3050c97 on 2026-12-24, and are
kept in each run's `build/signoff/NAME/spec/values.csv` and logs. The Source column says whether the
block that sets the figure was simulated from its schematic (junction areas and estimated wire
loads), from its extracted layout, or from the loop model. Only the VCO is drawn, so "VCO extracted"
means the VCO's extracted netlist with every other block on its schematic.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Bit errors, 8-bit pattern | 0 | 0 | 0 | 0 | VCO extracted |
| Lock time from EN | at most 20 us | 4.47 us | 7.99 us | 3.33 us | VCO extracted |
| TRACK low after EN (own row) | at most 15 us | 6.84 us | 10.24 us | 5.71 us | VCO extracted |
| LOCK falls after its first rise (own row) | never | never | never | never | VCO extracted |
| Control swing, ±300 kHz | at least 35 mV | 42.2 mV | 43.4 mV | 45.3 mV | VCO extracted |
| AVG walk a slicer clock (own row) | within ±50 uV | -33.9 uV | -29.0 uV | -20.3 uV | VCO extracted |
| VCTRL one REF period after EN (own row) | -0.05 to 0.15 V | -0.025 V | -0.014 V | 0.002 V | VCO extracted |
| Supply power, locked, at 1.2 V and 27 C | at most 30 uW | 15.1 uW | | | VCO extracted |
| Supply power, stretch | at most 12 uW | 15.1 uW, missed | | | VCO extracted |
| Loop phase margin | at least 45 deg | 52.8 deg | 55.2 deg | 47.5 deg | VCO extracted |
| OTA phase margin in the network | at least 45 deg | 68.4 deg | 70.2 deg | 68.4 deg | VCO extracted |
| VCO at 0.15 V | at most 6 MHz | 4.17 MHz | 3.01 MHz | 5.22 MHz | extracted |
| VCO at VDD - 0.15 V | at least 10 MHz | 17.49 MHz | 12.83 MHz | 18.58 MHz | extracted |
| Count against FB's frequency, stretch | within ±0.5% | +0.08% | -0.20% | -0.02% | VCO extracted |
| Slicer offset, 3 sigma of 40 samples | within ±10 mV | -4.7 to +5.7 mV | | | schematic |
| Start-up after a 10 us supply ramp | at most 10 us | 0 us | 0 us | 0 us | VCO extracted |
| AVG hold time constant (own rows) | 250 to 700 us | 612 us | 625 us | 606 us | schematic |
| Model against transistors, swing | within ±10% | -1.77% | | | model, VCO extracted |
| Model errors in 2,000 bits of PRBS-15, slicer offset ±10 mV (own row) | 0 | 0 | 0 | 0 | model from the block benches, VCO extracted |
| Logic bench failures, unknowns after reset | 0, 0 | 0, 0 | | | RTL and gate netlist |
| Flow: setup slack (slow), hold slack (fast), violations | at least 0, at least 0, 0 | 9.22 ns, 0.107 ns, 0 | | | routed logic |

The power at tt is 12.3 uW of transistors, from the transient, and 2.82 uW of logic, OpenSTA's
estimate from the synthesised netlist at the run's own activity with a clock tree's share. The
acceptance run also prints each block's share (the datasheet has the table). The three planted
faults of mast-lock were each caught: R2 shorted to a tenth on the model's PRBS errors (the loop
rings from bit to bit, and 272 to 746 of the 4,000 decisions go wrong), the OTA's Miller capacitor
at a tenth on the OTA's phase margin, and the code shifted out LSB first on the logic bench. So was
the VCO's layout fault. The drawn VCO's own
configuration, `signoff/vco.toml`, ends SIGNOFF PASS: DRC clean, LVS matched, 5303 um2.

![Acceptance run at tt](doc/demod_tt.png)

The plot is the acceptance run at tt with the VCO extracted, from the same CI run, drawn by
`make plots`; `make demod` draws the same plot from its own `signoff sim` run. DAT follows the
tones, and AVG holds the carrier level that it had when TRACK fell.

## Quick start

You need the tools of this machine's image: ngspice 45, Icarus Verilog, Yosys, OpenSTA, OpenROAD
with OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout, the IHP SG13G2 kit under `$PDK_ROOT` and
`signoff`. The project needs `signoff` as its sign-off tool, and only a run whose last line is
SIGNOFF PASS is signed off. A failed check ends the run SIGNOFF OPEN only when `signoff/pending`
lists it under a key of the form NAME:CHECK. Every row there now is under one of the project's own
keys (power_stretch, pfd_current, demod_cpu, ci_time, vco_extracted_in_core, crossing_margins),
which CI prints and which do not change the verdict.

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
the VCO into `build/layout/vco.gds` with `$PYTHON_EXE`, the Python that has KLayout (gdstk is
installed into it from `requirements.txt`). One acceptance run with the VCO extracted takes about
25 minutes of CPU time on one core at every corner
(`signoff sim signoff/mast-lock.toml demod --corner tt`), over the 15-minute target.

CI runs `.ci/run`, which builds everything, runs `make test` and then `signoff run` on each
configuration in `signoff/`, side by side, and prints its wall time and the CPU time of everything
it started. On a clean clone of 3050c97 it took 1960 s and 3.38 CPU-hours on this eight-core
machine, over the aims of 30 minutes and 3 CPU-hours, and exited 0: pytest passed 239 tests, and
both `signoff run signoff/mast-lock.toml` and `signoff run signoff/vco.toml` ended SIGNOFF PASS. The
stretch power row is missed and printed, and gates nothing. The runs of da1f10a and 5068ba1 gave
the same figures in 2228 s and 3.77 CPU-hours, and 2325 s and 3.92 CPU-hours, since this machine's
CPU time moves 10 to 20% from run to run. `doc/ci_budget.md` gives each bench's
CPU and budget, and `python3 -m mastlock.budget build/signoff/mast-lock/spec` makes that table from
a run's folders.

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
| layout/ | the VCO's and the bias's layout scripts, their shared `kit.py`, and the picture script |
| flow/ | synthesis, the power estimate and the OpenROAD flow of the logic |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | pytest, with cases/ and faults/ |
| doc/ | datasheet, design review, design notes, plots |

## What is open

`signoff/pending` lists every open item with its reason and best figure, and CI prints it. The
drawn VCO's extraction runs off-centre (30.8 fF of wiring on C0's node against C0's 35 fF) and costs
eight times the CPU, so the core's benches simulate its schematic. Also open are the margin targets
on the extracted VCO at the seven points, the stretch power, the PFD's current budget, and the CPU
time of one acceptance run and of CI.

The last CI run, on a clean clone of 66d8f64 (2482 s, 4.53 CPU-hours), passed pytest (282 tests)
and ended SIGNOFF PASS for `signoff/vco.toml` and `signoff/bias.toml`. `signoff/mast-lock.toml`
met all 26 rows there, with the re-centred VCO on its schematic and the bias extracted (bit errors 0;
lock 5.47, 8.48 and 3.96 us; swing 61.3, 80.1 and 61.0 mV; loop phase margin 54.9, 55.2 and 51.5
deg; VCO 4.09 to 13.75, 3.59 to 11.24 and 4.22 to 14.06 MHz; AVG walk -46.8, -49.6 and -36.6 uV a
clock at tt, slow_cold and fast_hot; power 17.5 uW at tt; slicer offset -5.96 to +6.03 mV at
3 sigma), but that run ended SIGNOFF FAIL because the pending list then still held a row for the AVG
walk, under which nothing failed. The row is removed; CI has not been run again since, so the
results table above still names the run of 3050c97 and the previous VCO.
