# Design notes

Each design failure met while building mast-lock is kept here with its cause and its fix, so that you
don't meet it twice. Figures are from the schematic unless a note says extracted. Each note names the
run it came from, and a run named as `signoff sim BENCH --corner C` is
`signoff sim signoff/mast-lock.toml BENCH --corner C` at the design's state when the failure was met.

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

**No operating point for F(jw) at the slow corner.** Once the hold became a switched capacitor, the
F(jw) deck found no operating point at slow_cold (NaN on every node, and "timestep too small" in the
bias mirror, which was only where ngspice gave up). Cause: the deck held TRACK and CKS low, so AVG had
no DC path but the leakage of four off switches at 0 C, and the matrix had no usable solution. Fix:
TRACK high in the deck, the state in which the loop acquires, so AVG joins DAT. It then converges at
once without the rshunt option, and gives 55.2 deg at slow_cold and 47.5 deg at fast_hot with the VCO
extracted (`signoff sim loop --corner slow_cold` and `--corner fast_hot`).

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
carry the VCO. The loop's AC deck converged without it and hung with it while the VCO was a
schematic. With the extracted VCO its operating point failed at every corner (timestep too small at
IVCO), and with the option it converges in seconds, so it now carries it too.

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

**AVG walked with every slicer clock.** In the acceptance runs AVG rose about 1.3 mV a clock at
fast_hot and 0.17 mV at tt once TRACK had fallen. Cause: gate tunnelling, not charge per decision.
With the slicer clock stopped AVG walked just as fast. The kickback dummy on AVG (4 um by 1 um) had
its channel at VDD for half of every bit, about 0.6 V above its gate, and leaked 21 pA at tt and
167 pA at fast_hot into the 1.2 pF. Fix: a static PMOS preamplifier in weak inversion in front of the
latch, so AVG and DAT see only two gates that never switch, and no dummies. In the 40-sample slicer
run at tt of the last CI run the walk measured with an alternating input is -2.2 uV a clock on
average, within -9.6 to +5.7 uV, and the offset's 3 sigma is -4.5 to +5.7 mV.

**Hold time constant undefined.** The pseudo-resistor hold gave 1.5 ms at fast_hot and 609 ms at
slow_cold. Fix: an 8 fF share capacitor that CKS switches between DAT and AVG once a bit, so the time
constant is a capacitor ratio. The filter bench in the last CI run gives 612, 625 and 606 us at tt, slow_cold and
fast_hot. The effective share capacitance includes about 2 fF of switch junctions and wire, which is
why 8 fF of MIM gives about 610 us rather than the 755 us of the MIM alone.

**Share capacitor walked AVG +38 uV a clock.** The first switched hold opened its switches in tens of
ps, so half of each channel's charge landed on the 8 fF node and was then shared into AVG. Fix:
long-L gate drivers give edges of a few ns, so the channel charge flows back to the large capacitors,
and the latch's clock is delayed about 25 ns so its reset kick lands after the share switch has
opened. The walk fell to -3 to -6 uV a clock in the slicer bench.

**Demod walk larger than the slicer's own.** The demod figure avg_walk_uv reads -35, -28 and -40 uV
a clock at tt, slow_cold and fast_hot (`signoff sim demod` before the VCO was drawn), although the
slicer bench shows a few uV. Most of it is the hold's own averaging, which the pattern leaves one
bit unbalanced over the seven clocks, and about 0.8% of each DAT change coupled onto AVG through the
preamplifier pair's well, which sits on the common source. Tying the wells to VDD cut that coupling
to 0.5% in a trial, but it was not carried through the corners, so the pair keeps its wells on the
common source.

**Slicer sample stopped in the bias mirror.** One of the 40 mismatch samples stopped at 99 us with
"timestep too small" at xbias.nm. Cause: the bench's copy of the bias block left its VCO sink open,
so that drain collapsed to VSS. Fix: the bench loads IVCO with a copy of the VCO's 250 nA diode, as
the core does.

**Short DATA pulse at a clock edge.** The first cut could not rule out a 9 ns pulse on the slicer's
output at a clock edge. The demod post-processing now prints the shortest DATA pulse after the
preamble, data_shortest_pulse_us. It reads 5.0 us at tt (`signoff sim demod --corner tt` with the gate
netlist), one bit, so no short pulse reaches the pin.

## VCO

**Kv above the plan's window, lock point below VREF.** The first cut's schematic VCO had Kv 13.5 MHz/V
at tt and 14.2 at slow_cold, against a window of 8.2 to 13, and locked at 0.46 V. It is kept that
way. Moving the lock point to VDD/2 would cost headroom at the top of the range at slow_cold, which
the drawn ring needs (see below), and the loop's phase margin was 52 to 55 degrees with that Kv. The
slicer's PMOS preamplifier prefers the low common mode.

**Drawn ring far too slow.** The first layout gave 3.7 MHz at VDD - 0.15 V at slow_cold, extracted.
Cause: tall Metal1 stubs and long Metal2 tracks beside DA and VBN put 4 to 10 fF on each ring node,
against the 1.5 fF the ring was sized for. Fix: compact inverter stages with one shared poly gate,
Metal1 links from each output to the next input, DA and VBN on tracks between the ring rows and
their rails, and the two long ring wires on Metal3. That gave 8.7 MHz, still short of 10 MHz,
because R3 and R5 keep about 4 fF each (the tap to the output stage and the wrap back to stage 1)
and the kit's narrow devices extract twice the drain area of the schematic.

**Ring current raised for the extracted range.** The ring's starve current was a sixth of the V-to-I
current. It is now a quarter (the V-to-I's diode load is four units instead of six), which scales
the whole tuning curve by about 1.5. Extracted, `signoff sim signoff/vco.toml vco` gives 4.17 to
17.48 MHz at tt, 3.01 to 12.85 MHz at slow_cold and 5.22 to 18.62 MHz at fast_hot, so both ends keep
at least 10% of margin at every corner. Kv at the lock point is 14.9, 14.4 and 13.8 MHz/V and the
lock point 0.39, 0.56 and 0.31 V.

**Operating point of the extracted VCO.** With the extracted VCO the operating point did not converge
at slow_cold (gmin and source stepping both failed). Fix: `itl1=1000` in both configurations' options,
which only raises the operating point's iteration limit.

**Loop bench without an operating point at slow_cold.** With the extracted VCO the loop bench's AC
deck (`bench/loop_f.sp`) finds no operating point at slow_cold: gmin and source stepping fail and the
transient fallback stops with "timestep too small" in the bias block's mirror (xbias.nb, xbias.nm).
Node sets on the bias and ring nodes, and a DC sweep that enables the VCO from a disabled start,
did not help, and the deck fails in the same way with the VCO disabled, so the ring's oscillation is
not the cause. The cause is not found yet, so the phase margin at slow_cold is open in
`signoff/pending`. At tt and fast_hot the same deck gives 52.9 and 47.5 degrees
(`signoff sim loop --corner C`).

## Logic power

**Activity of the logic read at the wrong names.** OpenSTA annotated 12 pins from the run's VCD,
because the VCD came from the RTL, whose internal names are not the netlist's, and every other pin
took the default activity. Fix: the benches cosimulate the synthesised netlist on the kit's cell
models, so the VCD names the netlist's own nets, and the demod post-processing fails under 90%
annotated pins. At tt all 243 pins are annotated and the logic reads 8.3 uW instead of 11.8 uW
(`signoff sim demod --corner tt`).

## Crossings

`make crossings` runs the block benches at the crossings of the ranges; `doc/crossings.md` has the
table. What it found:

- At ff, 70 C and 1.08 V the first-cut VCO ran at 12.1 MHz at VREF, so the loop locked at 0.27 V
  where Kv was 19.4 MHz/V, and the swing fell to 30.7 mV, with a loop phase margin of 42.1 degrees.
  Both are listed in `signoff/pending` until the crossing is rerun with the drawn VCO.
- The slicer decided nothing at both ff crossings, because the leak into AVG described above
  climbed faster than the ramp. That was before the preamplifier.
- The vco bench at ss with 1.32 V and at ss with bcs passives, and the loop bench at ss with bcs
  passives, stopped in the bias block's mirror before giving a figure. The cause is not found; it
  is listed.
- The Kf deck held EN high from t = 0, so at -4 ns of offset the PFD started with DN set and paired
  each REF edge with the FB edge before it (kf_wide_ratio -10.7 at ss, 1.32 V). Fix: EN low for the
  first 0.1 us. The same point then reads 0.996.

## Limiter

**Feedback resistor too small.** In `signoff sim limiter --corner tt` a pseudo-resistor made of a
PMOS in weak triode gave about 2.5 MOhm for 10 um of length, but each stage needs 50 to 500 MOhm because its gain of about 60 multiplies the
feedback conductance. Fix: back-to-back diode-connected NMOS and PMOS from output to input.

**First coupling capacitor too small.** 54 fF was only 7.8 times the first stage's input
capacitance, by `sizing/size_limiter.py`. Fix: 6.5 um by 6.5 um, 63 fF.

## Benches and logic

**d_cosim bit order.** The first cosimulated run drove EN from the SLICE bit. Cause: d_cosim maps a
vector's bits most significant first. Fix: the deck lists the bridge nets as
[slice cks wide fb ref tm0 tm1 en] and [data track lock open].

**Start-up windows too short at the slow corner.** The start-up bench asked for one whole period
more than a 0.5 us window holds at 7.5 MHz, so ready_us was never printed in `signoff sim startup --corner slow_cold`. Fix: count
whole periods in the window and accept one.

**Logic power over its budget.** A VCO prescaler and a reset synchroniser on free-running clocks
gave 7.4 uW of logic, and 6.1 uW with a gated divider, because a flip-flop clocked at 8 MHz draws
about 0.5 uW at tt even when its data stays put. Fix: the loss-of-lock check is scheduled on CKS,
each raw clock has one kit clock gate and each domain another behind it, and the counters clock a
bit only when it changes. The logic then reads 2.82 uW at tt in `signoff sim demod --corner tt`.

**Resets that never fired in Icarus.** A testbench that declared EN as 0 gave Icarus no falling
edge, so the asynchronous resets stayed unknown. Fix: the benches start EN unknown and then drive it
low.

**Schematic acceptance run without lock.** `signoff sim demod --corner tt --schematic` never locks:
the schematic VCO runs at about 13.3 MHz with VCTRL near 0 V. Cause: the schematic lost its
estimated wire loads when the VCO was drawn, and its ring current was raised for the extracted
range, so without parasitics it runs far too fast. The rows are judged with the VCO extracted, which
locks. Runs that use `--schematic` (the crossings) need the extracted VCO or wire loads back.

**Acceptance runs timed out in CI.** With the count, model and flow benches added, the three demod
runs shared eight cores with about eleven other processes and passed signoff's 30-minute limit
(29 minutes of wall time at tt in the CI run before). Fix: the demod bench's limit is 45 minutes.
The runs still take about 25 minutes of CPU each (1520 s in `signoff sim demod --corner tt` with fewer jobs than cores),
over the 15-minute target.

**Faster acceptance runs that did not converge.** Two ways to shorten the demod run failed at tt.
With reltol 1e-3 in the deck in place of 1e-4, ngspice stopped with "timestep too small" at 44 us.
With a 5 ns or a 10 ns print step, so a larger largest step, a 12 us run of the model bench's loop
deck stopped the same way at the ATEST node (3.5 us) and at the IF node (7.0 us). Cause: not
found; a `rusage` of a 4 us run shows three quarters of the time in the transistor models' loads,
5.2 Newton iterations a time point and a quarter of the points rejected. Fix: none yet; the decks
keep reltol 1e-4 and a 2 ns step, and `demod_cpu` and `ci_time` stay open.

**Current vector name.** The demod post-processing missed i(vdd) because ngspice writes the name in
the case it was saved in, i(VDD). Fix: the table reader matches names without case.

## Logic flow and tester code

**Stock power grid on a small block.** The platform's power grid stopped with PDN-0185 in
`make flow`, because its TopMetal straps need a core wider than 50 um. Fix: the flow's own grid in
`flow/pdn.tcl`, a Metal4 and Metal5 ring with Metal1 rails.

**Good captures refused as read on the swapped edge.** The first check of `mastlock/kv.py`
interpolated crossing times, so a 10 ns digitiser step that held both a CKS rise and the DATA change
behind it read as a change while CKS was low. Fix: each DATA change is judged at the first sample
after it.

## Loop model

**Integrator stuck at the OTA's limit.** The first model stopped integrating while a pulse clipped
VOTA, so the acquisition from VSS was slower than on transistors. Cause: the clip was applied to C's
voltage instead of to the output. Fix: C charges on while the output clips, and the output alone is
held in the OTA's range.

**DAT slower while tracking.** The model's swing agreed, but its TRACK release came early. Cause:
while TRACK is high AVG's 1.2 pF hangs on DAT, so DAT's time constant is 0.66 us and not 0.34 us at
tt. Fix: two DAT time constants, both measured by `bench/model_hold.sp`.

**Kit buffers missing in a command bench.** The model's transistor deck failed on `sg13g2_buf_1`,
because a command bench's netlist holds only the listed cells. Fix: the deck includes the kit's
cell netlist itself.

**Time step stalled at EN in the model's transistor deck.** With EN behind 1 kOhm, as in the
acceptance deck, or behind a kit buffer, `bench/model_loop.sp` stopped with "timestep too small"
at 12.3 us at the IF input node at tt. Cause: not found. Fix: the deck's source drives EN itself.
The pin's 1 kOhm only slows EN's edge by tens of picoseconds, and the model's swing still agrees with the
transistors within 2%.

## CI cost: the model and loop benches

**One model bench for two jobs.** The model bench ran the block decks and the transistors' swing
run at tt alone, and no planted circuit fault moved one of its figures. Fix: two benches. The
model_params bench runs the four block decks at every corner and prints the model's lock time and
its errors in 2,000 bits of PRBS-15 at slicer offsets of +10 and -10 mV; the row `model_prbs`
holds their total at 0. The model bench keeps the swing against the transistors at tt.

**Block decks in turn.** The loop bench ran its Kf, F(jw) and Kv decks one after the other, and the
model bench its four block decks on one thread beside the transistor run. Fix: both run their
decks side by side, at most three at once. `signoff sim signoff/mast-lock.toml loop --corner tt`
took 172 s of CPU and 2:59 of wall time before, 201 s and 2:13 after, with the same phase margin
of 52.79 deg. The CPU rose because three decks shared a machine whose load was 8 to 10 on eight
cores: the Kf deck took 53.5 s alone and 68.3 s beside the others. The CPU figures below vary by
about 20% with that load.

**Tuning deck too long.** `bench/model_vco.sp` held each control level for 2 us and took 236 s of
CPU at tt, three quarters of the model_params bench. With 1.25 us a level, which still gives at
least three whole periods at 4.2 MHz in each measuring window, it takes 145 to 190 s at tt, and
the tuning curve moved by at most 3e-4. At 1.2 us a level the deck stopped at fast_hot with
"timestep too small" at node ibias, 3.57 us in, in the level at 0.3 V (`signoff sim
signoff/mast-lock.toml model_params --corner fast_hot`). Cause: not found; the same deck with
1.25 us and with 2 us levels runs through. Fix: 1.25 us. The deck's convergence there depends on
where its breakpoints fall, so a change of the levels must be run at all three corners.

**Where the time goes.** Loading the kit's models is not the cost: the block decks spend 0.34 to
0.70 s of CPU before their first analysis (each deck with its analyses removed). ngspice's "load
time" in `rusage` is the devices' evaluation, not the loading of model files. The cost is the
transient time points, with 4 to 4.5 Newton iterations a point and 16% to 21% of the points
rejected. `signoff sim signoff/mast-lock.toml model_params --corner C`:

| Corner | Deck | CPU s | Iterations | Time points | Rejected |
|---|---|---|---|---|---|
| tt | model_vco | 162 to 190 | 166205 | 39211 | 8086 |
| tt | loop_kf | 67 to 73 | 21763 a run of 11 | 8024 | 646 |
| tt | model_hold | 52 to 61 | 117018 | 35832 | 5851 |
| tt | loop_f | 3.4 | 2402 (operating point) | 0 | 0 |
| slow_cold | model_vco | 121 | 129049 | 31957 | 5657 |
| fast_hot | model_vco | 188 | 203829 | 46197 | 9948 |

`signoff sim signoff/mast-lock.toml model --corner tt` took 1097 s of CPU and 13:55 of wall time, 833 s of it in the transistor deck `bench/model_loop.sp` (622004 iterations, 118471 time points, 29932 rejected, 0.93 s before its analysis), with the swing error at -1.96%. The Kf deck's counts are those of the last of its eleven runs, since each `reset` clears them. The
two PRBS runs in Icarus take about 13 s of CPU each. A whole model_params run took 267 to 355 s of
CPU and 2:20 to 3:37 of wall time. Its three corners under the R2 fault cost about 15 CPU
minutes, against about 10 for the loop bench's three corners that judged the fault before.

**R2 fault not seen by the model.** With R2 at a tenth the fault failed only phase_margin, and no
figure of the model moved. Fix: the fault is judged on `model_prbs`. With the fault applied to a
copy, `signoff sim signoff/mast-lock.toml model_params --corner C` gives:

| Corner | tau2 | Damping | Lock | Errors at +10 mV | Errors at -10 mV | Clean copy |
|---|---|---|---|---|---|---|
| tt | 0.073 us | 0.069 | 31.5 us | 205 | 509 | 0 and 0, lock 5.56 us |
| slow_cold | 0.057 us | 0.041 | 56.0 us | 46 | 227 | 0 and 0, lock 8.31 us |
| fast_hot | 0.062 us | 0.075 | 16.3 us | 291 | 452 | 0 and 0, lock 3.94 us |

The mechanism is ringing from bit to bit, with no cycle slip. In the model's run at tt with the
-10 mV offset, the VCO's phase less REF's stays within -0.59 and +0.60 cycles of its mean from
40 us to the end of the 2,000 bits, and the mean does not move; at slow_cold the bounds are -0.61
and +0.61. The loop rings at about fn, 298 kHz at tt, a period of 3.4 us, so the slicer's clock
3 us into a bit meets VCTRL on its way back. In a 1 0 1 run at tt VCTRL runs 57 mV below AVG 1.5 us
into the zero and is back 16 mV above it at 3 us; DAT at the clock is only 4.2 mV (63 kHz) below
AVG on average, against 19.5 mV on the clean copy, so the -10 mV offset reads 175 of the 217
such zeros as ones. Every error at -10 mV is a zero read as a one. In a 0 1 0 run the one lies
14.1 mV above AVG on average, at least 1.5 mV, and the +10 mV offset misreads 68 of 231. At
slow_cold the ringing is slower (229 kHz), isolated bits read well (42.8 mV below and 48.9 mV
above AVG), and 214 of the 224 errors at -10 mV are zeros after two zeros, where the swing back
after a one to zero step peaks. So the level falls for the zero after a one, not for the one as
was expected, and the figures differ from the expected +120 kHz; the cause, intersymbol
interference by the undamped loop, is the one expected. These runs were made before the tuning deck held REF low. In
the CI run of 3050c97, with it held low, the fault gave 198 and 500 errors at tt, 46 and 226 at
slow_cold and 294 and 452 at fast_hot, and signoff's faults check caught it.

**Offset test that kept a tone.** A first test of the PRBS count set the slicer's offset to
+-30 mV and expected every one, or every zero, read wrong; 13 of the 16 ones were. Cause: AVG
walks toward the zeros over a record that holds mostly zeros, so 30 mV is less than the way from
AVG to the ones. Fix: the test sets +-60 mV, beyond the whole swing of about 40 mV.

## CI cost: block benches and the flow

CPU is the user time of one `signoff sim` on this eight-core machine while other runs shared it.
"Before" is the same command on the commit before these changes. The decks print `rusage all`,
which gives the time points and Newton iterations quoted here.

| Bench, tt | CPU before | CPU after | What was cut |
|---|---|---|---|
| slicer, one sample | 48.9 s | 25.4 s | 82 clocks down to 42 |
| vco | 379 s | 140 s | REF pulses into the PFD, 35 us down to 21.1 us |
| startup | 201 s | 133 s | 0.5 ns largest step, 3 us of the run |
| count | 292 s | 292 s (unchanged) | nothing that converged and paid |
| flow | 1281 s | 591 s | routing congestion, second router thread |

**Slicer bench: clocks that no figure read.** `signoff sim signoff/mast-lock.toml slicer --corner tt
--samples 0` spent 48.9 s on 82 clocks, about 300 time points a clock, nearly all in the 50 ns
after each edge where the latch and the share switches move. The largest step is not the cause:
5 ns clock edges in place of 1 ns gave 5278 points against 5074 over 60 us. Fix: the clock starts
at 1 us and TRACK falls at 2 us, still while the clock is high; the walk keeps its 15 clocks of
alternating +-10 mV; the ramp runs from -12 mV to +12 mV at 1 mV a clock instead of -15 mV to
+15 mV at 0.5 mV. The offset is now the midpoint of DAT - AVG at the last rise read low and the
first read high, so its error is within +-0.5 mV with no bias, where the old reading lay 0 to
+0.5 mV above the trip point. Against the 40-sample 3 sigma of -4.3 to +5.8 mV this step adds
0.29 mV rms in quadrature to a sigma near 1.7 mV, and should move the range by about -0.25 mV. The ramp
still reads any sample within +-11.6 mV, past the specification's +-10 mV. 42 clocks take 25.4 s
with 13310 accepted points and 67159 iterations (25653 and 129973 before).

| Slicer, one sample | tt before | tt after | slow_cold before | slow_cold after | fast_hot before | fast_hot after |
|---|---|---|---|---|---|---|
| offset, mV | 0.143 | 0.201 | 0.066 | 0.123 | 0.485 | 0.451 |
| walk, uV a clock | -0.705 | -0.670 | -1.93 | -1.86 | -7.34 | -7.27 |
| current, uA | 0.193 | 0.194 | 0.122 | 0.123 | 0.366 | 0.368 |
| CPU, s | 48.9 | 25.4 | | 23.4 | | 25.6 |

`signoff sim -j 2 signoff/mast-lock.toml slicer --corner tt` with 40 samples then read a 3 sigma
range of -4.66 to +5.70 mV (mean 0.52 mV, sigma 1.73 mV), against -4.3 to +5.8 mV in the last CI
run (mean 0.75 mV, sigma near 1.68 mV): the mean moved by the half step the midpoint removes, and
sigma by 3%. The 40 samples took 1140 s of CPU, 28.5 s a sample, while the flow ran beside them.

**VCO bench: REF pulses into the PFD.** The 8 MHz REF clocked the PFD's other flip-flop and its
reset in every period, and no figure reads UPN, DN or WIDE. A 9 us cut of the deck took 70.9 s
with REF running and 45.1 s with REF held low, and the frequency moved by 0.001% to 0.054%. Fix:
REF held low in `bench/vco.sp` and `bench/vco_range.sp`, as the count bench already did.

**VCO bench: a larger step moves the frequency and stalls.** The 1 ns largest step is forced on
almost every point (11625 accepted in 9 us). With 10 ns and REF low, ngspice stopped with
"timestep too small" at 0.66 us at node xvco.bn; with 10 ns and REF running it ran but the ring
read 1.3% slow at 0.15 V, and with 2 ns 0.2% to 0.5% slow for no saving in CPU (44.3 s against
45.1 s). The step stays at 1 ns.

**VCO bench: levels longer than their windows need.** Each level held 2 us with a 0.5 us settle.
The ring settles within 200 ns of a control step at tt (each period after that is within 0.1% of
the last). A first cut to 1.2 us a level with a 0.2 us settle failed in
`signoff sim signoff/mast-lock.toml vco --corner slow_cold`: "the VCO gave 3 edges from 3.2e-06 to
4.2e-06 s", since at slow_cold the grid from 0.25 V to 0.4 V runs at 3.0 to 4.7 MHz. Fix: each
level lasts as long as four periods at slow_cold need, 1.6 us for the four lowest grid levels,
1.2 us for the next three and 0.9 us from VDD/2 up, where slow_cold runs over 7.7 MHz; the first
level keeps its 1.5 us window. The run is 21.1 us in place of 35 us. `mastlock/vco.py` takes the
step lengths from one list, rounds each window to the picosecond so the last one ends on the
record's last point, and no longer refuses a target that lands on a grid point within rounding.

| VCO, extracted | tt before | tt after | slow_cold before | slow_cold after | fast_hot before | fast_hot after |
|---|---|---|---|---|---|---|
| at 0.15 V, MHz | 4.17 | 4.17 | 3.01 | 3.01 | 5.22 | 5.22 |
| at VDD - 0.15 V, MHz | 17.49 | 17.49 | 12.85 | 12.83 | 18.61 | 18.58 |
| Kv at the lock point, MHz/V | 14.86 | 14.83 | 14.4 | 14.34 | 13.6 | 13.73 |
| lock point, V | 0.385 | 0.386 | 0.56 | 0.558 | 0.31 | 0.313 |
| CPU, s | 379 | 140 | | 109 | | 177 |

The tt "before" figures are the vco bench's own; at slow_cold and fast_hot the range is the last
CI run's and Kv and the lock point are the loop bench's, which reads Kv at +-50 mV.

**VCO range deck: ringing after the full-range step.** `bench/vco_range.sp` steps CTRL from
0.15 V to VDD - 0.15 V in one go. With the grid's 0.2 us settle and 0.9 us at the top,
`signoff sim signoff/vco.toml vco --corner tt` read 17.444 MHz against 17.489 MHz before, since the
periods run up to 0.6% long for about 0.5 us after that step. Fix: the range deck has its own
1.5 us top level measured from 0.7 us. It then reads 4.17 and 17.45 MHz at tt, 3.01 and 12.83 MHz
at slow_cold and 5.22 and 18.59 MHz at fast_hot, for 31, 27 and 33 s of CPU (50.5 s at tt
before). The 0.2% left at tt's top is REF held low: with REF running the periods scatter by
+-0.2% about 17.49 MHz, and held low they settle 0.21% longer.

**Start-up bench: step, length and tolerance.** `signoff sim signoff/mast-lock.toml startup
--corner tt` took 201 s with 64652 points in 25 us, and all four blocks ready at 0 us. A 2 ns
largest step took 160 s and 5 ns 161 s, so the forced step was a fifth of the cost. Ending 12 us
after the ramp in place of 15 us, still long enough to show a time up to the specification's
10 us with its 2 us check, took 133 s. The rest is the limiter's and the ring's own edges at
reltol 1e-4, about 4 iterations a point. A reltol of 1e-3 in the deck left every verdict as it was
and took the run to 50 to 60 s, with the VCO 0.7% lower in absolute terms, but it is not kept: the
project's tolerance stays at 1e-4 in every deck, so the bench takes about 133 s.

**Start-up bench: a window read a rise from before it.** With the new step,
`signoff sim signoff/mast-lock.toml startup --corner slow_cold` printed vco_us = 6, and fast_hot
1.5, from a single failing window each. Cause: `meas ... rise=1 td=` returned a rise 32 ns before
the window's start, so the window got no frequency; every other window read 7.72 MHz within
0.15%. Fix: a rise reported before the window starts the count at the next one, and the count
drops by one when the estimated last rise falls past the window. All three corners then read 0 us.

**Count bench: a larger step stalls the cosimulation.** Half the count bench's 53722 points sit on
its 2 ns largest step, and REF's edges add about 22 points a REF period. With a 10 ns step ngspice
stopped with "timestep too small" at 10.9 us at node en, with 5 ns at 3.9 us, cause unrecorded;
with EN driven by its source it stopped at 14.7 us at node atest, and with every pin driven by
its source at 3.7 us, cause unrecorded (`signoff sim signoff/mast-lock.toml count --corner tt`).
A 3 ns step ran, code 569 against 570 and error +0.075% against +0.076%, but took 274 s against
292 s, too little to be worth the margin it gives up. Not fixed: the bench keeps its 2 ns step at
292 s, over the 3-minute target, and the cause is the same open one as the demod deck's.

**Flow: detailed routing on a dense core.** Detailed routing took 1201 s of the flow's 1281 s of
CPU in `signoff sim signoff/mast-lock.toml flow --corner tt`: four passes of about 2.5 minutes
each brought 931 violations down to 10, and ten minutes of stubborn-tile passes then cleared ten
Metal2 spacing violations at one spot. The placer packed 44% of cells at its 0.60 target density,
and the second router thread saved no wall time on the shared machine. Fix: 35% core utilisation
and a 0.45 placement density, and one thread. The passes then read 594, 179, 174, 7 and 0
violations, and routing takes 512 s. `signoff sim signoff/mast-lock.toml flow --corner tt` then
took 591 s of user CPU (603 s with the system's) in place of 1281 s. Setup slack at slow stays
9.22 ns, hold slack at fast is 0.107 ns (0.095 before), 0 violations; the core grows from 15386 to
17972 um2, with 740 cells in place of 739.
## CI cost: the acceptance run

**Profile at tt.** `signoff sim signoff/mast-lock.toml demod --corner tt` before the changes below
(VCO extracted, sparse solver) took 1545 s by ngspice's own clock, of which about 5 s came before
the transient: 1.8 s to read, expand and parse the netlist and 1134 iterations for the operating
point. The transient's figures:

| Item | Figure |
|---|---|
| Newton iterations | 927,206 |
| Time points tried, accepted, rejected | 247,469, 171,896, 75,573 (30.5% rejected) |
| Iterations a point tried, a point accepted | 3.75, 5.39 |
| Device load, factor, solve, truncation | 1166 s, 241 s, 42 s, 27 s |
| Circuit equations | 1335 |
| Step: median, steps at the 2 ns maximum | 37 ps, 4788 |
| Points a microsecond: before EN, after | 1291, 2700 to 3000 |

The steps follow the circuit's own edges. 70% of the accepted points lie within 1 ns before and
4 ns after one of the 1933 REF or FB crossings, which is 16% of the time. A save-everything trial
shows the steps of 10 to 30 ps there follow the PFD's reset chain (its up, down, reset and wide
nodes) for about 2.5 ns after each rising pair. Breakpoints are few: the PWL and pulse corners
(11 of VPH, 3 of VEN, 48 of the slicer clock), and the logic's output ramps, 10 changes in the
VCD (DATA 5, LOCK 2, TRACK 2, OPEN 1), so about 20 breakpoints if each ramp sets two (estimated).
The logic's inputs change at 1987 times in the VCD (REF 977, FB 958, CKS 24, WIDE 11, SLICE 5,
EN 2); the input bridges' events set no breakpoint, since no step ends 1 ns after a crossing.
The 2 ns maximum step binds on 2.8% of the steps. The bridges do cost time another way: with any
XSPICE device ngspice cuts trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for
xspice 'A' devices"), which doubles the points of every edge.

**Short trials at tt.** The run's deck stopped at 6 us; CPU is user time.

| Trial | CPU | Iterations | Accepted | Rejected | Iterations an accepted point |
|---|---|---|---|---|---|
| As it was | 124.2 s | 89,421 | 16,764 | 7,254 (30%) | 5.33 |
| trtol kept at 7 (`set xtrtol=7`) | 86.4 s | 62,657 | 8,903 | 3,039 (25%) | 7.04 |
| KLU solver | 102.6 s | 89,707 | 16,770 | 7,300 (30%) | 5.35 |
| KLU and trtol 7 | 83.3 s | 63,311 | 8,893 | 3,004 (25%) | 7.12 |
| KLU, trtol 7, itl4 20 or 50 | 81 s | 63,311 | 8,893 | 3,004 | 7.12 |
| KLU, trtol 7, maxord 3 or 4 | 78 to 79 s | 63,311 | 8,893 | 3,004 | 7.12 |

KLU cuts the factor time from 22.1 to 5.1 s with the same time points. A larger itl4 changes
nothing, so no point is rejected for want of Newton iterations: the rejections are all on the
truncation error. maxord changes nothing with gear. Device load stays three quarters of the time at
about 1.15 ms an iteration, so only fewer iterations cut more.

**trtol kept at 7 stalled the run.** With the default trtol of 7 in place of the bridges' 1, full
runs at tt stopped with "timestep too small" (step 2.5e-21 s) at the onset of an FB or REF edge
after 1 to 2 ns steps: at 36.5 us with KLU (`signoff sim signoff/mast-lock.toml demod --corner tt
--out build/k1`, 500 s to there), at 28.3 us with the sparse solver (468 s CPU) and at 7.97 us with
KLU and trtol 3. The same deck with EN driven by its source, as the model deck does, had not passed
1.2 us after 11.6 CPU minutes and was stopped. Cause: not found; the run with trtol 1 passes the
same edges with smaller steps. Not fixed; the deck keeps ngspice's trtol.

**KLU cut tt and slow_cold but doubled fast_hot.** With `.option klu` in the acceptance deck,
`signoff sim signoff/mast-lock.toml demod --corner C` used, in CPU seconds of the whole command:

| Corner | CPU | Iterations | Accepted | Rejected | Iterations an accepted point |
|---|---|---|---|---|---|
| tt | 1233 s | 929,568 | 171,848 | 75,572 (30.5%) | 5.41 |
| slow_cold | 1219 s | 914,903 | 166,965 | 76,161 (31.3%) | 5.48 |
| fast_hot | 2531 s | 1,992,940 | 179,705 | 81,438 (31.2%) | 11.09 |

The same decks without KLU, run by `ngspice -b run.sp` on the deck that signoff wrote, used 1453 s
at slow_cold (913,887 iterations, 166,842 accepted, 75,983 rejected) and 1461 s at fast_hot
(948,681 iterations, 172,200 accepted, 79,740 rejected, 5.51 an accepted point).

At tt and slow_cold the time points are those of the sparse solver within a few in ten thousand,
and the cut is the factor time (241 to 60 s at tt). At fast_hot the points are much the same, but
Newton needs twice the iterations. Cause: not found; KLU refactors on its first pivot order, which
likely loses accuracy as the edges change the matrix at this corner. Fix: the deck keeps the
default solver. KLU also moved the AVG walk at fast_hot to -17.18 uV against -20.33 uV with the
default solver; the other figures agreed within 0.2%. The figures with KLU, against the run before at tt: 0 errors in both, lock
4.46600 against 4.46592 us, TRACK 6.84405 us in both, swing 42.1929 against 42.2024 mV, walk
-33.81 against -33.91 uV, VCTRL -0.025215 against -0.025213 V, transistors 12.3018 against
12.3014 uW.

**KLU in the model's transistor deck stalled.** `bench/model_loop.sp` with KLU stopped at 10.2 us
with "timestep too small", trouble with node IF, at tt, where the sparse solver runs through (950 s
by ngspice's clock, 620,875 iterations, 88,539 accepted and 29,932 rejected points, factor 175 s,
in `signoff sim signoff/mast-lock.toml model --corner tt`). That deck has no XSPICE device, so
trtol is already 7 there. Not fixed; the model deck keeps the sparse solver.

**Result: the 15-minute target is not met.** The acceptance deck keeps ngspice's solver and trtol,
so one run stays near 24 CPU minutes at each corner with the block sources below: 1465 s at tt
(`signoff sim signoff/mast-lock.toml demod --corner tt`, figures as before within 0.06 uV of
walk), 1453 s at slow_cold and 1461 s at fast_hot. The profile shows why: 76% of the time is device load at about 1.2 ms an
iteration, 5.4 iterations an accepted point, and the points sit on the REF, FB and PFD edges,
about 60 a crossing with trtol 1. Breakpoints, the maximum step and the saved vectors cost little.
The only large cut found, trtol 7, stalls the run at edge onsets.

**Power by block.** The acceptance run prints `power_BLOCK_uw`, each block's supply power from 16
to 20 us after EN, read through a 0 V source for each block in `mast_lock_core`; the
post-processing fails when the blocks and the core's supply differ by more than 1%. Figures in uW,
from the deck as committed: tt from `signoff sim signoff/mast-lock.toml demod --corner tt`, the
other corners from ngspice on the deck that signoff wrote for them:

| Block | tt | slow_cold | fast_hot |
|---|---|---|---|
| Bias | 0.617 | 0.412 | 0.951 |
| Limiter | 2.134 | 0.822 | 4.930 |
| PFD | 2.347 | 1.633 | 3.554 |
| PI network | 0.000 | 0.000 | 0.002 |
| OTA | 3.816 | 2.644 | 5.788 |
| Test mux | 0.000 | 0.000 | 0.001 |
| VCO | 3.107 | 1.613 | 5.495 |
| Data filter | 0.024 | 0.015 | 0.076 |
| Slicer | 0.256 | 0.148 | 0.511 |
| Kit buffers of the logic outputs | 0.000 | 0.000 | 0.018 |
| Sum, and transistor_uw | 12.302 | 7.288 | 21.327 |

**Model tuning deck: REF pulses that no figure read.** The model's tuning deck drove the PFD's REF
input with the 8 MHz reference, although the parameters read only OUT. With REF held low, as in the
vco bench, `signoff sim signoff/mast-lock.toml model_params --corner tt` took 233 s of CPU in place of
355 s, with the same lock time (5.56 us), Kv (14.82 MHz/V) and lock point (0.386 V) and 0 PRBS errors;
at fast_hot 250 s, Kv 13.55 MHz/V and 0 errors.

## The bias drawn

The bias block is drawn by `layout/bias.py` on the shared helpers of `layout/kit.py`, and signed
off alone by `signoff/bias.toml` on its extraction. You build it with `make layout`.

| Region, from the top | What it holds |
|---|---|
| VDD rail | ntap1 taps, 1.3 um inside the well |
| PMOS mirror row | D P3 P1 P2 P3 P3 P2 P1 P3 D in 0.25/10 units, then XMS2 and XMS1 |
| Channel 1 | RS, NB, NP, NM, SU |
| NMOS core row | D N2 N2 N1 N2 N2 D in 2.5/10 units |
| VSS rail | ptap1 taps, shared by both NMOS rows |
| NMOS mirror row | D M3 M4 M5 M5 M4 M3 D in 0.15/10 units, then XMS3 |
| Channel 2 | NM, SU, IOTA, VDD, VREF, VSS, IVCO |
| Band | XR1 as 44 rppd segments of 20 um between two shorted dummies; XMV1 and XMV2 side by side, each in its own well with a tap at each end; XCS, XC1 and XC2 |

Metal3 jumpers carry NM and SU between the channels, VDD and VSS from their rails to channel 2,
and RS from the resistor to channel 1. The ports are labelled on the rails (VDD, VSS) and on
their channel 2 tracks (IOTA, IVCO, VREF). The block is 142.4 x 39.2 um, 5576 um2.

**The bias stopped the vco and loop benches at the ss crossings.** `make crossings` on fc31a00
recorded "operating point failed (node xbias.nb)" for the vco bench at slow_cold_vmax, "timestep
too small" at 4.45 us (node xbias.nm) at slow_cold_bcs, and a loop bench that did not finish at
slow_cold_bcs. What was found:

- fc31a00's vco deck and netlists, run by ngspice behind the header that `signoff sim
  bench/crossings.toml vco --corner slow_cold_bcs --schematic` writes, stop at 4.44596 us with
  "trouble with node xbias.nm". Every bias node is constant to five digits up to the stop (NB
  0.26142 V, NP 0.47180 V, NM 0.46498 V, SU 1.08 V); the stop falls on the ring's first edge,
  when the VCO's supply current jumps from 1.1 to 2.1 uA. IVCO sits at 87 mV: the VCO's enable
  switch XMPE (0.3/0.13, gate at 0 V) has 0.58 V of gate drive at ss, 0 C, 1.08 V and drops
  0.49 V at 250 nA, so the bias's sink XMN4 is in deep triode and its gate, NM, is tied through
  the triode channel to the ring's bias node. With XMPE 1.5 um wide, IVCO sits at 0.51 V and the
  same deck runs past that edge to 4.5 us. Without the bias's 1.5 fF wire estimate on NM it also
  runs past it, so the stop is a fragile Newton failure at that edge and not a state of the bias. The cure belongs
  to the VCO, which is being redesigned: keep IVCO above about 0.3 V at slow_cold.
- The same at slow_cold_vmax runs through (fmin 3.08 MHz, fmax 14.16 MHz, lock point 0.637 V),
  so "operating point failed" is not reproduced here.
- With today's VCO schematic both vco runs reach the end of the deck at both crossings, before
  and after the changes below (`signoff sim bench/crossings.toml vco --corner slow_cold_vmax
  --schematic` and `--corner slow_cold_bcs`); their post-processing stops because that VCO runs at
  11.8 MHz with 0.15 V of control and 62 to 69 MHz at the top, which is the VCO's work. The loop
  bench at slow_cold_bcs now finds its F(jw) operating point in 3.5 s (3.9 s with XMS3), runs
  all three decks to their end and stops on the same tuning curve (`signoff sim
  bench/crossings.toml loop --corner slow_cold_bcs --schematic`).
- With the drawn bias and the drawn VCO both extracted, the vco bench gives its figures at both
  crossings and meets both range rows (`signoff sim bench/crossings.toml vco --corner C`):

  | Crossing | fmin, MHz | fmax, MHz | f at VREF, MHz | Kv, MHz/V | Lock point, V | VCO current, uA |
  |---|---|---|---|---|---|---|
  | slow_cold_vmax | 3.25 | 14.68 | 8.56 | 12.7 | 0.616 | 2.25 |
  | slow_cold_bcs | 3.04 | 13.39 | 7.82 | 16.4 | 0.551 | 1.57 |

  The loop bench at slow_cold_bcs, the same way, gives a phase margin of 47.4 deg (at least 45),
  a crossover of 703 kHz and Kv of 16.4 MHz/V (`signoff sim bench/crossings.toml loop --corner
  slow_cold_bcs`).

- While the core carries no current, SU's only DC path was XMS2's own off leakage, which holds
  SU at VDD and the injector off. Fix: XMS3, a 0.5/0.5 NMOS held off, whose leakage is 10 to 400
  times XMS2's (2.3 pA against 0.08 pA at ss, 0 C; 4.3 nA against 11 pA at ff, 70 C), so SU falls
  and XMS1 injects whenever the core stops. It costs at most 4.3 nA and moves SU by 3.4 mV at
  ff, 70 C. In this kit's models the core also leaves the zero state on its own leakage (0.06 to
  0.18 us from NB at 0 V and SU at VDD), and ngspice found the running state at every point
  before the fix too, so this makes the start-up certain rather than mending a figure.
- Tried and rejected: XMS3 as a 0.15/20 NMOS with its gate at VREF. It carries 115 to 360 nA,
  more than XMS2's 125 nA, so it held SU at 0.61 to 0.80 V and the injector doubled the output
  current (501 nA at tt, 803 nA at fast_hot, bias alone).

The bias alone, loaded as in the core, at the seven points (operating point of the schematic and
of the extraction, and `signoff sim build/bias_crossings.toml bias_startup`, a configuration in
`build/` that includes `signoff/bias.toml` and adds the four crossings of `bench/crossings.toml`):

| Point | IOTA, schematic, nA | IOTA, extracted, nA | VREF, extracted, V | Ready after the ramp, extracted, us |
|---|---|---|---|---|
| tt | 250.5 | 246.8 | 0.6000 | 0.93 |
| slow_cold | 189.2 | 186.6 | 0.5400 | 1.09 |
| fast_hot | 343.6 | 338.2 | 0.6600 | 0.77 |
| slow_cold_vmax | 207.1 | 204.3 | 0.6600 | 1.13 |
| fast_hot_vmin | 320.8 | 315.8 | 0.5400 | 0.71 |
| slow_cold_bcs | 235.7 | 231.7 | 0.5400 | 0.97 |
| fast_hot_wcs | 275.2 | 271.8 | 0.6600 | 0.97 |

Every operating point converged without gmin or source stepping. The schematic is ready at the
end of the ramp (0 us) at all seven points. The split of XMP1, XMP2, XMP3 and the NMOS mirror into
halves for the centroids moved the tt current from 252.0 to 250.5 nA.

**Layout DRC at the first draw.** `signoff run signoff/bias.toml --only drc,lvs` gave NBL.a (4,
at both ends of the VDD tap rail) and LU.a (2, at the far ends of the 21 um VREF halves). The
buried layer is generated as the well less 1 um, so an end tap's own buried layer left a sliver;
the taps now sit 1.3 um inside the well, which reaches 1.3 um past the rail. Each VREF half now
has a tap at both ends, within 20 um of all its P+ Activ.

**VREF slow after the ramp with its track beside VSS alone.** With channel 2 ordered NM, SU,
IOTA, VDD, IVCO, VSS, VREF, the extraction put 25 fF from VREF to VSS and little to VDD, and the
start-up took 3.65 us at slow_cold and 3.51 us at slow_cold_bcs (1.09 and 0.97 before), since
the capacitive divider no longer split the ramp in half and the tens-of-nA diodes had to pull VREF
back. Fix: VREF between the VDD and VSS tracks, which gives the table above.

## The re-centred VCO

The trials below ran a scratch deck with the vco bench's sources (bias, REF at 8 MHz behind 1 kOhm,
EN through a kit buffer, the PFD and a buffer on OUT) that held CTRL at 0.15 V, VREF - 0.1 V, VREF,
VREF + 0.1 V and VDD - 0.15 V, at the seven points, on the schematic. The deck was not kept; the
figures of the kept design come from the project's benches and are in the datasheet.

**A PTAT offset current walks the lock point.** With I0 from the beta multiplier and a ring loaded
only by gates, the lock point moved by about 0.3 V across the crossings (see doc/crossings.md).
With I0 = VREF/R0 and R0 matched to RD, f(VREF) goes as 1/(R·C), which moves by -17% and +23% at
the wcs and bcs passives, so VDD - 0.15 V reaches only about 10.4 MHz at ss, 1.32 V and wcs.
Fix: I0 from a switched capacitor, C0·VREF·f_REF, with C0 three units of the ring's MIM load, so
f(VREF) follows C0 over the ring's capacitance and neither R nor VDD.

**IBIAS left floating.** The first netlist of the new VCO named the PTAT diode's node PB but never
joined it to IBIAS, so the amplifier had no tail and X sat at 0.26 V. Fix: the diode is IBIAS.

**Current taken from sample averages.** The first current figures of the scratch deck (6.8 to
11.7 uA) averaged samples, which crowd round every edge. Time averages give 3.4 to 5.4 uA at tt.

**Operating point at ss with a floating X.** With REF static at the operating point, X has no DC
path, and at ss and 0 C the operating point failed in the bias mirror. A leak on X and node sets
did not help; the PFD on OUT tipped it. Cause: the ring nodes R1 to R4 float while disabled, since
both starve devices are off. Fix: each ring node is clamped while EN is low (R1, R3 high; R2, R4,
R5 low), which also starts the ring at stage five on the enable edge.

**f(VREF) low at ss and 1.08 V.** With minimum switches in the stages and 2 um tails, f(VREF) was
7.2 MHz at slow_cold against 8.9 at tt. Two causes: at ss and 1.08 V the 0.15 um switches, not
the sources, set the delay (0.3 um switches bring slow_cold from 0.81 to 0.85 of tt), and the tails
sat at 0.22 V of drain, near triode (2.85 units of NS current against 3.13 at tt). Fixes: 0.3 um
switches, an input pair of eight 1 um fingers (lower VGS), tails at l = 4 um and twice the width.

**Top of the range at slow_cold.** With the PMOS diode and stage sources at l = 2 um, DA sat at
0.53 V with 0.93 V of control at slow_cold, so XMNA ran out of drain voltage and the top reached
only 10.3 MHz. Fix: l = 1 um, which raised it to 10.9 MHz, and a floor of 1.55 units, which brings
11.2 MHz at slow_cold and keeps 5.0 MHz or less at 0.15 V at every point.

**Pulling towards REF.** With CX at 96 fF, C0's charge stepped X by 30% of VREF each period and the
Miller capacitor carried the step onto the copy's gate. At ff, 1.08 V and bcs f(VREF) read 7.93 MHz
where the neighbouring steps gave 8.9 MHz by interpolation: the ring was pulled to REF. Fix: CX
290 fF, an RC low-pass (0.5 MOhm rhigh, then the hold capacitor) into the copy's gate and 290 fF on
NS. After it the seven points tune smoothly through 8 MHz.

**Reference loop too slow with a 1 pF CX.** With CX at 1 pF and a 40 nA amplifier, X rang for about
8 us after the operating point at tt. Fix: CX 290 fF, 125 nA, CM 490 fF with a 200 kOhm nulling
resistor. From the operating point, where X has no DC path and VG sits at VDD, the loop then took
3 us at tt and 5 us at ss; a 10 nA sink on X (PTAT, about 5% of the reference) holds XMSC just on
and brings it to about 2 us at ss and 1.08 V.

**The reference followed the data.** REF is the limiter's copy of the IF, so during the pattern
f_REF moves by 3.75% a bit, and so did the reference current, within a bit. The loop then cancels
most of the swing (1 - f(VREF)/8 MHz of it). `signoff sim signoff/mast-lock.toml demod --corner tt
--schematic` at commit 2656c2b gave a swing of -3.66 mV and 5 bit errors. Fix: the copy's gate is held on a 600 fF MIM while
TRACK is low, so the reference tracks only the preamble's carrier. The copy and XMSC are
thick-oxide devices: a thin-oxide copy leaks about 9 pA from its gate at ff and 70 C, which would
move the held current by about 1% over the 40 us pattern and several percent over a long packet.

## The VCO drawn again

The second draw of the switched-capacitor VCO kept the first draw's ring and the tail and pair
rows, which the third draw keeps too (see "The drawn VCO in the core" for the layout as it is
now).


**Ring nodes loaded by their channel at the first draw.** With every row terminal in the channel
beside its row, `signoff extract signoff/vco.toml vco` gave 6.7 to 20.4 fF of wiring on R1 to R5
against the 12 fF unit MIM, 7.9 fF of it from R1 to DA and 7.0 fF to DB: the links ran for tens of
um beside the DA, DB and VBN tracks, and XMCR1 sat 30 um from stage 1. Fix: DA and EN on tracks
between the mirror row and its rail, VBN and ENB between the ring NMOS row and its rail, the
starve nodes joined on Metal1 beside the Activ, the ring links alone in the ring channel at 0.8 um
pitch, and the columns of DB and VBN placed where those nets enter the ring channel. That gave
3.9 to 5.0 fF.

**Layout DRC at the first draw.** `signoff run signoff/vco.toml --only drc,lvs` gave M2.d (20,
lone Metal2 pads of the vias on the rails and the resistor heads), Sal.d and Sal.e (the rhigh
segments of 18.5 and 18 um side by side), and pSD.b (a 0.05 um notch between the row's pSD and the
PCell's pSD of a 1 um PMOS). Fix: padded Metal2 at those vias, 2 um between XRZ and XRF, and the
row's pSD 0.35 um past the widest Activ. LVS matched from the first draw.

**C0's node and the ring's speed.** C0's node T carries 26.4 fF of wiring against C0's 35 fF,
since XMS1P sits at the left of the small-device row and C0's units at the right end of the array.
The reference current follows C0·VREF·f_REF, so the extracted VCO draws more current and runs
faster at VREF than the schematic (table below). Tried: the stage tiles moved to the left of the
mirror row, so that C0's units sat over the split where XMS1P, XMS1N and XMS2 met, which cut T to
12.6 fF (ring nodes 3.8 to 4.8 fF). `signoff sim signoff/vco.toml vco --corner slow_cold` then gave
fmax 9.72 MHz, under the specification's 10 MHz, and `signoff sim signoff/mast-lock.toml vco --corner
C` gave fmin 3.36 and 3.01 MHz, fmax 11.79 and 9.67 MHz, f at VREF 8.24 and 7.15 MHz, Kv 8.38 and
7.29 MHz/V, lock point 0.570 and 0.660 V and 6.14 and 5.33 uA at tt and slow_cold. The ring's
own wiring (3.8 to 5.0 fF a node, 1.5 fF of it to VSS and about as much between ring nodes) slows
it more than the lighter T speeds it, so that placement was dropped. Not fixed: with the
placement kept, the VCO draws 66% more current at slow_cold than the schematic and locks at
0.405 V; bringing both back needs less wiring on the ring nodes and on T together, in the ratio of
their MIMs. Fixed in the third draw, with the switches under C0's units and a smaller unit MIM.

**Extracted runs are slow.** `signoff sim signoff/mast-lock.toml vco --corner slow_cold` took
1181 s of CPU on the extraction against 142 s on the schematic, with 58,000 time points against
48,700; ngspice's matrix factor time rose from 4.5 s to 735 s. The extraction holds 236 nodes and
about 1,400 coupling capacitors, which fill the sparse matrix. `signoff sim signoff/vco.toml vco`
(the range bench alone) takes about 125 s. Fixed in the third draw, with each resistor one bent PCell.

The figures below are the first draw's, against the earlier schematic. The block was 85.3 x
64.1 um (`vco.area_um2` 5471 um2) with 733 fF of wiring capacitance (`vco.wiring_fF`).
`signoff run signoff/vco.toml` ended SIGNOFF PASS: DRC clean, LVS matched, the layout fault caught
by LVS, and the extracted range bench gave:

| Corner | fmin, MHz | fmax at VDD - 0.15 V, MHz (at least 10) |
|---|---|---|
| tt | 4.44 | 14.70 |
| slow_cold | 3.82 | 11.66 |
| fast_hot | 5.42 | 14.81 |

The vco bench of the first draw, `signoff sim signoff/mast-lock.toml vco --corner C` on the
extraction and with `--schematic`:

| Corner | View | fmin, MHz | fmax, MHz | f at VREF, MHz | Kv, MHz/V | Lock point, V | Current, uA |
|---|---|---|---|---|---|---|---|
| tt | extracted | 4.44 | 14.63 | 10.91 | 15.59 | 0.302 | 7.30 |
| tt | schematic | 3.54 | 13.11 | 8.61 | 10.76 | 0.543 | 4.48 |
| slow_cold | extracted | 3.83 | 11.61 | 9.01 | 9.53 | 0.405 | 6.36 |
| slow_cold | schematic | 3.17 | 10.85 | 7.61 | 8.99 | 0.583 | 3.82 |
| fast_hot | extracted | 5.42 | 14.76 | 10.55 | 8.77 | 0.373 | 8.93 |
| fast_hot | schematic | 3.51 | 13.10 | 8.24 | 10.08 | 0.636 | 5.64 |

Not fixed: on the extraction the VCO draws 58% to 66% more current, runs 18% to 28% faster at
VREF and locks 0.18 to 0.26 V lower than the schematic, since T's wiring adds to C0 (see above).
The schematic's fmin and fmax rows still hold at all three corners.

**The layout brought up to the final schematic.** The track inverter, the hold switches XMHN and
XMHP, the thick-oxide XMSC and XMPS1 (w = 8 um, l = 1 um, two fingers), XMK, XRZ at 220 um, XRH,
CR and the 20 um CF were added; XMTO's units went to 1.55 um. LVS matched at the first build.
`signoff run signoff/vco.toml --only drc,lvs` gave TGO.d (XMGL2's gate 0.16 um from XMSC's
ThickGateOx) and pSD.b (0.24 um between the two thick-oxide PCells' pSD). Fix: 1.0 um of Activ
between a thick-oxide and a thin device, 0.7 um between the two thick ones.

**CTRL beside VG and VGH.** The first full `signoff run signoff/vco.toml` gave no value at any
corner: the range bench's post read "CTRL is not settled from 4.5e-06 to 6e-06 s" (8.9 mV peak
to peak at tt against 5 mV allowed). The new VG and VGH tracks in channel n3 lay beside CTRL's,
2.3 fF each, and VG carries the reference steps through CM; CTRL is fed through 20 kOhm. Fix:
CTRL on a track of its own past an empty track (see below), which leaves 0.2 fF to VG and
none to VGH.

**Wiring on the held and switched nodes.** From the extraction of the second draw in
`signoff run signoff/vco.toml`:

| Node | Wiring, fF | Largest couplings, fF |
|---|---|---|
| T | 30.8 | P1B 12.0, P1 10.5, VSS 4.5 |
| VGF | 39.2 | REFD 10.3, X 9.8, VSS 8.5 |
| R1 to R5 | 4.9, 4.4, 5.0, 4.4, 3.9 | |

VGF's column left channel top far from XMPS1 and its track ran beside REFD and X, so REF's
edges reached the held gate. Fixed in the third draw.

**CTRL's ripple at fast_hot.** With CTRL on the track nearest its row, `signoff run
signoff/vco.toml` gave no value at fast_hot: "CTRL is not settled from 6.7e-06 to 7.5e-06 s",
5.15 mV peak to peak against 5 mV, about 2 mV of ripple with spikes to 5 mV every 0.1 to 0.15 us.
CTRL's largest couplings were SA 1.57 fF, DA 0.88 fF and DB 0.59 fF, since the row's SA stubs
crossed its track. Fix: CTRL on the outermost track of channels n2 and n3, past an empty track,
so no stub crosses it (SA 0.98 fF, DA 1.42 fF). The spikes' source was not traced.

The second draw was 119.7 x 73.2 um (`vco.area_um2` 8761 um2) with 900 fF of wiring capacitance
(`vco.wiring_fF`). `signoff run signoff/vco.toml` ended SIGNOFF PASS: DRC clean, LVS matched, the
layout fault caught, and the extracted range bench gave (first window from 4.5 us):

| Corner | fmin, MHz | fmax at VDD - 0.15 V, MHz (at least 10) |
|---|---|---|
| tt | 5.26 | 15.97 |
| slow_cold | 4.20 | 12.41 |
| fast_hot | 6.54 | 16.35 |

The vco bench of `signoff/mast-lock.toml` was not run on this draw. Its 6.54 MHz at 0.15 V at
fast_hot misses the specification's 6 MHz, which `signoff/vco.toml` did not hold until the
bottom of the band became a row of it.

## The re-centred VCO in the core

**The extracted VCO kept out of the core.** The second draw passed `signoff run signoff/vco.toml`,
but C0's node T carried 30.8 fF of wiring against C0's 35 fF, so its extracted reference current
ran about 60% high and it locked 0.18 to 0.26 V below VREF. Its 1,400 coupling capacitors also took
the vco bench from about 150 to about 1,200 CPU-seconds. The core's benches therefore simulated the
VCO's schematic, so the rows on the VCO were judged on a VCO that was not the one drawn. Fixed in
the third draw, which the core simulates (see "The drawn VCO in the core").

**The core's vco bench on the extracted VCO.** `signoff sim` of the vco bench of
`signoff/mast-lock.toml`, with the VCO's layout key added back in a configuration under build/, at
tt on the second draw did not finish within its 30 minutes ("ngspice had not finished after 30
minutes"), while a CI run shared the machine. On the third draw it takes about 15 CPU-minutes.

**Benches past their budgets.** The CI run of b704893 read demod 32.6 to 34.3, slicer 0.86 a
sample, model 24.6, model_params 5.2 to 5.8, count 7.5 to 8.4, loop 6.7 to 7.2 and vco 4.0 to 4.8
CPU-minutes, each over its budget from the run of 3050c97 (33, 0.6, 23, 5.5, 6.5, 5 and 4). The
causes are the re-centred VCO's reference, whose REF edges every bench with the VCO now follows,
the loop bench's 6 us lead, and, in that run, a 30-minute simulation beside it; the range bench of
`signoff/vco.toml` rose from 0.5 to 4.7 CPU-minutes at tt on the drawn VCO's 1,400 coupling
capacitors. The budgets in `doc/ci_budget.md` are set anew from that run; `ci_time` and `demod_cpu`
stay open.

**AVG walk at slow_cold.** With the re-centred VCO the swing at slow_cold is 80 mV (43 mV before),
and the AVG walk follows it: `signoff sim signoff/mast-lock.toml demod --corner slow_cold
--schematic` gave -50.40 uV a clock at 7948e0f against the row's ±50 uV, while tt gave -43.7 and
fast_hot -36.7 uV. A longer hold (the share capacitor from 2.3 to 2.2 um, 612 to 672 us) gave
-51.65 uV at 8bee023, so the walk is not the hold's averaging alone, and the change was taken back.
With the bias extracted, the CI run of 66d8f64 gave -49.6 uV at slow_cold, met by 0.4 uV.

**Two crossing runs stopped.** In `make crossings` at 8bee023 the loop bench at ss with bcs
passives failed: its Kv deck, whose VCO is enabled from the operating point with only 2.5 us of lead,
saw one edge in its first window. The same deck at ss, 0 C and 1.32 V read Kv 13.7 MHz/V where the
vco bench reads 9.0, which points to the reference still settling in that deck at ss. The start-up
bench at ff, 70 C and 1.32 V with wcs passives stopped with "timestep too small" in the extracted
bias (xbias.net_12_n8_78) at 12.3 us. Neither is mended yet; both are in `doc/crossings.md`.

**The loop bench's Kv deck at slow_cold.** The first CI run of the re-centred VCO (a clean clone of
451e7ef) stopped the loop bench at slow_cold with "the VCO gave 1 edges from 3.5e-06 to 5.5e-06":
the deck held EN high from the operating point, where the ring sits at its midpoint with the
reference current not yet settled, and at ss it did not start. Fix: EN rises at 0.2 us behind
1 kOhm, so the ring leaves its clamped state as in the core and in the vco bench.

**Kv of the loop bench read before the reference settled.** After that fix the loop bench at
slow_cold read Kv 13.3 MHz/V where the vco bench reads 9.0 at the same lock point: the Kv deck's
first level began 2.5 us after the operating point, while the reference current was still rising
at ss, so the coarse and fine runs measured a moving ring. With 6 us of lead, `signoff sim
signoff/mast-lock.toml loop --corner C` gives 9.21 MHz/V and 54.7 deg at slow_cold (55.2 deg
before, on the higher Kv) and 10.75 MHz/V and 55.0 deg at tt (11.25 and 54.9 before), which agree
with the vco bench's 9.04 and 10.77 MHz/V.

## The data filter drawn

The data filter is drawn by `layout/data_filter.py` on the shared helpers of `layout/kit.py`, and
signed off alone by `signoff/data_filter.toml` on its extraction. You build it with `make layout`
and draw its picture with `make doc/data_filter_layout.png`. `signoff/mast-lock.toml` gives the
cell its layout, so every bench that holds the data filter simulates its extraction.

| Region, from the top | What it holds |
|---|---|
| VDD rail | ntap1 taps, 1.3 um inside the well |
| PMOS side track | SMPB and SHRB, from their drivers to the PMOS switches' gates |
| PMOS row | each PMOS over the NMOS that shares its gate |
| Channel | nine Metal2 tracks: five for the clock and phase logic and TRACK, then DAT and AVG, each past an empty track |
| NMOS row | XC3 over the row beside CS's via stack |
| NMOS side track | SMP and SHR, from their drivers to the NMOS switches' gates |
| VSS rail | ptap1 taps |
| Band | XR1 as 20 rppd segments of 24.55 um, the stack that joins its DAT end to XC1, XC1 and XC2 |

Along the rows, from the left: the clock delay (XMN3, XMN4 and their PMOS), the sample phase NOR and
its inverter, the share phase gate and its inverter, SMPB's driver, the TRACK inverter, the track
gate, SMP's driver, XMN11 and XMN12 round CS, SHR's driver and SHRB's driver. You find the ports
on metal in the top cell: VDD and VSS on the rails, IN on XR1's first head, TRACK, CLK, DAT and AVG
on their Metal2 tracks.

Matching: XMN11 and XMN12, and XMP11 and XMP12, are mirror images about the CS strip, with their
inner columns joined by the strip and their gates contacted on the rail side. The gates' wiring
runs on the side tracks, and none of SMP, SMPB, SHR and SHRB enters the channel. XC1 and XC2 are
the same PCell in the same orientation, side by side under the switch pair. Their TopMetal1 tabs
sit 3.6 um left and 5.6 um right of CS, not mirror images, because XC3's bridge lies between them.

Figures of `signoff run signoff/data_filter.toml` (SIGNOFF PASS; DRC, LVS, extraction, and the hold
row at every corner):

| Figure | Value |
|---|---|
| data_filter.area_um2 | 3739.5 (83.1 x 45.0 um) |
| data_filter.wiring_fF | 144.8 |
| CS wiring | 2.49 fF: 1.09 to VSS, 0.63 to AVG, 0.55 to DAT, 0.10 to VDD, under 0.05 to each phase net |
| AVG wiring | 11.7 fF: 7.19 to VSS, 2.13 to DAT, 0.51 to TRACKB, 0.51 to TRACK, 0.19 to SHR |
| SMP, SMPB, SHR, SHRB wiring | 1.46, 2.91, 1.57, 2.18 fF |

The schematic carried 1 fF estimates on CS and on each switch gate. XC3 stays at 2.3 um: the node
gains 1.5 fF, so the hold time constant falls from about 615 us to 518 to 548 us, well inside
250 to 700 us. A smaller XC3 would bring the time constant back but raise the offset that the
switches leave on AVG, which is their net charge over XC3's node (below).

| Run | tt | slow_cold | fast_hot |
|---|---|---|---|
| `signoff run signoff/data_filter.toml`: data_filter_hold, us | 534.8 | 548.3 | 517.5 |
| the same: hold offset, AVG's final value less DAT, mV | -0.49 | -0.39 | -0.05 |
| `signoff sim signoff/mast-lock.toml filter --corner C`: filter_hold, us | 535.9 | 547.8 | 518.8 |
| the same: hold offset, mV | -0.34 | -0.43 | -0.24 |
| the same: CPU, s (budget 120) | 108.6 | 91.3 | 96.3 |
| `signoff run signoff/data_filter.toml`: hold deck CPU, s | 75.9 | 66.3 | 74.7 |

**Extraction moved AVG's settling point.** The first drawing passed DRC and LVS, but `signoff sim
signoff/data_filter.toml data_filter_hold --corner tt` gave 529.6 us with AVG settling 2.73 mV below
DAT, where the schematic of b704893 with its wire estimates gives 615.4 us and -0.61 mV in the same
deck. An offset of V at a time constant of N clocks is a net injection of V/N a clock, here -26
against -5 uV, which adds directly to the demod bench's avg_walk. Trials on the extracted netlist,
each with one group of capacitors taken out and run by hand through the deck that `signoff sim`
wrote, found the causes: with no wiring at all, -0.02 mV; DAT and AVG ran on tracks beside SHR and
SHRF (5.7 fF from AVG to DAT, 2.8 fF from AVG to SHR); CS crossed the switch gates' wiring (-0.86
mV); and the switch gates' own wiring slowed the NMOS switches' turn-off against the PMOS ones.
Fixes, with the offset after each:

| Change | Offset, tt, mV | Offset, slow_cold, mV |
|---|---|---|
| first drawing | -2.73 | |
| track gate beside the switch pair; DAT and AVG on their own tracks, each past an empty track | -2.18 | |
| switch gates contacted on the rail side, their wiring on side tracks | -1.24 | |
| SMP's and SHR's drivers nearer the switches than SMPB's and SHRB's | -0.88 | -1.47 |
| SMP's driver beside its switch, past the TRACK inverter and the track gate | | -1.03 |
| XMN13 and XMN15 at L = 6 um instead of 8 | -0.49 | -0.39 |

At slow_cold, with the drivers reordered (-1.47 mV), taking SMP's and SHR's wiring to the rails out
of the extraction gave -0.79 mV, taking SMPB's and SHRB's out gave -2.65 mV, and 1.5 fF more on SMPB
and SHRB gave only -1.30 mV. With SMP's driver beside its switch (-1.03 mV), XMN13 and XMN15 at 7, 6
and 5 um gave -0.76, -0.44 and -0.22 mV. The 6 um NMOS speed up the falls of SMP and SHR, which the
drawn wiring had slowed; their PMOS keep 4 um, since a rising SMP or SHR closes its
switch, where the edges' timing cancels. The schematic with its estimates gives -0.82 mV at
slow_cold, so the drawn block now injects less than the schematic did at tt and at slow_cold.

**DRC at the first drawing.** `signoff run signoff/data_filter.toml --only drc,lvs,pex` gave
Cnt.h, M1.c and M1.c1 (32 each) and V1.a (3). The gate pads' Metal1 began with the stub, 0.03 um
above the contact's edge; each pad now has its own Metal1. Where a PMOS and an NMOS pin of one net
sat 60 nm apart, two via1s overlapped; such pins now share one via. LVS passed at the first
drawing.

**Demod runs timed out with the data filter extracted.** `signoff sim signoff/mast-lock.toml demod
--corner C` at 4ef7cc6 stopped at its 45-minute limit at slow_cold, tt and fast_hot, with the
transient at 52.9, 55.1 and 55.5 us of 61 us and 44.8 CPU-minutes each (user time of the whole
run), so avg_walk has no figure on the extraction yet. The three ran beside each other and beside
other ngspice runs on the eight cores. The first 6 us of the tt deck, run by hand three ways at the
same time, took 263 CPU-s with the extraction, 239 s with XR1's 20 segments merged into one rppd
and 233 s with the schematic, with the same 19,620 accepted points in each. So the extraction costs
about 13% of the demod bench, most of it in XR1's segments, and the load on the machine most
likely explains the rest of the time-out; against the 25.8 CPU-minutes of `doc/ci_budget.md` that is about 29, inside
the budget of 33. Not fixed: the demod rows need a rerun on a quieter machine, and fewer, longer
XR1 segments would win back most of the 13%.

## The slicer drawn

`layout/slicer.py` draws the whole slicer from the kit's PCells, and `signoff/slicer.toml` signs it
off alone: DRC, LVS, extraction, the layout fault, and its offset without mismatch at the three
corners from `bench/slicer_offset.sp`. `signoff/mast-lock.toml` now simulates the slicer's
extraction, so its 40-sample offset row runs on the drawn block.

| Region, top to bottom | What it holds |
|---|---|
| VDD rail | ntap strip on Metal1 |
| PMOS row | clock devices XMP19 XMP20 XMP1 XMP2 and XMA0 at the left; XMP18 XMP17 XMP13; X1 well with XMP5; TAIL well with D XMP3 XMP4 XMP4 XMP3 D; X2 well with XMP6; XMP14 XMP15 XMP16 |
| PMOS channel | 18 Metal2 tracks; PA1 and PA2 between two VDD shields |
| Jumper band | Metal3 columns between the two channels |
| NMOS channel | 12 Metal2 tracks |
| NMOS row | clock devices XMN19 XMN20 XMN1 at the left; XMN18 XMN17 XMN13 XMN9 XMN11 D XMN7, then its mirror |
| VSS rail | ptap strip on Metal1 |
| Preamplifier row | PT well with D XMA1 XMA2 XMA2 XMA1 D |
| Preamplifier channel | PT, INP and INN, a VSS shield, PA1 and PA2, VSS |
| Resistor band | 22 rows of 93 um rhigh along x: D, then XRA1 and XRA2 in turn, D |

Everything except the clock devices, XMA0 and XMP2 is mirrored about the block's axis. A mirror
pair (OP and ON, X1 and X2, OUT and OUTB, PA1 and PA2, INP and INN) takes two tracks and swaps them
at the axis, one net on a Metal3 bridge and the other on a Metal2 jog, and the two channels take the
bridge in turn. A net that is its own image reaches equally far each way and has a jumper at each
side. The pair units of XMA1/XMA2 and XMP3/XMP4 are 2 um halves, so each device is two parallel
units. XRA1 and XRA2 are ten 93 um segments each, one the other turned through 180 degrees.

| Figure (`signoff run signoff/slicer.toml`) | tt | slow_cold | fast_hot |
|---|---|---|---|
| offset without mismatch, mV | -0.300 | -0.300 | -0.300 |
| trip point up, down, mV | -0.300, -0.300 | -0.300, -0.300 | -0.300, -0.300 |
| CPU of the deck, s | 34.0 | 35.5 | 39.0 |

The ramp moves 0.15 mV between decisions, so each trip point is good to +-0.075 mV. The block is
101.5 by 60.1 um, slicer.area_um2 = 6094.7, and carries slicer.wiring_fF = 510.2. Of that, PA1 and
PA2 carry 50.7 fF each, since their resistors start at the band's two ends; OP and ON carry 26.28
and 26.35 fF, X1 and X2 13.07 and 12.82 fF. X1 is the heavier because the TAIL well's
common-centroid pattern puts XMP3's drains on the outer units.

**LVS: nets split between channels.** The first `signoff extract signoff/slicer.toml slicer`
found 27 nets against 23: OP, X2, OUTB and PA2 each lay in two pieces. Cause: the Metal3 jumper of a
mirror pair's second net was drawn at the first net's track heights. Fix: each jumper takes its own
net's tracks.

**LVS: pair devices twice their width.** The next extraction read XMP3 and XMP4 at 8 um against
4 um. Cause: the TAIL well's units were drawn at the full 4 um. Fix: 2 um units, as in the
preamplifier's well. The kit's DRC deck found no error in any version.

**Offset of 9 mV from the channel order.** On the first layout, `signoff sim signoff/slicer.toml
slicer_offset --corner tt` (and slow_cold, fast_hot) found no trip within +-3 mV; a copy of the
deck with a +-30 mV ramp read +9.0 mV at tt, against 0.00 mV on the schematic. Cause: TAIL's track
ran beside PA2's, 2.88 fF to PA2 against 1.37 fF to PA1, and PA2 carried 15.6 fF of wiring against
12.9 fF on PA1. TAIL rises about 1 V at each evaluation and lifts PA1 and PA2 by about 0.4 V
through XMP3 and XMP4, so any imbalance there reads as offset. Trials on the schematic with 1 fF
added show how little it takes: on PA1 -0.9 mV, on X1 -1.5 mV, on OP beyond -3 mV. Fix, in three
steps, each at tt, slow_cold and fast_hot: track orders that read alike from both ends, with VDD
shields beside PA1 and PA2 (+1.05 mV at tt on the +-6 mV copy); self-mirrored nets reaching equally
far each way and their jumpers in pairs (+0.83, +0.83, +0.90 mV); mirror pairs swapping tracks at
the axis, and the short gates' contacts on the outer side in both halves (-0.15, -0.22, -0.30 mV).
A trial that ran INP and INN beside PA1 and PA2 across the whole band put 10.1 fF between each input
and its preamplifier output, which would carry the kick into DAT and AVG; a VSS shield now parts
them (0.43 fF each).

**The drawn resistors cost eight times the CPU.** With 30 segments a side, the first three samples
of `signoff sim signoff/mast-lock.toml slicer --corner tt --samples 40 -j 3 --out build/slo` took
257.7, 262.7 and 259.0 CPU-seconds each, against about 30 s on the schematic, and the run was
stopped. Cause: each kit resistor costs about as much as a transistor: the offset deck took 99 s
with 62 resistors and 38 s with 22, about 1.5 s a resistor. Fix: ten 93 um segments a side, first
standing under the rows (79 by 137 um, 10,801 um^2, -0.15 mV at every corner), then laid along x
(101.5 by 60.1 um, 6,095 um^2).

**Offset deck read a stale figure.** The first deck measured `v(inp,inn)`, which is no vector in a
`meas`, and a failed `meas` would have left its starting 0 in the figure. Fix: the difference is a
vector, and the four readings start at 1 V, which no +-3 mV ramp gives, so a failed one prints no
figure. On the schematic (`signoff sim signoff/slicer.toml slicer_offset --corner tt --schematic`)
the trip points are -1.2 mV up and +1.2 mV down, each decision leaning against the one before; the
extraction shows no such lean. Not investigated.

**The offset deck's own test.** `tests/test_slicer_offset.py` runs `bench/slicer_offset.sp` on a
stand-in comparator with a known trip point: +0.5 and -0.8 mV read within half a step, hysteresis
of ±1 mV reads in the up and down trip points and cancels in the offset, and a trip beyond the ramp
or a stuck OUT voids the run. The ramp moves 0.15 mV between decisions, not the 0.075 mV its
comment said, so each trip point is good to ±0.075 mV. A stand-in whose OUT moved within 1 ns of
the clock's rise read one decision early, since ngspice's search for the last clock rise before
OUT's edge missed a rise 0.1 ns before it; the slicer's delayed clock puts its OUT edge about 25 ns
after the rise, and the stand-in now decides 20 to 40 ns after it.

**The 40-sample offset on the drawn slicer.** `signoff sim signoff/mast-lock.toml slicer --corner tt
--samples 40 -j 3 --out build/slo` meets the row on the extraction: a 3 sigma range of -4.55 to
+4.96 mV (mean 0.20 mV, sigma 1.585 mV, samples from -3.78 to +4.11 mV), against -4.66 to +5.70 mV
(sigma 1.73 mV) on the schematic. The walk reads -1.6 uV a clock on average, within -9.2 to
+6.8 uV.

| Slicer row, 40 samples at tt | Schematic | Drawn, 30 segments a side | Drawn, 10 segments a side |
|---|---|---|---|
| CPU a sample, s | 28.5 | 257.7 to 262.7 (3 samples) | 86.3 to 109.1 |
| CPU of the run, min | 20.1 | | 65.3 |

The drawn slicer thus costs the CI run about 45 CPU-minutes more in this row, against the slicer
line of `doc/ci_budget.md` (0.50 CPU-minutes a sample, budget 0.6). `signoff run
signoff/slicer.toml` adds 109 CPU-seconds for its row at three corners. Not fixed: the budget line
and the profile belong to the next CI run.

**Mismatch reaches every drawn device.** Each sample's deck under `build/slo/spec/slicer` loads the
kit's `mos_tt_mismatch` and `res_typ_mismatch` sections, and its slicer is the extracted netlist,
line for line the same as `build/extracted/slicer.spice`: 64 devices (25 sg13_lv_pmos, 17
sg13_lv_nmos, 22 rhigh), none with mm_ok set, so the kit's subcircuits draw w, l, delvto and
factuo for every MOS and rsh, w and l for every resistor. A deck that prints each device's draw
after an operating point (`signoff sim` with `--samples 2` on a copy of the slicer configuration)
read delvto for all 42 MOS and nsmm_rsh for all 22 resistors: all 64 differ between samples 1 and
2, and the nominal run reads delvto 0 and nsmm_rsh 1 for every one.

Runs of this section: `signoff extract signoff/slicer.toml slicer`; `signoff run
signoff/slicer.toml` (SIGNOFF PASS); `signoff sim signoff/slicer.toml slicer_offset --corner C`
for the steps above; `signoff sim signoff/mast-lock.toml slicer --corner tt --samples 40 -j 3 --out
build/slo`; `signoff sim signoff/mast-lock.toml demod --corner tt --out build/dm`.

**The acceptance run stopped on the drawn slicer.** `signoff sim signoff/mast-lock.toml demod
--corner tt --out build/dm` with the slicer extracted was stopped by its 45-minute bound after
2,689 CPU-seconds, against 25.8 CPU-minutes a corner with the slicer's schematic in the CI run of
`doc/ci_budget.md`, so no bit-error figure was read. Cause not yet measured; the slicer bench points
to the 22 kit resistors and the 313 coupling capacitors of the extraction. Not fixed: either the
demod bench takes the slicer's schematic, as it takes the VCO's, or the resistors become fewer,
bent devices.

## The decision path in the core

`.ci/run` on a clean clone of 6dcf3ca simulated every bench of `signoff/mast-lock.toml` with the
bias, the slicer and the data filter extracted (the VCO on its schematic). It took 4035 s and
23,519 CPU-seconds (6.53 CPU-hours). `signoff/slicer.toml`, `signoff/data_filter.toml`,
`signoff/bias.toml` and `signoff/vco.toml` ended SIGNOFF PASS; `signoff/mast-lock.toml` ended
SIGNOFF FAIL with 23 of 25 rows met.

| Row | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| Bit errors | 0 | 0 | 0 | 0 |
| Lock time, us | 5.47 | 8.48 | 3.96 | at most 20 |
| Swing, mV | 61.3 | 80.1 | 61.0 | at least 35 |
| AVG walk, uV a clock | -86.6, missed | -97.4, missed | -78.5, missed | within ±50 |
| AVG hold time constant, us | 536 | 548 | 519 | 250 to 700 |
| Slicer offset, 3 sigma of 40 samples, mV | -5.09 to +4.26 | | | within ±10 |
| Model against transistors | no figure | | | within ±10% |
| Slicer alone, offset without mismatch, mV (`signoff/slicer.toml`) | -0.30 | -0.30 | -0.30 | within ±1 |
| Data filter alone, hold, us (`signoff/data_filter.toml`) | 535 | 548 | 518 | 250 to 700 |

**AVG walk with the drawn slicer and data filter, not fixed.** The walk nearly doubled against
the schematics (-46.8, -49.6 and -36.6 uV in the CI run of b704893). The walk is the pattern's
pull on AVG over its time constant plus the charge that reaches AVG each clock. The data filter
alone settles AVG 0.34 mV below DAT at tt, less than its schematic's 0.61 mV, and its time
constant fell 13%, which accounts for about 6 uV. The slicer bench, whose input alternates about
AVG every clock, walks +0.49 uV on average over its 40 samples, so the rest follows the decisions
of the unbalanced pattern: a kick whose sign follows the decision, through the drawn slicer's input
wiring. Not yet measured: the walk with one block extracted at a time, and the couplings of INN to
the latch's nets in the slicer's extraction.

**Model bench stopped.** The model bench's transistor deck (model_loop) stopped at 24.58 us with
"Timestep too small", trouble with node "open", the test mux's input, so model_agreement had no
figure. Not investigated.

**Costs.** The acceptance runs took 50.5, 54.8 and 51.3 CPU-minutes (32.6 to 34.3 with the
schematics) and the 40-sample slicer row 61.5 (34.3). The demod bench's bound is now 100 minutes
and the model bench's 60, since at 45 minutes the first runs with the drawn blocks stopped. Each
kit resistor is a Verilog-A device that costs about as much as a transistor, and the slicer holds
22 segments and the data filter 20. Fewer, bent segments were not tried.

## The drawn VCO in the core

The VCO is drawn a third time by `layout/vco.py`, and every bench of `signoff/mast-lock.toml`
simulates its extraction, beside the extracted bias, slicer and data filter. `signoff/vco.toml`
signs it off alone and holds both ends of the band on its extraction.

| Region, from the top | What it holds |
|---|---|
| Top rail | ntap1, ptap1 and ntap1 taps over the three parts of the row |
| Small-device row | PMOS: XMPS1 and XMSC (thick oxide), XMGL2, XMGL1, XMP1, XMP0, the enable and track inverters, XMHP; NMOS: XMHN, XMN0, XMGT, the track and enable inverters, XMKS and XMKE, the amplifier pair as D G1 G2 G2 G1 D, the phase gates, XMS2, XMS1N; PMOS: XMS1P and the phase gates |
| Channel top | the row's tracks; VGF and VGH outermost, past an empty track; T under C0's units |
| VDD rail | ntap1 taps; the unit MIM array over it: D, R1, R5, R2, R4, R3, D, C0, C0, C0, D |
| DA and EN tracks | between the rail and the mirror row |
| DA mirror row | XMUA, D, XMLB, XMLA, XMPC, XMCR1, five stage tiles (XMPS and XMPW), XMCR3, XMPB1 and XMPB2, D, then XMPZ and XMPO |
| Ring channel | the five ring links, Y, Z, OUT, and DB and VBN where they leave the row |
| Ring NMOS row | XMNEC, XMNC, the tiles' stacked XMNS, XMNW and clamp slot (XMCR2, XMCR4, XMNR), XMNB1, XMNB2, XMNY, XMNZ, XMNO |
| VBN and ENB tracks | between the row and the VSS rail |
| Tail and pair rows | upper: D TA TB TA NS0 TO TB TA TB D, then D A B B A D; lower: the mirror turned through 180 degrees, then D A B B A D |
| Lower pair row, right end | XMK, 40 um long |
| Band | XRH, XRF and XRZ (rhigh, ten segments each), then XRD (rppd, 80 segments) between shorted dummy segments, each one bent PCell turned so that both ends face the rows; CF, CR, CM, CX and CNS over them |

Each switch pair shares one vertical gate across the ring channel and one Metal1 output strap,
and each starve node is joined beside the Activ, so a ring node is its strap, its link and its
unit's tab. The stages run 1 5 2 4 3 along the row. The ports are labelled on the VDD and VSS rails
and on their tracks. XMSC and XMPS1 are the kit's thick-oxide PMOS PCell, side by side; a thin
device keeps 1.0 um of Activ from them (TGO.d), the two keep 0.7 um between them (pSD.b), and the
row keeps 1.0 um from its taps (TGO.b). CTRL, VGF and VGH have the outermost tracks of their
channels, past an empty track.

**Off-centre from C0's node.** The second draw's T carried 30.8 fF of wiring against C0's 35 fF
(P1B 12.0 fF, P1 10.5 fF), because XMS1P sat at the left of the top row, XMS1N and XMS2 in its
middle and C0's units at the right of the array. Fix: the top row reads PMOS, NMOS, PMOS, with
XMS2 and XMS1N ending the NMOS part and XMS1P starting the second PMOS part, under C0's units,
which follow the ring's units after a dummy. `signoff extract signoff/vco.toml vco` at 3728dc7
gave T 11.1 fF of wiring (VSS 4.8, P1 2.4, X 1.3, P1B 1.2, P2 0.7).

**T's couplings moved with the columns.** A change in the band (CF wider, at b44eac9) moved the
Metal3 columns, and with them the packing of channel top: T's couplings went from P1 2.4 and P1B
1.2 fF to P1 0.8 and P1B 3.5 fF. P1 and P1B swing in opposite directions while T is joined to X,
so a femtofarad more to P1B than to P1 adds 1.2 fC to C0's 23 fC a REF period: 13% more reference
current there. Fix: T has the outermost track of channel top, past the tracks of VGF and VGH,
which end far to its left, and XMS1N and XMS1P keep their gates' pads away from T. At 3e26823 T
carries 9.8 fF (VSS 5.5, P2 1.2, P1 0.8, P1B 0.1), which puts the reference current within about
1% of that at 578a4a8.

**A step when TRACK fell.** The second draw ran 7.9% slower after TRACK fell with CTRL held. VGF,
the held gate, carried 39.2 fF of wiring, 10.3 fF of it to REFD and 9.8 fF to X, so the charge
that the hold captured depended on REF's phase. A femtofarad to a rail-to-rail clock moves VGF by
about 1.8 mV on its 650 fF, which the weakly inverted XMPS1 turns into about 5% of current. Fix:
XMPS1 at the left end of the top row over CF's corner of the band, XRH, XRF and XRZ at the left
of the band, VGF and VGH on quiet tracks, the hold switches facing each other across the first
split with their VGH columns away from TRACK's and TRB's gates, and VGF and VGR on the top plates
of CF and CR, which their VDD plates shield from the band. VGF now carries 10.8 fF (its largest
switching neighbour VGR 0.7 fF) and VGH 9.0 fF. The hold deck, new, read +0.20% at tt on that draw
(`signoff sim signoff/vco.toml vco_hold --corner tt` at 3728dc7, before the row moved to
`signoff/mast-lock.toml`).

**What is left of the hold step.** On the schematic the hold deck reads +0.11% at ss, 0 C,
1.08 V, bcs, and on the extraction +0.47% there (`make crossings` at 7135b92). VGH carries
0.128 fF from TRACK and 0.056 fF from TRB, so TRACK's fall leaves about 0.08 fC on the held
node's 650 fF, where the weakly inverted XMPS1 turns 0.1 mV into about 0.3% of current. Tried:
XMHP's VGH column on its left, which took TRB's coupling to 1.4 fF beside XMPT's drain, and CF
at 1.2 pF, which halves every charge's effect but took the reference over 12 us to settle at
1.32 V with wcs passives (8.63 MHz at 8 us, 9.20 MHz at 12 us, make crossings at b44eac9), since
the amplifier charges CF through the RC sections at the start. Both were taken back; the step
stays within the row's ±0.5% at every point measured.

**The extraction's cost.** The second draw's extraction held 112 resistor segments and 1,651
coupling capacitors, 1,072 of them on the segments' joints, and the range deck took 10.4
CPU-minutes at fast_hot. With those 1,072 couplings moved to ground in a copy of the netlist, 2 us
of the deck took 56 CPU-seconds against 135, and the matrix factor time fell from 82 s to 4 s. Fix:
each resistor is one bent PCell (XRD one resistor of 80 segments, the schematic too), so the
extraction holds six resistors and 503 couplings, and the range deck takes 3.1 CPU-minutes at tt.
What is left is mostly the 161 transistors, since the extraction gives each finger its own device.

**DRC of the third draw.** `signoff run signoff/vco.toml --only drc,lvs` gave TGO.b (XMPS1's
ThickGateOx 0.04 um from the top rail's tap) and Sal.d, Sal.e, Sal.b, pSD.b and EXTB.b between XRD
and its dummy segments. A bent PCell with an odd number of bends draws its last head 0.2 um longer,
with its own SalBlock, pSD and EXTBlock, which came within 0.17 um of the next PCell's contact at
0.8 um pitch, and at 1.0 um the implants no longer merged but left 0.14 um notches. Fix: the top
row 1.0 um from its taps, and the dummy segments 1.4 um from XRD's outer segments (0.9 um of poly),
where every layer keeps its space.

**The last head of a bent resistor.** A shorter XRD drawn with 68 segments failed LVS with its SB
end alone: the PCell draws its last terminal 0.2 to 0.3 um further out than its first, by the
number of bends, and the head's via sat on the first terminal's line, 5 nm short of the last
terminal's Metal1 at 68 segments. Fix: each head's via lands on its own terminal's centre.

**The ring's wiring at the top of the band.** Each ring node carries about 4.5 fF of wiring beside
its unit MIM, so with the 2.8 um unit (12.2 fF) the extracted ring needed about 30% more current
than its schematic for the same frequency, and at slow_cold the V-to-I's input device ran out of
drain voltage at the top of the range. The core's vco bench on the extraction, `signoff sim
signoff/mast-lock.toml vco --corner C` (first window at 4.5 us):

| Change | Corner | fmax, MHz | f at VREF, MHz | Kv, MHz/V | Lock point, V | Current, uA |
|---|---|---|---|---|---|---|
| 2.8 um unit, XMTO 1.55 units, XRD 0.88 MOhm (3728dc7) | tt | 12.22 | 8.67 | 8.68 | 0.523 | 6.28 |
| | slow_cold | 9.99 | 7.48 | 7.10 | 0.614 | 5.54 |
| | fast_hot | 12.27 | 8.36 | 8.16 | 0.615 | 7.77 |
| XRD 20% shorter | tt | 12.77 | 8.67 | 10.02 | 0.534 | 6.29 |
| | slow_cold | 10.36 | 7.48 | 8.05 | 0.604 | 5.44 |
| 2.4 um unit | tt | 12.78 | 8.63 | 10.00 | 0.537 | 5.54 |
| | slow_cold | 10.65 | 7.65 | 8.37 | 0.581 | 4.73 |
| 2.4 um unit, XMTO 2.0 units | tt | 13.95 | 9.84 | 9.88 | 0.415 | 5.66 |
| | slow_cold | 11.68 | 8.76 | 8.32 | 0.448 | 4.82 |
| 2.4 um unit, XMTO 1.75 units (578a4a8, kept) | tt | 13.29 | 9.16 | 9.98 | 0.484 | 5.57 |
| | slow_cold | 11.10 | 8.13 | 8.45 | 0.524 | 4.79 |
| | fast_hot | 13.14 | 8.69 | 9.26 | 0.585 | 6.99 |

A shorter XRD raised Kv by half the change at slow_cold, since there the ring, not XRD, limits the
gain. The 2.4 um unit (9.0 fF) takes the ring back to about its schematic's capacitance with the
wiring, so it needs less current and leaves the input device its drain voltage; C0, three such
units, follows. XMTO at 1.75 units then puts the kept design where the schematic's was (lock
points 0.483, 0.538 and 0.550 V in the CI run of b704893), with Kv near 10 MHz/V.

**VREF's recovery after the VCO's enable.** At ss and 0 C VREF dips by about 6 mV when the VCO is
enabled and recovers with a time constant near 3 us, and the reference current follows it. Held at
VREF, the VCO read 7.59 MHz at 4.5 us, 7.97 MHz at 6 us and 8.13 MHz at 10 us (hold deck at
slow_cold, 578a4a8), so the vco and range decks read the bottom of the range about 4% low there,
and the hold deck's check refused its window of 8 to 10 us (0.25% apart). Fix: the vco and range
decks open their first window at 7 us, and the hold deck drops TRACK at 12 us.

**Where the drawn VCO stands.** At 3e26823, with every drawn block extracted, the core's vco bench
gives 4.27 to 13.45, 3.99 to 11.21 and 4.28 to 13.32 MHz at tt, slow_cold and fast_hot, Kv 10.0,
8.56 and 9.30 MHz/V at lock points of 0.470, 0.510 and 0.569 V; the loop bench 55.2, 54.3 and
52.2 deg; the hold deck +0.25, +0.44 and +0.27% (`signoff sim signoff/mast-lock.toml BENCH --corner
C`). The acceptance decks that signoff wrote there, run by `ngspice -b`, give no bit error, lock
in 6.22, 10.61 and 4.21 us, a swing of 66.4, 83.7 and 68.5 mV, and an AVG walk of -101.3, -124.6
and -111.4 uV a clock, which misses its ±50 uV; with the VCO on its schematic the walk was -86.6,
-97.4 and -78.5 (6dcf3ca), and the swing is larger too (61.3, 80.1 and 61.0 mV on the VCO's
schematic, b704893).

## CI cost with the drawn VCO

**CI ran out of time.** With the drawn VCO's layout key in `signoff/mast-lock.toml` (3e26823), CI
did not finish within its 7200 s. The machine had slowed as well: one slicer sample took 229 s of
CPU, alone on an idle machine, against 92 s in the run of 6dcf3ca with the same decks, so every
bench costs about 2.5 times what `doc/ci_budget.md` lists for that run.

**Where the acceptance run's time goes.** The first 12 us of the tt acceptance deck that signoff
wrote at 3e26823, run by `ngspice -b` alone:

| Core | CPU | Iterations | Accepted points | Rejected points | Load | Factor |
|---|---|---|---|---|---|---|
| drawn VCO extracted | 1778 s | 213,404 | 40,054 | 18,430 | 1108 s | 522 s |
| VCO on its schematic | 1391 s | 207,087 | 38,776 | 17,027 | 840 s | 437 s |

The drawn VCO adds 28% a run, almost all of it in each Newton iteration (8.3 against 6.7 ms). Magic
extracts each finger as a transistor, so the drawn VCO holds 161 transistors against the schematic's
81 instances; merged, parallel fingers would leave 84 in the VCO and 262 in the core's extracted
blocks against 360. A resistor segment is cheap beside them (1.5 against 9.5 us an evaluation).
SPARSE's factor takes 29% of the time, though the matrix is small (2,014 equations in the core); at
1 TOhm on every node SPARSE factors the same deck ten times faster (below), so the tiny pivots of
the 100 TOhm shunt at nearly floating nodes, more than the extracted couplings, make it slow. The
whole acceptance decks took 140, 150 and 142 CPU-minutes at tt, slow_cold and fast_hot, each over
CI's limit alone.

**Fix: KLU where the factor dominates.** With `.option klu`, on decks that signoff wrote at 3e26823,
run by `ngspice -b`:

| Deck | Corner | SPARSE | KLU | Figures |
|---|---|---|---|---|
| slicer, one sample | tt | 203 s | 82 s | offset -0.6509 and -0.6506 mV, walk +0.282 and +0.285 uV |
| model_hold | tt, slow_cold, fast_hot | 606, 450, 520 s | 181, 203, 205 s | equal to four digits |
| vco, first 3 us | tt | 65 s | 59 s | |

The VCO's own decks spend their time loading transistors and gain little, so only the acceptance,
slicer and model_hold decks say `.option klu`. The slicer's 40 mismatch samples all converge with it
(`signoff sim signoff/mast-lock.toml slicer --samples 40` at 03b7408): 3 sigma from -4.98 to +4.19
mV.

**The acceptance deck needs 1 TOhm with KLU, and that moves its figures.** The cosimulation's
outputs are low at the operating point, so TRACK was low there (the logic's reset holds it high
from the first instant on), and the VCO's held reference and AVG were joined to nothing.
With KLU at 100 or 10 TOhm on every node the operating point then fails ("singular matrix", gmin and
source stepping do not rescue it); with TRACK_L driven high instead of by the logic it converges,
and so does the deck at 1 TOhm. Anchoring only VGF and VGH with `.ic` did not. So the acceptance
deck has `rshunt=1e12`, and that 1 TOhm drains the held reference once TRACK falls. Against the same
decks at 100 TOhm on SPARSE (3e26823), in the CI run of 8773026 VCTRL falls 0.1 to 0.2 mV a us after
TRACK falls at tt and fast_hot where it held flat within 0.05 mV, about 5 mV over the pattern:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Lock, 100 TOhm and 1 TOhm | 6.22, 7.59 us | 10.61, 11.73 us | 4.21, 4.58 us |
| TRACK falls | 8.59, 9.84 us | 12.61, 13.74 us | 6.58, 6.83 us |
| Swing | 66.4, 67.8 mV | 83.7, 84.6 mV | 68.5, 70.5 mV |
| AVG walk | -101.3, -148.8 uV | -124.6, -151.9 uV | -111.4, -184.6 uV |

The shunt, not the solver, moves them: the first 17 us of the tt deck at 1 TOhm on SPARSE give LOCK
rising 8.84 us and TRACK falling 9.84 us after EN, and VCTRL within 0.03 mV of the KLU run, against
7.59 and 8.59 us at 100 TOhm. At 1 TOhm SPARSE also factors in 0.26 ms against 2.5 ms at 100 TOhm
(1125 s for those 17 us), so most of the acceptance run's saving comes from the shunt. No row
changes its verdict: the walk is missed either way and the others hold with room, but the acceptance
figures are those of a leakier circuit until KLU converges at 100 TOhm. The fix is to give the
floating nodes their operating point without a shunt; it stays open in `signoff/pending` as
`acceptance_shunt`.

**Looser time steps stop the acceptance deck.** reltol 1e-3 stopped it with "timestep too small" at
9.65 us (tt) and 14.58 us (fast_hot), and trtol 7 in place of the 1 that ngspice sets for decks with
XSPICE devices (`set xtrtol=7`, half the points) at 12.22 us, each cause unrecorded.

**CI starts fewer processes beside the acceptance runs.** `.ci/run` runs the four drawn blocks'
configurations one after another on one core at the lowest priority, beside
`signoff/mast-lock.toml`. With KLU and this schedule, `.ci/run` on a clean clone of 8773026 finished
in 5985 s and 10.98 CPU-hours on this machine, within CI's 7200 s (`doc/ci_budget.md`).

## LOCK before the VCO runs

**LOCK and TRACK before the ring's first edge.** With the IF switched on at EN and TRACK high at
the operating point, as in a chip held disabled, LOCK rose and TRACK fell before the VCO ran, and
TRACK held the VCO's unsettled reference and AVG. Causes: the PFD's width flop samples the ramp
only as a pulse ends, so while FB stands still WIDE stays low and every REF cycle counts as quiet;
and the ring waits for the held copy of the reference current, which the switched-capacitor
reference builds only from REF's first edge. The acceptance deck had hidden both, as its IF ran
from t = 0 and TRACK started low at the operating point. Fix: WIDE = wd_q' + ramp, so a pulse that
has not ended raises WIDE once its ramp passes mid-rail; and XMKS with its switch XMKE (gate ENB)
sink about 190 nA from X while EN is low, so the reference loop holds VG and VGF near their running
level and the ring starts 0.37 to 1.24 us after EN (`.ci/run` on a clean clone of edf1cca). The loop model's PFD raises WIDE at a
second edge inside one pulse to match. The figures are in the datasheet; the runs of each attempt
are in the commit messages of edf1cca and 7dd1d1a.
