# mast-lock datasheet

mast-lock is a binary FSK demodulator for an 8 MHz IF on IHP SG13G2 with sg13_lv devices at 1.2 V.
It recovers 200 kb/s data at ±300 kHz deviation with a type 2, second-order PLL. In lock the VCO
follows the input frequency, so the control voltage of the PI loop filter carries the data. A
StrongARM slicer compares that voltage with its own average at the bit centre.

The figures on this page come from the schematic with junction areas and estimated wire loads.
Every figure in the two tables below was printed by `signoff run signoff/mast-lock.toml` inside the
last `.ci/run` on a clean clone, on 2026-12-23, in its benches' logs. No figure comes from a drawn
layout yet.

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
0.6 us. TRACK falls 8 REF cycles after LOCK, and AVG then holds the carrier level with a time
constant of at least 250 us. Send an unmodulated preamble long enough for TRACK to fall, at most
15 us after EN at every corner, before the first data bit.

Clock CKS at the bit centre. The slicer decides on the rising edge, and DATA is valid 1 us after it.
A one is the upper tone (+300 kHz).

## Characteristics

Schematic, acceptance run of `bench/demod.sp` and the block benches, at the corners of the
specification: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, worst passives) and fast_hot (ff,
1.32 V, 70 C, best passives).

| Figure | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| Bit errors, 8-bit pattern | 0 | 0 | 0 | 0 |
| Lock time from EN | 5.09 us | 8.11 us | 3.83 us | 20 us |
| TRACK low after EN | 7.47 us | 10.36 us | 6.21 us | 15 us (own row) |
| Control swing at ±300 kHz | 47.1 mV | 46.8 mV | 58.8 mV | at least 35 mV |
| Supply power, locked | 23.7 uW | | | 30 uW at tt |
| Loop phase margin | 54.0 deg | 54.9 deg | 51.6 deg | at least 45 deg |
| OTA phase margin in the network | 68.7 deg | 70.5 deg | 68.7 deg | at least 45 deg |
| VCO at 0.15 V | 3.62 MHz | 2.87 MHz | 4.20 MHz | at most 6 MHz, extracted |
| VCO at VDD - 0.15 V | 15.97 MHz | 12.58 MHz | 15.35 MHz | at least 10 MHz, extracted |
| Start-up after a 10 us ramp | 0 us | 0 us | 0.5 us | 10 us |
| AVG hold time constant | 69 000 us | 609 000 us | 1 500 us | at least 250 us (own row) |
| Slicer offset, 3 sigma of 40 samples | -5.9 to +7.8 mV | | | 10 mV |

The power at tt splits into 12.0 uW of transistors, from the transient from 16 to 20 us after EN,
and 11.8 uW of logic, from OpenSTA's report_power on the synthesised logic at the run's activity.
The logic figure is an estimate. The VCO rows are held on the schematic until the drawn VCO exists.
The specification's stretch row of 12 uW is not met.

### Loop

The loop bench measures Kf from a sweep of phase offsets down to 0.25 ns, Kv at ±50 mV about the
8 MHz point, and F(jw) of the real OTA and network loaded by the mux, the VCO and the data filter.
The phase margin includes the PFD's sampling delay of half a REF period.

| Figure | tt | slow_cold | fast_hot | Plan |
|---|---|---|---|---|
| Kf | 97.3 mV/rad | 87.0 mV/rad | 108.5 mV/rad | VDD/4 pi: 95, 86, 105 mV/rad |
| Kv at the lock point | 13.5 MHz/V | 14.2 MHz/V | 10.4 MHz/V | 8.2 to 13 MHz/V |
| Lock point | 0.456 V | 0.579 V | 0.462 V | near VREF |
| fn | 284 kHz | 228 kHz | 337 kHz | 170 to 370 kHz |
| Damping | 0.98 | 0.93 | 0.95 | 0.75 to 1.1 |
| OTA GBW | 5.1 MHz | 3.8 MHz | 6.8 MHz | 5 MHz (3 at slow) |
| OTA DC gain | 55.7 dB | 55.9 dB | 55.3 dB | |

Kv at tt and slow_cold lies above the plan's window, and the lock point sits below VREF. Both are
listed as open in `signoff/pending`.

The supply power at the other corners is not a row of the specification. It reads 16.4 uW at
slow_cold and 35.0 uW at fast_hot (20.7 uW of transistors and 14.4 uW of logic).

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
