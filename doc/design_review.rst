Design review
=============

The plan was reviewed before design by readers who had only the specification and the plan, and who
worked concrete failing cases through it. Each case below was fixed in the plan or in the design. The
last column names the test or run that covers it, and says so plainly where that test is still to come.

Architecture review
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A lock time taken from the last off-frequency period read under 20 us for a loop that never
       locked, and single periods moved 1% on each proportional spike.
     - serious
     - lock_us is the start of the last stretch in which the 8-period average stays within 1% until
       21 us, and is not printed without a 2 us stretch.
     - ``tests/test_measure.py``: locking, never-locking, late-locking and last-stretch waveforms.
   * - 2
     - A tri-state PFD output left the resistor's capacitance floating; its charge on release
       equalled a 45 ns pulse and made a limit cycle near lock.
     - serious
     - The PFD drives both resistors rail to rail and is never open.
     - ``loop`` bench: Kf swept down to 0.25 ns offsets at every corner.
   * - 3
     - With an open PFD output the OTA's feedback factor went to 1 and R1's capacitance put a pole
       near 5 MHz, leaving 27 to 41 degrees of OTA phase margin.
     - serious
     - Driven PFD outputs, R1 in rhigh, C = 6 pF.
     - ``ota`` bench: double-injection loop gain inside the network with the real resistors, every
       corner.
   * - 4
     - power_uw left out the logic, which alone could reach 4 to 20 uW.
     - serious
     - power_uw adds OpenSTA's report_power of the synthesised logic at the run's activity.
     - ``demod`` bench prints transistor_uw, logic_uw and power_uw.
   * - 5
     - Nothing held INN while disabled, so C started from leakage and VCTRL jumped at enable.
     - serious
     - INN is held at VREF and the OTA output at VSS while EN is low.
     - ``demod`` bench: own row vctrl_at_enable, VCTRL at most 0.15 V one REF period after EN.
   * - 6
     - TRACK fell 6 us after lock, so the slow corner put it into the first data bit.
     - serious
     - LOCK after 16 quiet cycles, TRACK 8 cycles later, fn raised to 250 kHz.
     - ``demod`` bench: own row track_time, track_us at most 15 us at every corner.
   * - 7
     - LOCK fell only after 64 WIDE cycles and TRACK re-armed only at EN, so AVG stayed wrong for
       about 31 bits after a test mode or an IF gap.
     - serious
     - LOCK falls on a count mismatch or a stopped REF, TRACK re-arms when LOCK falls or the mode
       returns to normal.
     - ``logic`` bench around the loop model: an IF gap, an IF step and every mode change, with
       LOCK and TRACK checked (row logic_failures).
   * - 8
     - Count mode clocked on REF aliased the VCO (10 MHz and 6 MHz both read 128).
     - serious
     - A VCO-clocked counter gated by a synchronised 512-period REF window.
     - ``logic`` bench: count reads at 0.25, 0.60 and 0.90 V of ATEST against the model's VCO;
       ``count`` bench on transistors with the extracted VCO at every corner.
   * - 9
     - The V-to-I lost about 0.5 V of control range at the slow corner, so the VCO could not span 6
       to 10 MHz.
     - serious
     - The V-to-I is degenerated about VDD/2 so the whole range tunes; Kv window 8.2 to 13 MHz/V.
     - ``vco`` bench at every corner, on the extracted layout in both configurations.
   * - 10
     - The test mux and the data filter load VCTRL inside the loop and were left out of F(jw).
     - minor
     - Mux at most 20 kOhm, filter resistance at least ten times that, both in the F(jw) bench.
     - ``loop`` bench includes both; ``filter`` bench prints the mux resistance.
   * - 11
     - A 40-minute CI target contradicted the 30 minutes of the specification.
     - minor
     - CI target 30 minutes.
     - ``.ci/run`` prints its own run time.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With a 50 us hold, AVG drifts onto the tone during a run of equal bits: after sixteen ones
       DAT - AVG is 6 mV, under the slicer's offset.
     - serious
     - The hold time constant of AVG is at least 250 us at every corner.
     - ``filter`` bench: own row filter_hold, hold_tau_us at least 250 us at every corner. AVG and a
       slicer offset of 10 mV in the model's PRBS count come with the model (listed).
   * - 2
     - A pass through a test mode on the way between two normal codes re-armed TRACK while LOCK,
       which never fell, could not rise again, so TRACK stayed high for ever.
     - serious
     - A test mode clears LOCK and its quiet count, so LOCK is earned again and TRACK falls 8 cycles
       after it.
     - ``tests/test_ctrl.py``: a pass through 01 between 00 and 11 clears LOCK and re-arms TRACK,
       and both are earned again; the planted ``tests/faults/ctrl_mode_keeps_lock.patch`` must
       fail it. The ``logic`` bench runs the passes 00 to 01 to 11 and 11 to 01 to 00 around the
       loop model.
   * - 3
     - Count mode did not say when a count starts, when it is valid, or which CKS edge gives the MSB.
     - serious
     - One window per entry to mode 10, its result held until exit, a stated wait before reading,
       and the first CKS edge gives the MSB with no edge spent on reset release.
     - ``logic`` bench: a count read from enable and one from normal mode, the first CKS edge giving
       the MSB; the planted ``tests/faults/ctrl_lsb_first.patch`` fails it.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The held reference AVG walked with every slicer clock, 1.3 mV a clock at fast_hot, so the
       ones lost their 20 mV margin after about fifteen bits, and the hold's time constant spanned
       1.5 ms to 609 ms, so a long record settled AVG far off the tones' midpoint.
     - serious
     - The walk was gate tunnelling of the kickback dummy on AVG. A static preamplifier now isolates
       AVG and DAT from the latch, and the hold is an 8 fF share capacitor switched by CKS, so its
       time constant is a capacitor ratio near 610 us.
     - Own rows ``avg_walk`` (``demod``, within ±50 uV a clock at every corner) and
       ``filter_hold_max`` (``filter``, at most 700 us at every corner) beside ``filter_hold``; the
       ``slicer`` bench prints ``walk_uv`` with an alternating input in its 40-sample run;
       ``tests/test_measure.py``, ``tests/test_filter.py`` and ``tests/test_slicer.py``.
   * - 2
     - The logic power was taken from a VCD of the RTL, so OpenSTA annotated 12 pins and every
       other pin took the default activity.
     - medium
     - The benches cosimulate the synthesised netlist on the kit's cell models, and the demod
       post-processing fails when fewer than 90% of the netlist's pins are annotated.
     - ``tests/test_power.py``; ``demod`` prints ``logic_annotated`` (1.0 at tt).
   * - 3
     - The vco, startup, slicer and filter benches measured in long nutmeg loops with no tests, so an
       edge counted on the wrong side or a stale ``meas`` would pass unseen.
     - medium
     - The vco bench's range, Kv and lock point, the slicer's offset and walk, and the filter's hold
       fit moved into ``mastlock/vco.py``, ``mastlock/slicer.py`` and ``mastlock/filter.py``. The
       startup bench is not touched and still measures in nutmeg.
     - ``tests/test_vco.py``, ``tests/test_slicer.py``, ``tests/test_filter.py``.
   * - 4
     - A short pulse of the slicer's output at a clock edge might reach DATA.
     - minor
     - None needed: the demod post-processing prints the shortest DATA pulse after the preamble.
     - ``demod``: ``data_shortest_pulse_us`` 5.0 us at tt, one bit.
   * - 5
     - Once the VCO simulates extracted, a fault planted in its schematic moves no figure.
     - serious
     - Circuit faults sit in blocks that stay schematic: R2 of the PI network at a tenth of its
       length, and the OTA's Miller capacitor at a tenth of its value.
     - ``[[fault]]`` entries in ``signoff/mast-lock.toml``, failing ``phase_margin`` and
       ``ota_phase_margin``.
   * - 6
     - A layout fault does nothing while the faulted copy keeps the GDS drawn before it.
     - serious
     - The layout fault's entry rebuilds the GDS with ``make layout``, and removes the only link
       from one ring stage's output to the next stage's input.
     - ``[[fault]]`` in ``signoff/vco.toml``, failing ``lvs``.

Review of the changed data filter, slicer and VCO
-------------------------------------------------

The changes to the data filter (a CKS port and the switched hold), the slicer (an IBIAS port and the
preamplifier), the VCO's starve ratio and the gate-level logic in the benches were read by a reviewer
with no part in them, who had only the specification and the changed plan and worked by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - By hand, the preamplifier's PMOS pair and 100 nA tail leave an input range up to about 0.47 V
       at ss, 1.08 V and 0 C, below a lock point estimated at 0.7 to 0.85 V.
     - serious
     - None needed: the extracted lock point at slow_cold is 0.56 V, and simulation gives the
       preamplifier a gain of 4.1 at 0.64 V of common mode at slow_cold.
     - ``demod`` at slow_cold (bit errors and avg_walk), ``vco`` extracted (vlock_v).
   * - 2
     - The hold's own averaging moves AVG by (DAT - AVG)/151 a clock, 116 to 245 uV, more than the
       ±50 uV of the walk row.
     - medium
     - None: the row takes the change over the acceptance pattern's seven clocks, in which the
       hold's averaging leaves one bit unbalanced, about 35 uV a clock.
     - ``demod``: avg_walk_uv at every corner.
   * - 3
     - At the limits (35 mV of swing, a 10 mV offset, 80 kHz of residual error when TRACK falls and a
       250 us hold) the fifteenth of fifteen equal bits has -1.7 mV of margin.
     - medium
     - The hold is designed near 610 us at every corner, where the same case keeps +0.8 mV, and the
       measured swing is well above 35 mV. The long-record margin is the model's PRBS count with a
       ±10 mV slicer offset, which comes with the model.
     - ``filter`` rows; the model's PRBS record (listed in ``signoff/pending``).
   * - 4
     - The hold formula with the 8 fF MIM alone gives 755 us, over the 700 us row.
     - minor
     - The effective share capacitance includes about 2 fF of switch junctions and wire; the design
       notes say so.
     - ``filter`` rows filter_hold and filter_hold_max at every corner.
   * - 5
     - Raising the ring current by 1.5 raises Kv by about 1.5 from the drawn ring's value and cuts
       the swing in proportion, with fn and damping up by 1.22.
     - medium
     - None beyond the runs: Kv at the lock point is 13.8 to 14.9 MHz/V extracted, about the first
       cut's 13.5, so the swing and phase margin stay near the first cut's.
     - ``demod`` swing and ``loop`` phase margin at every corner with the VCO extracted.
   * - 6
     - The logic's loads across the d_cosim bridges and its clock tree are not in the power estimate,
       so it reads low.
     - minor
     - The estimate is labelled an estimate. The clock tree's share comes with the logic's clock
       gating.
     - ``demod``: logic_uw.

Review of the plan for count mode, loss of lock and the logic's power
---------------------------------------------------------------------

The plan for the corners, the layout, the model and the logic was read by a reviewer with no part
in it. The cases below are those it found in count mode, the loss-of-lock check and the logic, each
with what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Two 64 us count windows in one run of the whole core would take about an hour of CPU a corner.
     - serious
     - The count bench holds only what count mode uses (bias, mux, extracted VCO, PFD as FB's load,
       logic and buffers), sets TM 10 from enable and reads one window with a 10 MHz CKS.
     - ``count`` bench, every corner, about 9 minutes of CPU at tt.
   * - 2
     - A test-mode pass that slips fewer than 4 cycles leaves LOCK high, so TRACK re-armed on the
       return could never fall.
     - serious
     - A test mode clears LOCK straight from the pins, so it is earned again.
     - ``logic`` bench: passes through 01 between two normal codes; ``tests/test_ctrl.py``.
   * - 3
     - A planted window one period short hides inside the count's own ±1.
     - serious
     - The planted logic fault shifts the code out LSB first.
     - ``[[fault]]`` ctrl_lsb_first, failing logic_failures.
   * - 5
     - The loss-of-lock check must run while locked, so about 20 flip-flops at 8 MHz would break a
       2 uW logic budget.
     - serious
     - Logic budget 3 uW. Every REF and VCO domain sits behind the kit's clock gate, and the check
       runs once every 16 CKS rises.
     - ``demod``: logic_uw 2.82 uW at tt with the clock tree's share; ``logic`` bench prints the
       same estimate from its own run.
   * - 7
     - A mismatch window counted from reset contains the acquisition, so LOCK falls right after it
       first rises.
     - medium
     - The first check starts when the CKS domain sees LOCK high.
     - Own row ``lock_holds``: demod lock_drops 0 at every corner.
   * - 8
     - The logic power left out the clock tree.
     - minor
     - One kit buffer for every eight flip-flops on a clock net, at that net's activity.
     - ``demod``: clock_tree_uw; ``tests/test_power.py``.

Review of the changed logic
---------------------------

The loss-of-lock check moved from REF to a schedule on CKS, its stopped-REF test became a time-out
in CKS periods, and count mode and the clock gating took their final form. A reviewer with no part
in the change read only the specification and the changed plan and worked cases by hand. Each
finding was then checked against ``rtl/ctrl.sv``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - A loss flagged on CKS could stay set for good if the REF domain earned LOCK again within one
       CKS period, before the CKS domain saw it low.
     - serious
     - None needed: the REF domain holds LOCK clear for as long as its synchronised copy of the
       loss flag is high, and the flag clears only once the CKS domain has seen LOCK low, a
       four-phase handshake.
     - ``logic`` bench: loss by an IF gap and by an IF step, LOCK earned again and TRACK falling.
   * - 2
     - With REF taken as a fixed reference, a run of equal bits at an offset IF reads a count 4 off
       and drops LOCK mid-packet.
     - medium
     - None needed: REF is the limited IF itself, so the VCO follows REF through the data and the two
       counts differ by the loop's phase error alone.
     - ``demod``: lock_drops 0 over the pattern at every corner; ``logic`` bench data case.
   * - 3
     - With TM 10 from enable, a CKS-domain reset released on CKS would use up the first two shift
       edges and read a code four times low.
     - serious
     - None needed: the bit index is held in reset by the REF-domain ready level, released at REF
       count 540, about 68 us, and its clock gate opens on the count-mode level, so no CKS edge is
       spent.
     - ``logic`` bench: a count read from enable; ``count`` bench reads from enable at every corner.
   * - 4
     - A gated domain cannot wake itself if its gate's enable comes from its own flip-flops.
     - medium
     - None needed: the enables of the REF and VCO gates come from the pins and from other domains,
       and change only while the flip-flops behind them hold their state.
     - ``logic`` bench: every mode change after TRACK has fallen.
   * - 5
     - A WIDE that is a short pulse could fall between REF samples, so LOCK would rise off frequency.
     - medium
     - None needed: WIDE is a level held for the REF cycle in which a pulse was long.
     - ``demod``: lock_us and bit errors at every corner, with LOCK from the transistor PFD.
   * - 6
     - The plan said DATA is low after the twelfth edge, which would clear the LSB.
     - minor
     - Wording: DATA returns low on the thirteenth rising edge, so the LSB is read on the twelfth
       edge's falling edge.
     - ``logic`` bench count reads; ``tests/test_kv.py``.
   * - 7
     - TM 11 was not defined, and a pin skew passes through 00 or 11 between 01 and 10.
     - minor
     - None needed: 11 is normal, as in the modes table, and a skew shorter than the 16 REF cycles
       that LOCK needs changes nothing.
     - ``logic`` bench: all twelve mode changes.

The reviewer also confirmed the detection time of 22 CKS periods, the 400 kHz limit on CKS in
normal mode, the count window's timing against the 70 us wait, and the counter sizes.

Review of the last release
--------------------------

The release signed off at 886c69c was read again against the specification's ranges and its CI
limits, with runs on a clean clone. Cases 1 to 5 are that reading's findings. Cases 6 to 10 are the
review of the second-phase plan, which fixed the plan before this work began.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The drawn VCO fails inside the specified range. At ff, 70 C and 1.08 V with bcs passives it
       gives 6.46 MHz at 0.15 V against at most 6 MHz, runs at 14.6 MHz at VREF, locks at 0.20 V
       with Kv at 29 MHz/V, and leaves a loop phase margin of 27.3 deg and a control swing of
       19.7 mV, with the eight bits still right.
     - serious
     - Recorded with its runs in ``doc/crossings.md`` and in the crossing rows of
       ``signoff/pending``. The VCO is re-centred, with I0 from a source that tracks the ring's
       capacitor, drawn again, and the crossings rerun from its extraction.
     - ``make crossings`` on the re-centred VCO's schematic with the bias extracted (commit
       8bee023): at ``fast_hot_vmin`` 4.77 to 14.12 MHz, Kv 12.5 MHz/V at 0.419 V, a loop phase
       margin of 50.2 deg, 0 bit errors and a 49.3 mV swing. With the drawn VCO extracted in the
       core (3e26823) the same point gives 4.75 to 13.30 MHz, Kv 11.4 MHz/V at 0.440 V and
       51.0 deg; its acceptance run was not repeated there.
   * - 2
     - The PRBS record was made from a commit with uncommitted changes, so it could not be
       reproduced.
     - medium
     - ``make prbs`` and ``make lockin`` were run again from a commit of this release, which the
       records name.
     - ``doc/prbs.md`` and ``doc/lockin.md``, with the commit that made them.
   * - 3
     - The power had no breakdown by block, so the power work that follows had nothing to aim at.
     - medium
     - The acceptance run prints each block's supply current from 16 to 20 us after EN, through one
       supply source a block inside the core, and fails when the blocks' sum is more than 1% from
       the transistors' total.
     - ``demod`` at every corner; ``tests/test_power.py``: a table whose blocks add up, one 2% off
       and one with a block missing, both of which must fail.
   * - 4
     - The README said a run ends SIGNOFF OPEN while items stand in ``signoff/pending``, and also
       that both configurations ended SIGNOFF PASS with rows pending.
     - minor
     - The README says that only keys of the form NAME:CHECK change the verdict, and that every row
       of ``signoff/pending`` is under the project's own keys, which CI prints and which gate
       nothing.
     - Wording; no test applies. CI prints the list and each configuration's verdict.
   * - 5
     - ``mastlock/`` mixed the design-time sizing scripts with what the benches, the records and the
       tester run.
     - minor
     - The sizing scripts moved to ``sizing/``, run by ``make sizing`` and never by CI; the bench's
       ngspice runner moved to ``mastlock/spice.py``.
     - ``tests/test_folders.py``: every sizing script imports, none is left in ``mastlock/`` and no
       module of ``mastlock/`` imports ``sizing``.
   * - 6
     - With the V-to-I on VREF and I0 from the PTAT beta multiplier, I0·RD grows as T while the lock
       point's need grows as RD·C·VDD, so the lock point moves -0.30 V at fast_hot_vmin and +0.31 V
       at slow_cold_vmax and a range row fails at each.
     - serious
     - I0 from a source that tracks the ring's capacitor; the lock point follows from the range
       targets and the slicer's shown input range.
     - ``vco`` at the seven points (``signoff/mast-lock.toml`` and ``make crossings``): the lock
       point lies between 0.42 and 0.57 V, and ``make slicer-lock-points`` shows the slicer
       deciding at 0.40 and 0.60 V at every point.
   * - 7
     - A Kv window up to 15.5 MHz/V puts the crossover near 1 MHz and the margin at 44.6 deg at
       fast_hot, and a regulated ring whose Kv no longer falls as 1/VDD raises Kf·Kv by 22% over the
       supply.
     - serious
     - The crossover is bounded: Kv at most about 12 MHz/V at 1.32 V and 14.7 MHz/V at 1.08 V, and
       Kv keeps falling as 1/VDD.
     - ``loop`` at the three corners in the CI run of b704893 and at the crossings in ``make
       crossings``: Kv at most 12.5 MHz/V at 1.08 V and 10.2 MHz/V at 1.32 V, margins 49.7 to
       57.9 deg (``doc/crossings.md``), all on the VCO's schematic.
   * - 8
     - A CI budget that summed to 153 CPU-minutes before the drawn blocks' own configurations and
       the benches left out of it needs over 90 minutes on two cores.
     - serious
     - Every bench has a budget from its own measured profile in ``doc/ci_budget.md``, and the run
       totals at most 3 CPU-hours.
     - ``.ci/run`` prints its wall time and the CPU time of everything it started;
       ``python3 -m mastlock.budget`` tabulates each bench's CPU, Newton iterations a point and
       rejected points from the run's own logs; ``tests/test_budget.py``. The CI run of b704893
       took 5.03 CPU-hours, so the 3 CPU-hour total is missed and stays open as ``ci_time``.
   * - 9
     - Judging ``pi_r2_short`` on a model row as well as on the phase margin would rerun every model
       block deck at three corners on top of the other faults.
     - serious
     - The model-figure entry replaces the phase-margin entry, and the block decks of the per-corner
       model bench run side by side.
     - signoff's faults check in CI: ``pi_r2_short`` must fail ``spec:model_prbs``; its cost is in
       ``doc/ci_budget.md``.
   * - 10
     - The plan said R2 at a tenth makes the loop slip cycles, but the phase error stays under
       2.8 rad.
     - minor
     - The mechanism is intersymbol interference, recorded with the model's measured levels in
       ``doc/design_notes.md``.
     - The ``model_params`` bench under the fault, at the three corners (``signoff sim`` on a
       patched copy), whose figures the design note gives.

Review of the re-centred VCO
----------------------------

The new VCO (a switched-capacitor reference current, MIM-loaded stages, VREF and REF as ports) was
read by a reviewer with no part in it, who had only the specification and the changed plan and
worked cases by hand and with a behavioural model of the loop.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - REF is the limiter's copy of the IF, so the reference current C0·VREF·f_REF follows the
       ±300 kHz data within a bit. The VCO then runs at a·f_REF + Kv·(VCTRL - VREF), and the swing
       shrinks to (1 - a)·600 kHz/Kv: -4.2 mV at tt, where 35 mV is needed, with the sign of the data
       depending on the corner.
     - serious
     - The reference tracks only while TRACK is high, on the preamble's carrier. When TRACK falls
       the copy's gate is held on a 600 fF MIM through a complementary switch; the copy is a
       thick-oxide device, which leaks nothing from its gate.
     - ``demod`` at every corner (swing and bit errors), and at the two supply crossings in
       ``make crossings``.
   * - 2
     - With REF absent the reference current is zero and the ring stops, so count mode and the
       open-loop mode need the IF present.
     - medium
     - Kept: REF is needed for the count window anyway, and the datasheet's tester procedure applies
       the 8 MHz IF in every mode. After TRACK falls the held current does not depend on REF.
     - ``count`` at every corner runs with the bench's 8 MHz clock on REF.
   * - 3
     - The plan's own table gives 10.90 MHz at VDD - 0.15 V at ss, 1.08 V and wcs, under its 11 MHz
       target, and extraction loads the ring further.
     - medium
     - The floor source went from 1.4 to 1.55 units, about 8% more current at every level; the
       extracted figure is judged by ``signoff/vco.toml``.
     - ``vco`` at every corner and crossing, and ``signoff run signoff/vco.toml`` extracted.
   * - 4
     - The pulling of the ring towards REF had been checked again only at tt.
     - medium
     - The low-pass into the copy's gate and the hold; every point is rerun, and the vco bench
       fails when the tuning curve does not rise step by step.
     - ``vco`` at the seven points.
   * - 5
     - The reference loop's stability was not shown, and the margin falls to 36 deg if XMSC's gm
       drops to 2.5 uS.
     - medium
     - XMSC is a thick-oxide device at W/L 8 in weak inversion; a 10 nA sink keeps it on from the
       operating point.
     - ``vco_reference`` at every corner: REF steps by 5% and the row holds the overshoot of VG's
       per-period mean at 25% or less (15.4%, 12.9% and 18.9% at tt, slow_cold and fast_hot in the CI runs of 66d8f64 and b704893).
   * - 6
     - The plan said both that I_SC follows VDD and that it follows VREF, and gave 180 to 200 nA
       where 36 fF, 0.6 V and 8 MHz give 173 nA.
     - minor
     - The text says VREF, and the measured current is given with its run.
     - Wording.
   * - 7
     - The benches that change and their CPU time were not listed.
     - minor
     - The vco, loop, model and count decks drive REF with real edges and wait 2.5 to 3 us for the
       reference; their CPU is in ``doc/ci_budget.md``.
     - The CI run's budget table.
   * - 8
     - Drawn VCO: 31 fF on C0's node, clocks on the held gate; 6.5 MHz at 0.15 V, -7.9% hold step.
     - serious
     - Switches under C0, held nodes shielded, 2.4 um units; the core simulates the extraction.
     - ``vco``, ``vco_hold``, ``loop``, ``demod``; crossings.
   * - 9
     - IF on at EN: LOCK and TRACK came before the VCO ran.
     - serious
     - WIDE also rises on an unended pulse; reference preset while EN is low.
     - ``demod``, IF at EN (``lock_flag_lag``); ``pfd``, FB or REF stopped.
