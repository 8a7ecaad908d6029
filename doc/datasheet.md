# mast-lock datasheet

mast-lock is a binary FSK demodulator for an 8 MHz IF on IHP SG13G2 with sg13_lv devices at 1.2 V.
It recovers 200 kb/s data at ±300 kHz deviation with a type 2, second-order PLL. In lock the VCO
follows the input frequency, so the control voltage of the PI loop filter carries the data. A
StrongARM slicer compares that voltage with its own average at the bit centre.

The VCO is drawn and extracted, and every figure that involves it comes from its extracted netlist
with every other block on its schematic (junction areas and estimated wire loads). The tables say
which. Every figure was printed by `signoff run signoff/mast-lock.toml` and
`signoff run signoff/vco.toml` inside `.ci/run` on a clean clone of c770c03 on 2026-12-23, in
their benches' logs.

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
| 1 0 | VCO count | ATEST | 12-bit count, MSB first (not built yet) |
| 1 1 | normal | loop filter | slicer |

Any code other than 00 and 11 clears LOCK, so after a test mode LOCK must be earned again before
the slicer's reference is released.

## Normal operation

Hold EN low until the supply is steady, then raise it. The VCO starts at minimum control and the
loop slews to the carrier. LOCK rises after 16 REF cycles in which neither PFD output lasted longer
than about 8 ns. While TRACK is high, AVG follows the filtered control voltage DAT within about
1 us. TRACK falls 8 REF cycles after LOCK. AVG then holds the carrier level: once a bit, on CKS, an
8 fF capacitor takes DAT and shares it with AVG's 1.2 pF, so AVG averages the data with a time
constant near 610 us, set by that capacitor ratio. Send an unmodulated preamble long enough for
TRACK to fall, at most 15 us after EN at every corner, before the first data bit.

Clock CKS at the bit centre. The slicer decides on the rising edge, and DATA is valid 1 us after it.
A one is the upper tone (+300 kHz). Keep CKS running through the packet, because it also clocks the
hold of AVG.

## Characteristics

Acceptance run of `bench/demod.sp` and the block benches at the corners of the specification: tt
(1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, worst passives) and fast_hot (ff, 1.32 V, 70 C, best
passives). "VCO extracted" means the drawn VCO's extracted netlist with the other blocks on their
schematics.

| Figure | tt | slow_cold | fast_hot | Limit | Source |
|---|---|---|---|---|---|
| Bit errors, 8-bit pattern | 0 | 0 | 0 | 0 | VCO extracted |
| Lock time from EN | 4.47 us | 7.99 us | 3.33 us | 20 us | VCO extracted |
| TRACK low after EN | 6.84 us | 10.24 us | 5.71 us | 15 us (own row) | VCO extracted |
| Control swing at ±300 kHz | 42.2 mV | 43.4 mV | 45.3 mV | at least 35 mV | VCO extracted |
| AVG walk a slicer clock over the pattern | -33.9 uV | -28.5 uV | -20.5 uV | ±50 uV (own row) | VCO extracted |
| Shortest DATA pulse after the preamble | 5.0 us | 5.0 us | 5.0 us | | VCO extracted |
| Supply power, locked | 20.6 uW | | | 30 uW at tt | VCO extracted |
| Loop phase margin | 52.9 deg | no figure | 47.5 deg | at least 45 deg | VCO extracted |
| OTA phase margin in the network | 68.4 deg | 70.2 deg | 68.4 deg | at least 45 deg | VCO extracted |
| VCO at 0.15 V | 4.17 MHz | 3.01 MHz | 5.22 MHz | at most 6 MHz | extracted |
| VCO at VDD - 0.15 V | 17.49 MHz | 12.85 MHz | 18.61 MHz | at least 10 MHz | extracted |
| Start-up after a 10 us ramp | 0 us | 0 us | 0 us | 10 us | VCO extracted |
| AVG hold time constant | 612 us | 625 us | 606 us | 250 to 700 us (own rows) | schematic |
| Slicer offset, 3 sigma of 40 samples | -4.5 to +5.7 mV | | | 10 mV | schematic |
| Slicer walk on AVG, alternating input, 40 samples | mean -2.2 uV, -9.6 to +5.7 uV a clock | | | | schematic |

The power at tt splits into 12.3 uW of transistors, from the transient from 16 to 20 us after EN,
and 8.3 uW of logic, from OpenSTA's report_power on the synthesised netlist at the run's own
activity. The logic figure is an estimate. It leaves out the loads across the cosimulation's
bridges and a clock tree. The specification's stretch row of 12 uW is not met. The supply power at
the other corners is not a row of the specification. It reads 14.0 uW at slow_cold and 31.4 uW at
fast_hot (21.3 uW of transistors and 10.1 uW of logic).

The AVG walk includes the hold's own averaging of the pattern, which leaves one bit unbalanced over
its seven clocks. The slicer bench, with an input that alternates about AVG every clock, shows the
slicer's own share.

### Loop

The loop bench measures Kf from a sweep of phase offsets down to 0.25 ns, Kv at ±50 mV about the
8 MHz point, and F(jw) of the real OTA and network loaded by the mux, the VCO and the data filter.
The phase margin includes the PFD's sampling delay of half a REF period. At slow_cold the bench's AC
deck finds no operating point with the extracted VCO, so that column is open.

| Figure | tt | fast_hot | Plan |
|---|---|---|---|
| Kf | 97.3 mV/rad | 108.5 mV/rad | VDD/4 pi: 95, 105 mV/rad |
| Kv at the lock point | 14.9 MHz/V | 13.6 MHz/V | 8.2 to 13 MHz/V |
| Lock point | 0.39 V | 0.31 V | near VREF |
| fn | 298 kHz | 384 kHz | 170 to 370 kHz |
| Damping | 1.03 | 1.08 | 0.75 to 1.1 |
| OTA GBW | 5.1 MHz | 6.7 MHz | 5 MHz (3 at slow) |

Kv lies above the plan's window and the lock point below VREF. The drawn ring needed its current
raised by half to keep the top of its range at slow_cold, and re-centring it would cost that
headroom again. The vco bench gives Kv 14.4 MHz/V and a lock point of 0.56 V at slow_cold.

### Layout

The VCO with its V-to-I, mid-supply divider, bias mirror, ring and output stage is drawn by
`layout/vco.py` in 92.6 um by 57.3 um (5303 um2). The degenerated pair and the tail mirror are
common-centroid with dummies, the five ring stages are identical, in one row and one orientation, and
the degeneration resistors are 25 equal segments a side with dummy ends. DRC in the kit's KLayout
deck is clean and LVS matches.

![VCO layout](vco_layout.png)

## Production test

You screen the part in three steps. The third needs count mode, which is not built yet, and the
Python that turns two counts into Kv is not written yet. The procedure below is the one they will
follow.

1. Normal mode: with EN high and the 8 MHz IF applied, LOCK must be high within 20 us.
2. Loop open (TM 01): drive ATEST and observe the VCO through count mode, or the loop's response
   when you return to normal mode.
3. VCO count (TM 10): set ATEST to the first voltage, enter mode 10 and wait at least 70 us, which
   covers one 512-period window of the 8 MHz clock (64 us) and its synchronisation. Then give 12
   rising CKS edges. The first edge shifts out the MSB. The count is held until you leave mode 10,
   so leave and re-enter it for the second voltage. Kv is (N2 - N1) x 8 MHz / 512 / (V2 - V1).
