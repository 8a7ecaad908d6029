# Lock-in range

The lock-in range is the largest step of the IF from lock that the loop follows without a cycle
slip. The loop model locks on the 8 MHz carrier, the IF steps at 30 us, and the REF and VCO rising
edges are counted from the step for 50 us. A difference of two or more is a slip. The step is
found by bisection to 10 kHz, upward and downward, at each corner.

Downward, a step ends where it asks the VCO for less than it gives at the OTA's lower limit of
0.15 V, so that side of the range is the tuning range's.

You repeat the run with `make lockin`. Each corner's parameters come from that corner's block
benches (`python3 -m mastlock.model --params-only`, VCO extracted).

Run of 2026-12-23 16:35 UTC, commit 45f6a48.

| Corner | Step | Lock-in range | First step that slips |
|---|---|---|---|
| tt | upward | 5.09 MHz | 5.10 MHz |
| tt | downward | 3.82 MHz | 3.83 MHz |
| slow_cold | upward | run failed: no parameters, the block benches at slow_cold gave no build/model/slow_cold/loop_model.params | |
| slow_cold | downward | run failed: no parameters, the block benches at slow_cold gave no build/model/slow_cold/loop_model.params | |
| fast_hot | upward | 6.50 MHz | 6.51 MHz |
| fast_hot | downward | 2.78 MHz | 2.79 MHz |
