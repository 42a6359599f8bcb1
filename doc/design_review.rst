Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding
below was worked as a concrete failing case, and the plan was fixed. The last column names
the test or run that covers the fix, or says plainly that nothing covers it yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One 10 pF cap_cmim needs about 6,660 um2, above the 5,625 um2 that rule MIM.g allows
       for one MIM device.
     - fatal
     - Each integration capacitor is two 5 pF units (57.7 x 57.7 um) in parallel.
     - The schematic uses two units in every channel. DRC of the drawn core is not run yet,
       because the core is not drawn (signoff/pending, drawn_core).
   * - R2
     - The dark run never crosses the recovery window below 125 C, so a measure of it keeps
       an old value, and the default abstol of 1 pA exceeds the dark current.
     - fatal
     - The dark slope is taken over the window where the dark run crosses it, else by a
       linear fit over the span of the 100 pA window. The bench prints which. A lit run that
       misses its window is an error. The recovery deck sets abstol to 1e-15.
     - Bench recovery at every corner. Unit tests in tests/test_recovery.py: a trace with a
       known answer, a bright dark run taken over its own window, a run that never crosses
       (must fail), missing and garbled traces (must fail).
   * - R3
     - pd raised during WAKE with the clock then stopped leaves every bias on. A change of
       sel at the last RESET count gives the new channel one clock of reset.
     - serious
     - pd resets the state registers asynchronously and reaches the pd level shifter
       through a kit gate that ORs it with the OFF state. sel is loaded on leaving OFF, on
       entry to RESET and at every restart of the count, and a change during WAKE or RESET
       restarts the count.
     - Bench logic (pd in each state with the clock stopped, sel changed at each RESET
       count, sel changed during OFF). Bench supply enters power-down from WAKE with the
       clock stopped.
   * - R4
     - A coupling of about 12.7 fF between integration nodes uses the whole 1% crosstalk
       budget, and an interdigitated row would put about 12 fF there.
     - serious
     - Channels are not interdigitated, node wiring is shielded, and the budget is 4 fF
       between nodes.
     - The schematic carries 4 fF between adjacent nodes as a wire-load estimate, and bench
       crosstalk runs at every corner. The extracted core is not there yet
       (signoff/pending, drawn_core).
   * - R5
     - At ss or sf, -40 C, avdd 3.6 V and dvdd 1.08 V a level shifter sized at the locked
       corners can stick.
     - serious
     - The cross-coupled PMOS has a current-limiting PMOS (0.5/4 um) in series. It still
       flips with a limiter ten times as wide (hand runs at ss and sf, -40 C, 3.6 V, 1.08 V,
       not kept).
     - ``make crossings`` (outside CI) runs bench ls at ss, sf and fs at -40 C, 3.6 V and
       1.08 V, and at ss and sf at 125 C. Every crossing flips.
   * - R6
     - At the 24 dB floor a 400 us run misses 0.7 V at 1 nA, and the sequencer as
       transistors costs 1 to 3 s a clock.
     - serious
     - Bench function integrates 650 us and stops the clock during INTEGRATE. The sequencer
       in the whole-circuit benches runs in d_cosim behind kit buffers.
     - Bench function at every corner. The timed run of the transistor sequencer is in
       doc/failures.rst.
   * - R7
     - The crosstalk budget was a factor of 1000 too small, and the 125 C leakage of an off
       select device was understated.
     - moderate
     - Budget restated. The select device is W/L = 10.
     - Bench crosstalk at every corner prints the current of the off select device
       (off_row_na).
   * - R8
     - In power-down the photocurrent pulls the selected node toward its clamp, so wake-up
       must slew from there.
     - moderate
     - Bench wake holds 10 nA on the selected input through power-down.
     - Bench wake at every corner. It prints the node level at release (clamp_v). The
       gain-setting resistor on the drain now holds the node within 12 mV of ground, so the node no longer reaches the clamp of the plan.
   * - R9
     - avdd of 3.6 V exceeds the 3.3 V rating of the hv gate oxide.
     - moderate
     - Every NMOS whose oxide can see full avdd has L of 0.6 um or more, every such PMOS
       0.5 um or more.
     - Not covered yet. The run at fast_hot that lists every device above 3.3 V is not
       written (signoff/pending, oxide_run).

Cases from the second review
----------------------------

Two further cases were found by reading the plan, and both held.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failing case
     - Fix
     - Covered by
   * - Every shutter was on in every state, so synthesis would tie the shutter outputs high
       and the shutter could never be released.
     - The selected shutter is off in OFF and for the first 8 clocks of WAKE and the first 4
       of RESET, and on for the rest of the reset.
     - Bench logic checks both levels in OFF, WAKE and RESET.
   * - A channel chosen during power-down was never loaded, because the path OFF, WAKE,
       INTEGRATE never enters RESET.
     - The channel register is loaded on leaving OFF and at every restart of the count.
     - Bench logic sets sel to 2 during OFF and checks channel 2 after WAKE.
