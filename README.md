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

@RESULTS@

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
corner took @CPU@ of CPU time on one core. CI runs `.ci/run`, which builds everything, runs
`make test` and then `signoff run` on each configuration in `signoff/`.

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
