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
wires them. The VCO is also drawn, by `layout/vco.py`, and every bench that uses it simulates its
extracted netlist. The logic is `rtl/ctrl.sv`. In the benches its synthesised gate netlist runs in
Icarus on the kit's cell models through d_cosim, and each of its outputs reaches the analog blocks
through a kit standard-cell buffer on transistors. The datasheet is `doc/datasheet.md`.

## Results

The figures below were printed by `signoff run signoff/mast-lock.toml` and
`signoff run signoff/vco.toml` inside `.ci/run` on a clean clone of c770c03 on 2026-12-23, and are
kept in each run's `build/signoff/NAME/spec/values.csv` and logs. The Source column says whether the
block that sets the figure was simulated from its schematic (junction areas and estimated wire
loads) or from its extracted layout. Only the VCO is drawn, so "VCO extracted" means the VCO's
extracted netlist with every other block on its schematic.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Bit errors, 8-bit pattern | 0 | 0 | 0 | 0 | VCO extracted |
| Lock time from EN | at most 20 us | 4.47 us | 7.99 us | 3.33 us | VCO extracted |
| TRACK low after EN (own row) | at most 15 us | 6.84 us | 10.24 us | 5.71 us | VCO extracted |
| Control swing, ±300 kHz | at least 35 mV | 42.2 mV | 43.4 mV | 45.3 mV | VCO extracted |
| AVG walk a slicer clock (own row) | within ±50 uV | -33.9 uV | -28.5 uV | -20.5 uV | VCO extracted |
| VCTRL one REF period after EN (own row) | -0.05 to 0.15 V | -0.025 V | -0.014 V | 0.002 V | VCO extracted |
| Supply power, locked, at 1.2 V and 27 C | at most 30 uW | 20.6 uW | | | VCO extracted |
| Supply power, stretch | at most 12 uW | 20.6 uW, missed | | | VCO extracted |
| Loop phase margin | at least 45 deg | 52.9 deg | no figure, pending | 47.5 deg | VCO extracted |
| OTA phase margin in the network | at least 45 deg | 68.4 deg | 70.2 deg | 68.4 deg | VCO extracted |
| VCO at 0.15 V | at most 6 MHz | 4.17 MHz | 3.01 MHz | 5.22 MHz | extracted |
| VCO at VDD - 0.15 V | at least 10 MHz | 17.49 MHz | 12.85 MHz | 18.61 MHz | extracted |
| Slicer offset, 3 sigma of 40 samples | within ±10 mV | -4.5 to +5.7 mV | | | schematic |
| Start-up after a 10 us supply ramp | at most 10 us | 0 us | 0 us | 0 us | VCO extracted |
| AVG hold time constant (own rows) | 250 to 700 us | 612 us | 625 us | 606 us | schematic |

The power at tt is 12.3 uW of transistors, from the transient, and 8.3 uW of logic, which is
OpenSTA's estimate from the synthesised netlist at the run's own activity (every one of its 243
pins annotated from the run). The loop bench's AC deck finds no operating point at slow_cold with
the extracted VCO, so that corner has no phase margin and the row stands in `signoff/pending`. The
drawn VCO's own configuration, `signoff/vco.toml`, ends SIGNOFF PASS: DRC clean, LVS matched,
5303 um2, and 12.85 MHz at the top of the range at slow_cold.

![Acceptance run at tt](doc/demod_tt.png)

The plot is the acceptance run at tt with the VCO extracted, from the same CI run, drawn by
`mastlock/plots.py`; `make demod` draws the same plot from its own `signoff sim` run. DAT follows the tones, and AVG
holds the carrier level that it had when TRACK fell.

![VCO layout](doc/vco_layout.png)

The VCO layout, drawn by `make doc/vco_layout.png` from the GDS that `layout/vco.py` writes.

## Quick start

You need the tools of this machine's image: ngspice 45, Icarus Verilog, Yosys, OpenSTA, the IHP
SG13G2 kit under `$PDK_ROOT` and `signoff`. The project needs `signoff` as its sign-off tool. Only
a run whose last line is SIGNOFF PASS is signed off. While items stand in `signoff/pending` it
ends SIGNOFF OPEN.

Run the acceptance run at the typical corner and plot VCTRL, DAT, AVG, DATA and LOCK into
`doc/demod_tt.png`:

    make demod

Pass the tests (pytest on the measurements and the logic):

    make test

Both commands install the Python packages of `requirements.txt` first. `make all` also draws the
VCO into `build/layout/vco.gds` with `$PYTHON_EXE`, the Python that has KLayout (gdstk is installed
into it from `requirements.txt`). One acceptance run at tt with the VCO extracted took about 22 minutes (1330 s) of CPU time on one
core, read from its ngspice process inside that CI run while other runs shared the cores. That is
over the 15-minute target. The same run with the schematic VCO took 14.8 minutes alone on a core.
CI runs `.ci/run`, which builds everything, runs `make test` and then `signoff run` on each
configuration in `signoff/`, side by side. On a clean clone it took 1921 s on this machine, over the 30-minute aim, in the
last run and ended SIGNOFF OPEN for mast-lock, with only the items of `signoff/pending` open, and
SIGNOFF PASS for the VCO.

The crossings of the specification's ranges (slow devices at high supply, fast devices at low
supply, and devices against passives) run outside CI with `make crossings`, about two hours on two
cores. `doc/crossings.md` records their figures and misses.

## Layout of the project

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a file |
| rtl/ | the control logic |
| bench/ | ngspice decks, the loop bench's templates, the cosimulation wrapper |
| mastlock/ | sizing from gm/ID and delay tables, measurements, plots |
| layout/ | the VCO's layout script and its picture |
| flow/ | synthesis and the power estimate of the logic |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | pytest, with cases/ and faults/ |
| doc/ | datasheet, design review, design notes, plots |

## What is not built yet

`signoff/pending` lists every open item with its reason: the loop model, the logic bench and
flow, count mode, LOCK falling on a loss of lock, the Kv tester code, the logic fault, the loop
phase margin at slow_cold with the extracted VCO (and so the R2 fault there), the misses and open
runs at the crossings, the stretch power and the PFD's current budget.
