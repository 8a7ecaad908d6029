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
wires them. The logic is `rtl/ctrl.sv`. In the benches it runs in Icarus through d_cosim, and each
of its outputs reaches the analog blocks through a kit standard-cell buffer on transistors. The
datasheet is `doc/datasheet.md`.

## Results

All figures are from the schematic, with junction areas and estimated wire loads. They were
printed by `signoff run signoff/mast-lock.toml` inside the last `.ci/run` on a clean clone, on
2026-12-23, and are kept in its `build/signoff/mast-lock/spec/values.csv`. None is from an extracted
layout, because the VCO is not drawn yet.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Bit errors, 8-bit pattern | 0 | 0 | 0 | 0 |
| Lock time from EN | at most 20 us | 5.09 us | 8.11 us | 3.83 us |
| TRACK low after EN (own row) | at most 15 us | 7.47 us | 10.36 us | 6.21 us |
| Control swing, ±300 kHz | at least 35 mV | 47.1 mV | 46.8 mV | 58.8 mV |
| Supply power, locked, at 1.2 V and 27 C | at most 30 uW | 23.7 uW | | |
| Supply power, stretch | at most 12 uW | 23.7 uW, missed | | |
| Loop phase margin | at least 45 deg | 54.0 deg | 54.9 deg | 51.6 deg |
| OTA phase margin in the network | at least 45 deg | 68.7 deg | 70.5 deg | 68.7 deg |
| VCO at 0.15 V (extracted row, schematic figure) | at most 6 MHz | 3.62 MHz | 2.87 MHz | 4.20 MHz |
| VCO at VDD - 0.15 V (extracted row, schematic figure) | at least 10 MHz | 15.97 MHz | 12.58 MHz | 15.35 MHz |
| Slicer offset, 3 sigma of 40 samples | within ±10 mV | -5.9 to +7.8 mV | | |
| Start-up after a 10 us supply ramp | at most 10 us | 0 us | 0 us | 0.5 us |
| VCTRL one REF period after EN (own row) | -0.05 to 0.15 V | 0.002 V | -0.009 V | 0.000 V |
| AVG hold time constant (own row) | at least 250 us | 69 ms | 609 ms | 1.50 ms |

The power at tt is 12.0 uW of transistors, from the transient, and 11.8 uW of logic, which is
OpenSTA's estimate from the synthesised logic at the run's activity. The loop model, the logic
bench and flow, and count mode are not built, so their rows are not measured and stand in
`signoff/pending`.

![Acceptance run at tt](doc/demod_tt.png)

The plot is the acceptance run at tt on the schematic from the last `.ci/run`, drawn by
`mastlock/plots.py`; `make demod` draws the same plot from its own `signoff sim` run. DAT follows the
tones, and AVG holds the carrier level that it had when TRACK fell.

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

Both commands install the Python packages of `requirements.txt` first. One acceptance run at one
corner took 15.6 minutes (936 s) of CPU time on one core, by `/usr/bin/time` on
`signoff sim signoff/mast-lock.toml demod --corner tt`, a little over the 15-minute target. It was
measured before 11 fF of duplicated wire load was taken out of the core. CI runs `.ci/run`, which builds everything, runs
`make test` and then `signoff run` on each configuration in `signoff/`. On a clean clone it took
881 s on this machine in the last run and ended SIGNOFF OPEN, with only the items of `signoff/pending`
open.

## Layout of the project

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a file |
| rtl/ | the control logic |
| bench/ | ngspice decks, the loop bench's templates, the cosimulation wrapper |
| mastlock/ | sizing from gm/ID and delay tables, measurements, plots |
| flow/ | synthesis and the power estimate of the logic |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest, with cases/ and faults/ |
| doc/ | datasheet, design review, design notes, plots |

## What is not built yet

`signoff/pending` lists every open item with its reason: the loop model, the logic bench and
flow, count mode, LOCK falling on a loss of lock, the drawn VCO with its analog configuration, the
planted faults and the runs at the crossings of the ranges.
