# PRBS error counts

The loop model decides 10000 bits of PRBS-15 (x^15 + x^14 + 1, seed all ones) at each corner, with
the slicer's offset set to +10 mV and to -10 mV. Each record starts with the acceptance preamble:
EN rises at 1 us and the 8 MHz carrier runs to 21 us. TRACK falls 8 REF cycles after the model's
lock, which is 16 REF cycles in a row without WIDE, as the logic does. A one is the upper tone at
+300 kHz, each bit lasts 5 us, and SLICE is read at the CKS rise 3.0 us into the bit.

You repeat the run with `make prbs`. Each corner's parameters come from that corner's block
benches (the model_params bench, VCO extracted).

Run of 2026-12-24 03:16 UTC, commit b0624d0.

| Corner | Slicer offset | Bits | Errors | Lock | TRACK low |
|---|---|---|---|---|---|
| tt | +10 mV | 10000 | 0 | 5.56 us | 6.56 us |
| tt | -10 mV | 10000 | 0 | 5.56 us | 6.56 us |
| slow_cold | +10 mV | 10000 | 0 | 8.31 us | 9.31 us |
| slow_cold | -10 mV | 10000 | 0 | 8.31 us | 9.31 us |
| fast_hot | +10 mV | 10000 | 0 | 3.94 us | 4.94 us |
| fast_hot | -10 mV | 10000 | 0 | 3.94 us | 4.94 us |
