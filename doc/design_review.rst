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
     - Not built yet: the logic bench around the model (listed in ``signoff/pending``).
   * - 8
     - Count mode clocked on REF aliased the VCO (10 MHz and 6 MHz both read 128).
     - serious
     - A VCO-clocked counter gated by a synchronised 512-period REF window.
     - Not built yet: count mode, its logic bench and its count bench (listed).
   * - 9
     - The V-to-I lost about 0.5 V of control range at the slow corner, so the VCO could not span 6
       to 10 MHz.
     - serious
     - The V-to-I is degenerated about VDD/2 so the whole range tunes; Kv window 8.2 to 13 MHz/V.
     - ``vco`` bench at every corner; the extracted VCO is not built yet (listed).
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
       fail it. The case in the logic bench around the model comes with that bench (listed).
   * - 3
     - Count mode did not say when a count starts, when it is valid, or which CKS edge gives the MSB.
     - serious
     - One window per entry to mode 10, its result held until exit, a stated wait before reading,
       and the first CKS edge gives the MSB with no edge spent on reset release.
     - Not built yet: count mode (listed with this rule).
