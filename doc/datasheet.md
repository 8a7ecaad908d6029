# mast-lock datasheet

mast-lock is a binary FSK demodulator for an 8 MHz IF on IHP SG13G2 with sg13_lv devices at 1.2 V.
It recovers 200 kb/s data at ±300 kHz deviation with a type 2, second-order PLL. In lock the VCO
follows the input frequency, so the control voltage of the PI loop filter carries the data. A
StrongARM slicer compares that voltage with its own average at the bit centre. The PFD drives the
filter through a pair of resistors switched rail to rail, and the slicer's reference is released by
the loop's own lock detection, so it settles on the preamble and holds through the data.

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

The VCO, the bias, the slicer and the data filter are drawn, and every bench of the core simulates
their extracted netlists. Every other block is simulated on its schematic (junction areas and
estimated wire loads). Each table names the run that gave its figures. Most come from `.ci/run` on a
clean clone of edf1cca (G), which finished in 4614 s on this machine; the acceptance rows there
run with 1 TOhm on every node (`acceptance_shunt` in `signoff/pending`).

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IF | in | IF input, AC coupled inside, 50 mV peak behind 10 kOhm |
| EN | in | low holds the loop at minimum control and resets the logic |
| TM1, TM0 | in | test mode |
| ATEST | analog in | VCO control in the test modes |
| CKS | in | slicer clock at the bit centre; shift clock in count mode |
| DATA | out | recovered data, or the serial count |
| LOCK | out | lock flag |

## Modes

| TM1 TM0 | Mode | VCO control | DATA |
|---|---|---|---|
| 0 0 | normal | loop filter | slicer |
| 0 1 | loop open | ATEST | slicer |
| 1 0 | VCO count | ATEST | 12-bit count, MSB first, one bit a CKS rising edge |
| 1 1 | normal | loop filter | slicer |

Codes 01 and 10 clear LOCK, so after a test mode LOCK must be earned again before the slicer's
reference is released.

## Normal operation

Hold EN low until the supply is steady, then raise it. While EN is low a copy of the bias
current stands in for the VCO's switched-capacitor reference, so the reference is near its running
level when EN rises and the ring starts within about 1.3 us, whether the IF is already there or
comes on with EN. The VCO starts at minimum control and the loop slews to the carrier.

LOCK rises after 16 REF cycles in a row without WIDE. The PFD raises WIDE for a cycle in which UP
or DN lasted longer than about 8 ns, and also for a pulse that has not ended, as while FB or REF
stands still. LOCK therefore waits for REF, for the VCO to run, and for the loop to pull in; in the
acceptance run it rose 1.0 to 1.4 us after the VCO came within 1% of the IF for good. TRACK falls
8 REF cycles after LOCK. While TRACK is high, AVG follows the filtered control voltage DAT within
about 1 us. AVG then holds the carrier level: once a bit, on CKS, an 8 fF capacitor takes DAT and
shares it with AVG's 1.2 pF, so AVG averages the data with a time constant of about 520 to 550 us,
set by that capacitor ratio.

The IF needs no lead over EN. Switched on with EN, it gives TRACK's fall 6.7 to 9.4 us after EN
over the corners (acceptance run, G), and 1 us ahead of EN 7.0 to 9.9 us. If the IF comes later
than EN, LOCK and TRACK wait for it: with the IF 3 us after EN at slow_cold, TRACK fell 13.4 us
after the IF came, 16.4 us after EN, past the 15 us that the acceptance run holds. The runs with the
IF moved are the acceptance deck of edf1cca run by hand to 21 and 24 us. Send an unmodulated
preamble long enough for TRACK to fall before the first data bit.

Clock CKS at the bit centre, at 200 kHz and never above 400 kHz in normal mode. The slicer decides
on the rising edge, and DATA is valid 1 us after it. A one is the upper tone (+300 kHz). Keep CKS
running through the packet and while you rely on LOCK, because it clocks the hold of AVG and the
loss-of-lock check.

### Loss of lock

Once LOCK is high, the logic checks the loop once every 16 CKS rising edges (80 us at 200 kHz). A
check counts VCO edges over 64 REF periods and drops LOCK when the count differs from 64 by 4 or
more. A check whose REF window has not closed 6 CKS periods after it started means that REF has
stopped, and drops LOCK too. When LOCK falls, TRACK rises at once, so AVG tracks again, and LOCK and
TRACK are earned again as after enable. The worst-case detection time is 22 CKS periods, 110 us at
200 kHz. In the logic bench around the loop model an IF gap was detected after 94 us and a step of
the IF to 20 MHz after 58.9 us. A loss that recovers between two checks is not reported.

## Characteristics

Acceptance run of `bench/demod.sp` and the block benches at the corners of the specification: tt
(1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, worst passives) and fast_hot (ff, 1.32 V, 70 C, best
passives). The Run column names the run: (G) `.ci/run` on a clean clone of edf1cca, every drawn
block extracted. The acceptance run switches the IF on as EN rises, from the operating point of a
chip held disabled (TRACK high), and runs on KLU with 1 TOhm from every node to ground. That 1 TOhm
drains the VCO's held reference once TRACK falls, so its walk reads worse than the circuit's
(`acceptance_shunt` in `signoff/pending`).

| Figure | tt | slow_cold | fast_hot | Limit | Run |
|---|---|---|---|---|---|
| Bit errors, 8-bit pattern | 0 | 0 | 0 | 0 | G |
| Lock time from EN | 5.21 us | 7.35 us | 4.33 us | at most 20 us | G |
| TRACK low after EN (own row) | 7.59 us | 9.36 us | 6.71 us | at most 15 us | G |
| LOCK's first rise after lock (own row) | 1.38 us | 1.01 us | 1.38 us | at least 0 | G |
| LOCK falls after its first rise (own row) | never | never | never | never | G |
| Control swing, ±300 kHz | 67.9 mV | 84.6 mV | 70.5 mV | at least 35 mV | G |
| AVG walk a slicer clock (own row) | -152.8 uV, missed | -149.4 uV, missed | -185.1 uV, missed | within ±50 uV | G |
| VCTRL one REF period after EN (own row) | -0.025 V | -0.021 V | -0.016 V | -0.05 to 0.15 V | G |
| Shortest DATA pulse after the preamble | 5.0 us | 5.0 us | 5.0 us |  | G |
| Supply power, locked | 18.9 uW | 13.3 uW | 28.8 uW | 30 uW at tt (stretch 12 uW) | G |
| of which logic | 2.78 uW | 2.38 uW | 3.26 uW |  | G |
| Loop phase margin | 55.2 deg | 54.1 deg | 52.2 deg | at least 45 deg | G |
| Kv and lock point at 8 MHz (no row) | 10.01 MHz/V at 0.462 V | 8.39 MHz/V at 0.506 V | 9.24 MHz/V at 0.558 V |  | G |
| OTA phase margin in the network | 68.0 deg | 69.8 deg | 68.0 deg | at least 45 deg | G |
| OTA GBW | 5.0 MHz | 3.7 MHz | 6.6 MHz |  | G |
| VCO at 0.15 V | 4.31 MHz | 4.03 MHz | 4.36 MHz | at most 6 MHz | G |
| VCO at VDD - 0.15 V | 13.53 MHz | 11.26 MHz | 13.43 MHz | at least 10 MHz | G |
| VCO at 0.15 V and VDD - 0.15 V (`signoff/vco.toml`) | 4.31, 13.41 MHz | 4.03, 11.16 MHz | 4.36, 13.37 MHz | at most 6, at least 10 MHz | G |
| VCO step when TRACK falls, CTRL held (own row) | +0.17% | +0.42% | +0.11% | within ±0.5% | G |
| VCO reference overshoot, REF step of 5% (own row) | 16.4% | 10.4% | 21.2% | at most 25% | G |
| WIDE with FB or with REF stopped (own rows) | 1, 1 | 1, 1 | 1, 1 | 1 | G |
| Count against FB's frequency, stretch | +0.07% | -2.03%, missed | +0.05% | within ±0.5% | G |
| Slicer offset, 3 sigma of 40 samples | -4.98 to +4.19 mV |  |  | within ±10 mV | G |
| Start-up after a 10 us supply ramp | 0.5 us | 5.5 us | 1.5 us | at most 10 us | G |
| Bias start-up alone (`signoff/bias.toml`) | 0.93 us | 1.09 us | 0.77 us | at most 10 us | G |
| AVG hold time constant (own rows) | 536 us | 548 us | 519 us | 250 to 700 us | G |

The power at tt splits into 16.13 uW of transistors, from the transient from 16 to 20 us after EN,
and 2.78 uW of logic (2.65 uW of cells and 0.13 uW of clock tree), from OpenSTA's report_power on
the synthesised netlist at the run's own activity (G). The logic figure is an estimate. At slow_cold
and fast_hot it is the typical Liberty (1.2 V, 25 C) scaled by the square of the supply, since the
kit has no Liberty at 0 C or 70 C, so leakage at 70 C is not in it. The specification's stretch row
of 12 uW is missed by 6.9 uW. The supply power at the other corners is not a row of the
specification.

The acceptance run feeds each block of the core through its own supply source and prints each
block's power over the same window, 16 to 20 us after EN. The blocks add up to the transistor power
within 1%, and the run fails if they don't. Figures in uW, every drawn block extracted, from (G):

| Block | tt | slow_cold | fast_hot |
|---|---|---|---|
| bias | 0.609 | 0.406 | 0.945 |
| limiter | 2.388 | 1.035 | 5.178 |
| pfd | 2.347 | 1.635 | 3.553 |
| pi_network | 0.000 | 0.000 | 0.002 |
| ota | 3.823 | 2.551 | 6.041 |
| test_mux | 0.000 | 0.000 | 0.001 |
| vco | 6.662 | 5.114 | 9.179 |
| data_filter | 0.037 | 0.024 | 0.098 |
| slicer | 0.266 | 0.155 | 0.531 |
| kit buffers of the logic's outputs | 0.000 | 0.000 | 0.018 |
| transistors, all blocks | 16.134 | 10.921 | 25.547 |

The VCO, the OTA, the PFD and the limiter draw 94% of it at tt. The pi_network's resistor pair
carries the PFD's drive, which the PFD's own supply delivers, so the network itself shows none.

The AVG walk includes the hold's own averaging of the pattern, which leaves one bit unbalanced over
its seven clocks. The slicer bench, with an input that alternates about AVG every clock, shows the
slicer's own share.

### Loop

The loop bench measures Kf from a sweep of phase offsets down to 0.25 ns, Kv at ±50 mV about the
8 MHz point, and F(jw) of the real OTA and network loaded by the mux, the VCO and the data filter
(TRACK high). The phase margin includes the PFD's sampling delay of half a REF period. Every drawn
block is extracted, from (G).

| Figure | tt | slow_cold | fast_hot | Plan |
|---|---|---|---|---|
| Phase margin | 55.2 deg | 54.1 deg | 52.2 deg | at least 45 deg (row), 49.5 deg (margin target) |
| Kf | 97.0 mV/rad | 86.7 mV/rad | 108.2 mV/rad | VDD/4 pi: 95, 86, 105 mV/rad |
| Kv at the lock point | 9.95 MHz/V | 8.35 MHz/V | 9.25 MHz/V | at most 12 at 1.32 V, 14.7 at 1.08 V |
| Lock point | 0.463 V | 0.506 V | 0.558 V | near VREF (0.60 V at tt) |
| tau1, tau2 | 2.58, 1.10 us | 3.75, 1.28 us | 1.59, 0.90 us | 2.55, 1.15 us at tt |
| fn | 244 kHz | 175 kHz | 317 kHz | 170 to 370 kHz |
| Damping | 0.84 | 0.70 | 0.90 | 0.75 to 1.1 |
| Crossover | 447 kHz | 279 kHz | 612 kHz | |
| OTA gain | 55.8 dB | 55.9 dB | 55.4 dB | |

The damping at slow_cold is 0.70, a little under the plan's 0.75, as the drawn VCO's Kv there is
8.35 MHz/V. The phase margin, which the row holds, is 54.1 deg.

At the four crossings of the ranges the same bench gave, with every drawn block extracted and the
VCO before its preset (`make crossings` at 3e26823, `doc/crossings.md`; not run again since):

| Point | Phase margin | Crossover | Kv at the lock point | Lock point |
|---|---|---|---|---|
| tt | 55.2 deg | 447 kHz | 9.94 MHz/V | 0.470 V |
| slow_cold | 54.3 deg | 287 kHz | 8.66 MHz/V | 0.511 V |
| fast_hot | 52.2 deg | 611 kHz | 9.24 MHz/V | 0.570 V |
| ss, 0 C, 1.32 V, wcs | 57.5 deg | 359 kHz | 8.82 MHz/V | 0.502 V |
| ff, 70 C, 1.08 V, bcs | 51.0 deg | 617 kHz | 11.42 MHz/V | 0.440 V |
| ss, 0 C, 1.08 V, bcs | 49.8 deg | 471 kHz | 10.60 MHz/V | 0.502 V |
| ff, 70 C, 1.32 V, wcs | 58.4 deg | 364 kHz | 7.50 MHz/V | 0.549 V |

![Loop gain](loop_gain.png)

The loop gain and the tuning curves below are drawn by `python3 -m mastlock.plots loop` and
`tuning` from the loop and vco benches' folders of (G), every drawn block extracted.

The VCO's ring current is set by a switched-capacitor reference, C0·VREF·f_REF, with C0 three units
of the ring's own MIM load, plus (VCTRL - VREF)/RD from a degenerated pair on VREF. So f(VREF) follows
the ratio of C0 to the ring's load and not VDD, temperature or the resistor corner, and Kv falls as
1/VDD as Kf rises with it. The reference tracks REF only while TRACK is high, on the preamble's
carrier; when TRACK falls the current is held on a MIM through a thick-oxide copy, since REF then
carries the data. Its own loop is checked by the vco_reference bench, which steps REF by 5% and
bounds the overshoot. With CTRL held at VREF, the held current moves the frequency by +0.17%,
+0.42% and +0.11% at tt, slow_cold and fast_hot when TRACK falls (vco_hold bench, own row ±0.5%,
about 4 mV of VCTRL). While EN is low a copy of the bias current, about 190 nA, stands in for C0's,
so the reference starts near its running level. The drawn VCO draws 5.6 uA at tt, and 2.2 uA while
EN is low with REF running (vco bench, G).

![VCO tuning](vco_tuning.png)

### Logic

| Figure | Value | Source |
|---|---|---|
| Logic power at tt, acceptance run's activity | 2.78 uW | OpenSTA on the synthesised netlist, acceptance run at tt (G) |
| Self-checking logic bench failures | 0 | `logic` bench, RTL around the loop model (G) |
| Unknown outputs after reset | 0 (RTL and gate netlist) | `logic` bench (G) |
| Setup slack, slow corner, 5% derate | 9.22 ns | `flow` bench, routed (G) |
| Hold slack, fast corner, 5% derate | 0.107 ns | `flow` bench, routed (G) |
| Routing and antenna violations | 0 | `flow` bench, routed (G) |

The logic has 80 flip-flops and 25 clock gates. Routed at 35% core utilisation, it has 740 cells with fill,
12763 um2 of cells in a core of 17972 um2. Every REF and VCO domain sits behind the kit's
clock-gating cell, so once the loop is locked and TRACK is low only a few flip-flops on CKS run
continuously. The power estimate includes a clock tree of one kit buffer for every eight flip-flops
on a clock net. It leaves out the loads across the cosimulation's bridges.

![Routed logic](ctrl_layout.png)

The picture of the routed logic comes from `make doc/ctrl_layout.png` on the logic of the release
before this one (739 cells in a core of 15386 um2, at 40% utilisation). The logic is unchanged,
and the flow now places it at 35%, so that its detailed routing converges in four passes.

### Model

`model/loop_model.sv` is a real-number model of the loop whose parameters come from the block
benches of each corner. `doc/model.md` is its guide. At tt its control swing is within -6.57% of
the transistors' own run of the loop's blocks (58.4 mV against 62.5 mV; the row allows ±10%), in the
`model` bench, which used 24.6 CPU-minutes inside the CI run of b704893. With every drawn block
extracted that bench's transistor deck stops with "timestep too small" at 20.28 us (G), so the row
has no figure now. The `model_params` bench gives each corner's parameters and the model's own
figures. The table is the CI run of b704893, with the VCO on its schematic; with every drawn block
extracted it gives 0, 0, 0 PRBS errors and a model lock of 6.19, 8.19, 4.81 us at tt, slow_cold and fast_hot (G).

| Figure, `model_params` bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| Errors in 2,000 bits of PRBS-15, slicer offset +10 mV and -10 mV (own row, 0) | 0 | 0 | 0 |
| Lock time in the model | 6.06 us | 8.44 us | 4.81 us |
| Kv at the lock point, from the tuning deck | 10.7 MHz/V | 9.04 MHz/V | 10.1 MHz/V |
| Errors with R2 at a tenth (the planted fault), +10 and -10 mV | 154 and 286 | 13 and 106 | 677 and 700 |

With R2 at a tenth the damping falls to 0.04 to 0.08, and the loop rings from bit to bit without
slipping a cycle. The slicer's clock then meets VCTRL swinging back, so isolated bits come within
a few millivolts of AVG, and the ±10 mV offsets misread them. The design notes give the levels.

| Record | tt | slow_cold | fast_hot | Where |
|---|---|---|---|---|
| Errors in 10,000 bits of PRBS-15, slicer offset +10 mV and -10 mV | 0 and 0 | 0 and 0 | 0 and 0 | `doc/prbs.md` |
| Lock-in range, IF step from lock, up and down | 5.08 and 3.82 MHz | 3.60 and 4.01 MHz | 6.48 and 2.78 MHz | `doc/lockin.md` |

The records are model runs with parameters from the schematic and extracted block benches, made by
`make prbs` and `make lockin` outside CI.

### Layout

The VCO, with its switched-capacitor reference, V-to-I, ring and output stage, is drawn by
`layout/vco.py` in 119.7 um by 71.4 um (700 fF of wiring). The degenerated pair, the amplifier
pair and the tail mirror are common-centroid with dummies, XMSC sits beside its copy, the five ring
stages are identical tiles in one orientation, and the ring's unit MIMs and C0's three units form
one array with dummies. The degeneration resistor is one bent rppd PCell of 80 segments, and the
reference's resistors are bent rhigh PCells. C0's node T runs on the outermost track of its
channel, past the tracks of the held gates, and carries 9.8 fF of wiring against C0's 27 fF. The
held gates sit on the top plates of their MIMs, whose supply plates shield them, and carry 10.8 and
9.0 fF (`signoff extract signoff/vco.toml vco` at edf1cca). The bias (beta multiplier, start-up, output mirrors and the VREF divider) is drawn
by `layout/bias.py` in 142.4 um by 39.2 um (5576 um2), with the core pair and the mirrors
common-centroid with dummies and the VREF halves drawn alike. Both share the kit's layers, vias and
PCell calls through `layout/kit.py`. DRC in the kit's KLayout deck is clean and LVS matches for both,
and `signoff/vco.toml` and `signoff/bias.toml` each catch a layout fault.

![VCO layout](vco_layout.png)

![Bias layout](bias_layout.png)

The slicer (preamplifier, clock delay, latch, skewed inverters and SR latch) is drawn by
`layout/slicer.py` in 101.5 um by 60.1 um (6095 um2, 510 fF of wiring). Its matching: the
preamplifier pair and the latch's input pair are common-centroid, D A B B A D, each device two 2 um
units; everything but the clock devices, XMA0 and XMP2 is mirrored about the block's axis, and each
mirror pair of nets (OP and ON, X1 and X2, OUT and OUTB, PA1 and PA2, INP and INN) swaps tracks at
the axis so that each net's wiring is the other's image; PA1 and PA2 run between VDD shields; the
two 930 um load resistors are ten 93 um segments each, interdigitated with a dummy at each end and
sharing one centroid. Its offset without mismatch is -0.30 mV at every corner, from
`signoff/slicer.toml`.

The data filter (data low-pass, track gate, clock phases, slow switch drivers, the share capacitor
with its two complementary switches, and AVG's capacitor) is drawn by `layout/data_filter.py` in
83.1 um by 45.0 um (3740 um2, 145 fF of wiring). Its matching: the share node CS is one short
Metal1 strip between the two switch pairs, which are mirror images about it, with 2.5 fF of wiring
on CS; the switches' gate wiring stays on side tracks, out of the channel where DAT and AVG run,
each past an empty track; DAT's and AVG's 1.2 pF capacitors are the same PCell in the same
orientation, side by side. Its hold time constant is 535, 548 and 518 us at tt, slow_cold and
fast_hot, from `signoff/data_filter.toml`.

All four share the kit's layers, vias and PCell calls through `layout/kit.py`, with no router.
`signoff/slicer.toml` catches a layout fault that removes one net's only connection.

![Slicer layout](slicer_layout.png)

![Data filter layout](data_filter_layout.png)

## Production test

You screen the part with an 8 MHz clock on IF (50 mV peak or more behind 10 kOhm), a digitiser on
DATA and CKS, and a source on ATEST. Keep the IF clock on in every mode: the VCO's reference current
is C0·VREF·f_REF, so the ring has no current without REF.

1. Power-up: apply VDD with EN low and TM1 TM0 at 00, then raise EN.
2. Lock: LOCK must be high 20 us after EN and stay high while you keep CKS running at 200 kHz.
3. Loop open (TM 01): LOCK must fall. Return to 00: LOCK must rise again within 20 us.
4. First count: set ATEST to V1 (0.35 V), hold CKS low and set TM 10. Start the capture at that
   moment. Wait at least 70 us, then give 12 CKS pulses at up to 10 MHz. The first rising edge
   puts the MSB on DATA and each later one the next bit, so read each bit on the falling edge that
   follows its rising edge. DATA is low before the first rising edge and returns low on the
   thirteenth. The count is held until you leave mode 10.
5. Second count: leave mode 10 (TM 00), set ATEST to V2 (0.55 V), and repeat step 4.
6. Kv: write each capture as a CSV with the header `time,cks,data` (seconds, volts, volts) and run

       python3 -m mastlock.kv first.csv 0.35 second.csv 0.55

   It prints both codes, both frequencies (code x 8 MHz / 512, 15.625 kHz a count) and
   `kv_mhz_per_v`. It refuses a capture with a CKS edge before 70 us, fewer than 12 bits, DATA that
   changes while CKS is low (a capture on the swapped edge), a stuck or overflowed count, and a pair
   of levels whose frequency falls as ATEST rises. The drawn VCO gives about 8.6 to 10 MHz/V at
   the lock point over the corners (vco bench, extracted).
7. Loss of lock: with the part locked and CKS running, remove the IF. LOCK must fall within 110 us.

The count bench runs step 4 on transistors, with every drawn block extracted, at one ATEST level at every
corner, and decodes its capture with the reader and the frequency of `mastlock/kv.py`; Kv from two
counts is tested on captures in `tests/cases/`, not on transistors. The CKS rates that you may use are up to 10 MHz in count mode (the logic is timed to
it in the flow) and up to 400 kHz in normal mode.

![Count code against ATEST](count_code.png)

The lines are each corner's tuning table from the model_params bench's VCO deck, before it holds
REF low, over a 64 us window. The points are the count bench's codes on transistors, 503, 469 and
448 at tt, slow_cold and fast_hot. Both come from (G), every drawn block extracted, and `make
plots` draws them.

## What is not met

`signoff/pending` lists what is still open, with its reason and best figure:

- the AVG walk with every drawn block extracted, -152.8, -149.4 and -185.1 uV a clock at tt,
  slow_cold and fast_hot against ±50 (G), and the model's agreement, which has no figure as the
  model bench's transistor deck stops with "timestep too small";
- the 1 TOhm on every node of the acceptance deck, which drains the VCO's held reference once TRACK
  falls;
- the CPU time of one acceptance run (51 to 53 CPU-minutes on KLU on this machine) and of CI
  (4614 s and 7.32 CPU-hours, within the two-hour limit, over the aims of 30 minutes and 3
  CPU-hours);
- the margin targets at the seven points, met wherever measured on the drawn VCO before its
  preset, but the swing and lock time have no figure there, and the crossings were not run again
  since (`doc/crossings.md`);
- the AVG walk at ss, 0 C, 1.32 V, wcs (-59.5 uV a clock, VCO on its schematic) and the start-up
  bench at ff, 70 C, 1.32 V, wcs, which stops without a figure;
- the stretch rows of power (18.9 uW) and count (-2.03% at slow_cold);
- the PFD's current over the plan's 0.5 uA budget (about 1.2 uA).
