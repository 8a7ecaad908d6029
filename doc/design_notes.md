# Design notes

Each design failure met while building mast-lock is kept here with its cause and its fix, so that you
don't meet it twice. Every figure is from the schematic. Each note names the run it came from, and
a run named as `signoff sim BENCH --corner C` is `signoff sim signoff/mast-lock.toml BENCH --corner C`
at the design's state when the failure was met.

## Loop and OTA

**OTA loop gain read with the wrong sign.** The first double-injection formula used Ti with its sign
flipped, and the phase margin came out near 110 degrees. Cause: the current probe's reference
direction. Fix: T = (Tv Ti - 1)/(Tv + Ti + 2) with Ti = +i/(1 - i), checked against an analytic
single-pole loop before use.

**Filter constants read at one low frequency.** The loop bench first read tau2 from F(jw) at 1 kHz
and printed 17 us and a damping of 15. Cause: the OTA's finite gain (56 dB) makes the integrator
leak, and at 1 kHz that leak dominates the real part of F. Fix: fit F = (1 + s tau2)/(s tau1 + leak)
below 100 kHz. It gives tau1 = 2.59 us, tau2 = 1.10 us and 55.7 dB at tt (`signoff sim loop
--corner tt`). The phase margin always
came from F(jw) directly and did not change.

## PFD

**WIDE set on every short pulse.** The width flag read high at a 4 ns offset. Cause: the starved
ramp that times 8 ns had only its gate and wire load, about 2.5 fF, so XM29's microamp crossed
mid-rail in about 1.5 ns. Fix: a 13.5 fF MIM capacitor on the ramp. WIDE now stays low at 4 ns and
high at 20 ns (`signoff sim pfd` at tt, slow_cold and fast_hot).

**PFD stuck with DN set.** At slow_cold the Kf sweep of `signoff sim loop --corner slow_cold` read
+0.92 uA at a 4 ns offset, the full
current of one resistor, with the opposite sign to its neighbours. Cause: the reset NOR sensed the
flops' set nodes directly. When REF set UP while DN was already set, the half-fallen set node
fired a short reset that cleared the UP flop's precharge node and ended before the DN flop was
cleared, and this repeated every cycle. Fix: the reset senses each flop through two inverters, so
it fires only on restored levels and lasts until both flops are clear. The same Kf deck, rerun by
hand at slow_cold, now reads -31 nA at that point, in line with the rest, and the loop bench's fit
over the whole sweep agrees with the small offsets within 0.4%.

**Operating point at slow_cold.** `signoff sim` of demod, vco and loop at slow_cold failed the
operating point at ss and 0 C. Cause: nodes held only by gigohm pseudo-resistors or by
dynamic PFD nodes had no DC path at cold. Fix: weak keepers (0.15/8 um) on the PFD's set nodes,
which also hold them through an IF gap, and `.option rshunt=1e14` in the transient decks that
carry the VCO. The loop's AC deck converges without it and hangs with it, so it has none.

## Slicer

**Offset samples clustered at -16 mV.** In the 40-sample run of `signoff sim slicer --corner tt` a
quarter of the samples read an offset near -16 mV, always at the same clock edge. Cause: the bench took the first rising crossing
of OUT, and at a clock edge OUT can pulse high for about 9 ns before the latch settles; which edge
showed it changed with the time step. Fix: the bench reads OUT 1 us after each clock edge, as the
logic does. A skewed inverter on each latch output (threshold near 0.8 V) was added so that the
common-mode rise of OP and ON stays away from the SR latch; whether the short pulse is gone has not
been checked, so DATA is specified 1 us after the edge.

**AVG held the slicer's kickback.** In the first acceptance run (`signoff sim demod --corner tt`)
AVG stepped by 13 mV at every clock edge and sat 16 mV above the carrier once TRACK fell, which left the ones 5.5 mV of margin. Cause:
the input pair's channel forms only during evaluation. DAT recovers from that charge through its
resistor within a microsecond, but AVG is held, so when TRACK falls during evaluation the step stays
in AVG as an offset. Fix: a matched dummy PMOS on each input, with source and drain on CLKB, swaps
the same channel charge back. In the slicer bench's nominal deck, rerun by hand for 60 us, the step
on AVG fell from 13 mV to 1.4 mV, and the acceptance run's margins became +22 and -24 mV. The slicer
bench now lets TRACK fall while the clock is high.

## Limiter

**Feedback resistor too small.** In `signoff sim limiter --corner tt` a pseudo-resistor made of a
PMOS in weak triode gave about 2.5 MOhm for 10 um of length, but each stage needs 50 to 500 MOhm because its gain of about 60 multiplies the
feedback conductance. Fix: back-to-back diode-connected NMOS and PMOS from output to input.

**First coupling capacitor too small.** 54 fF was only 7.8 times the first stage's input
capacitance, by `mastlock/size_limiter.py`. Fix: 6.5 um by 6.5 um, 63 fF.

## Benches and logic

**d_cosim bit order.** The first cosimulated run drove EN from the SLICE bit. Cause: d_cosim maps a
vector's bits most significant first. Fix: the deck lists the bridge nets as
[slice cks wide fb ref tm0 tm1 en] and [data track lock open].

**Start-up windows too short at the slow corner.** The start-up bench asked for one whole period
more than a 0.5 us window holds at 7.5 MHz, so ready_us was never printed in `signoff sim startup --corner slow_cold`. Fix: count
whole periods in the window and accept one.

**Current vector name.** The demod post-processing missed i(vdd) because ngspice writes the name in
the case it was saved in, i(VDD). Fix: the table reader matches names without case.
