# Lock-in range

The lock-in range is the largest step of the IF from lock that the loop follows without a cycle
slip. The loop model locks on the 8 MHz carrier, the IF steps at 30 us, and the REF and VCO rising
edges are counted from the step for 50 us. A difference of two or more is a slip. The step is
found by bisection to 10 kHz, upward and downward, at each corner.

Downward, a step ends where it asks the VCO for less than it gives at the OTA's lower limit of
0.15 V, so that side of the range is the tuning range's.

You repeat the run with `make lockin`. Each corner's parameters come from that corner's block
benches (the model_params bench, VCO extracted).

Run of 2026-12-24 03:25 UTC, commit b0624d0.

| Corner | Step | Lock-in range | First step that slips |
|---|---|---|---|
| tt | upward | 5.08 MHz | 5.09 MHz |
| tt | downward | 3.82 MHz | 3.83 MHz |
| slow_cold | upward | 3.60 MHz | 3.61 MHz |
| slow_cold | downward | 4.01 MHz | 4.02 MHz |
| fast_hot | upward | 6.48 MHz | 6.49 MHz |
| fast_hot | downward | 2.78 MHz | 2.79 MHz |
