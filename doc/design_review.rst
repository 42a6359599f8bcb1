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
     - Every channel has two units in the schematic and in the drawn core. DRC of the drawn
       core finds no error in ``signoff run signoff/indmux_core.toml``.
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
     - ``python3 tools/coupling.py`` on the extracted core prints every pair: at most
       0.126 fF between nodes and 0.775 fF from a node to the drain (doc/layout.rst). Bench
       crosstalk runs on the extracted core at every corner.
   * - R5
     - At ss or sf, -40 C, avdd 3.6 V and dvdd 1.08 V a level shifter sized at the locked
       corners can stick.
     - serious
     - The cross-coupled PMOS has a current-limiting PMOS (0.5/4 um) in series. It still
       flips with a limiter ten times as wide (hand runs at ss and sf, -40 C, 3.6 V, 1.08 V,
       not kept).
     - ``make crossings`` (outside CI, doc/crossings.rst) runs bench ls at ss, sf and fs at
       -40 C, 3.6 V and 1.08 V, at sf and fs at 125 C and at the other crossings. Every
       crossing flips.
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
     - Bench crosstalk at every corner on the extracted core. Bench leakage
       (``signoff sim signoff/indmux.toml leakage --schematic --corner fast_hot``) prints the
       current of each off select device on the schematic, 0.067 nA.
   * - R8
     - In power-down the photocurrent pulls the selected node toward its clamp, so wake-up
       must slew from there.
     - moderate
     - Bench wake holds 10 nA on the selected input through power-down.
     - Bench wake at every corner, on the whole macro since D3. In power-down every reset
       switch is on and the drain is held at avss, so the node waits at ground while its
       cathode clamps (cathode_v and node_v in the bench).
   * - R9
     - avdd of 3.6 V exceeds the 3.3 V rating of the hv gate oxide.
     - moderate
     - Every NMOS whose oxide can see full avdd has L of 0.6 um or more, every such PMOS
       0.5 um or more.
     - ``make oxide`` lists every hv device above 3.3 V at fast_hot and at ss, -40 C and
       3.6 V (doc/oxide.rst). Every one has the L of this rule. Gate oxide above avdd remains
       at power-down edges (D1 below and signoff/pending, oxide_run).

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

Review of the first circuit
---------------------------

After the first circuit was built, a reviewer who had no part in it worked cases through the
circuit as built at the corners and crossings. A reading of the sign-off logs added D5.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A lit deselected node clamps at -0.15 to -0.38 V with its shutter gate at avdd, so the
       shutter sees up to 3.98 V at -40 C and 3.6 V, the reset pair the same after a channel
       change, and a deselected input device up to 3.78 V from gate to drain.
     - serious
     - Each cathode has a clamp NMOS (0.5/4 um) from avdd, gated by vclamp from a diode in
       weak inversion in the bias at 80 times its W/L. A lit cathode sits just above
       ground at 10 nA (27 to 79 mV, clamp_start_v of bench crosstalk at the four corners). The clamp
       has no bias in power-down, so there every shutter is off, every reset switch
       on and the drain held at avss, which keeps every node at ground while the
       cathodes clamp on their own junctions. The shutters turn on together 8 clocks into
       WAKE, once the clamps have lifted the cathodes. The pd level shifter powers the bias
       down while dvdd is absent, and dvdd must rise before avdd (datasheet, Power-up).
     - ``make oxide`` (doc/oxide.rst). The shutters now see at most 3.598 V and the input
       devices 3.370 V from gate to drain. After the release of pd the start-up transient still
       puts up to 34 mV above avdd on bias devices for under 0.5 us, so the oxide row stays
       in signoff/pending with its attempts.
   * - D2
     - A sel change within tens of picoseconds of a clock edge can leave the channel
       register with two hot bits for good, and an asynchronous start can leave the state
       register at zero.
     - serious
     - sel and start pass two-flop synchronisers. Any channel register other than the
       synchronised one-hot sel counts as a change and restarts RESET. The state is a
       two-bit Gray code, so no state code is illegal. Pin timing is in the datasheet.
     - Bench logic on the RTL and on the gate netlist: a sel change at 11 offsets over one
       period in INTEGRATE and in RESET, forced registers 1001, 0000, 1100, 0110 and 1010
       that recover with a full reset, and start latency.
   * - D3
     - Bench wake held the shutter on and ran without the sequencer, while the sequencer
       turns the shutter off in OFF. The clamped cathode then shares charge with the node at
       WAKE clock 8, which the bench never saw.
     - moderate
     - Bench wake runs the whole macro with the sequencer, holds pd for 150 us with 10 nA
       on in0 so that the cathode clamps, and times OUT from the release of pd to 1% of its
       level at the end of WAKE.
     - Bench wake at every corner: 8.9 to 9.3 us on the extracted core.
   * - D4
     - Bench function read OUT 665 us into integration, at the rail, so its swing was avdd
       less the auto-zeroed level.
     - moderate
     - The bench reads the linear swing: the rise above the auto-zeroed level up to which
       the slope over every 0.1 V stays within 10% of its slope at the bottom of the window.
       It prints the slope at the top of the 0.7 V window against the bottom.
     - Bench function at every corner. tests/test_function.py: a ramp to a rail, a slope
       that halves at a knee, a rail below the window top, a run that ends early, a
       falling output and a missing integration (must fail), missing and garbled traces.
   * - D5
     - A clamped node forward-biases its junctions and injects electrons into the
       substrate, which a neighbouring channel's node can collect.
     - moderate
     - While the bias is up the cathode clamp supplies the photocurrent from avdd, so no
       junction of a lit cathode is forward-biased. In the drawn core each channel's
       node-side diffusions sit in their own substrate-tie ring, and an n-well strip tied
       to avdd lies between channels.
     - The layout plot and ``make rules`` (farthest N+ point 6.55 um from a tie). No
       simulation covers injection, and in power-down the cathodes still clamp on their
       own junctions.

Review of the signed-off specification
--------------------------------------

With every row of the specification met on the extracted core, the cells, benches,
measurement code and documents were read again for what a user of the macro meets beyond
the rows. Each finding was shown by a run of a small deck at one corner at a time. The
channel was redesigned for E1 to E3, and each fix now has a row of the project's own in
signoff/indmux.toml, judged at every corner on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Volts per charge moved +8.4 to +9.4% at -40 C and -16.8 to -18.1% at 125 C from its
       27 C value at each process, so a host that calibrates once at 27 C reads more than
       10% low when hot. The gain was gm of the input device times a resistance, with gm
       falling with temperature.
     - serious
     - The input device is degenerated by an rhigh resistor and cascoded, and the gain
       resistor is rhigh. The beta multiplier's resistor is rhigh too, so gm of the input
       device follows 1/R_B and the gain is a ratio of like resistors.
     - Bench drift (row drift, at most 5%): volts per charge at 1 nA after dark subtraction
       at -40, 27, 85 and 125 C in one run at each corner's process and supply. The planted
       fault degeneration_type (the degeneration resistor drawn as rppd) fails it at every
       corner.
   * - E2
     - A 100 mV step of avdd during a 1 nA window moved OUT by 1.0 to 1.25% of the 0.7 V
       swing once settled, because the beta multiplier had no cascodes.
     - serious
     - Both sides of the beta multiplier are cascoded, the ncasc branch is cascoded, and the
       row-select device is four times as wide, because it sits in series with the
       degeneration. The shutter and row-select shifters run from the bias's gate rail vgate,
       which does not follow avdd, since with those gates at avdd the step still reached the
       node (0.26% at fast_hot at 32 dB).
     - Bench psrr (rows psrr and psrr_modes, at most 0.2% of 0.7 V) at every corner and in
       every mode, bench rail (rows rail_level and rail_headroom), and bench psrr_ac for the
       datasheet's curve (``make plots-psrr``).
   * - E3
     - 1 uA on a deselected input took its cathode and node to -0.27 V, so the shutter's
       oxide saw avdd + 0.27 V and the junction injected into the substrate.
     - serious
     - The cathode clamp is 4/1 um at twice the W/L of the vclamp diode, so it carries 1 uA
       with the cathode above ground.
     - Bench overload (rows overload_clamp, at least -0.05 V, and overload_shift, at most
       1%) at every corner. ``make oxide`` has an overload run with 1 uA on channel 3.
   * - E4
     - Bench supply averaged its current inside WAKE, and no whole-circuit bench integrated
       with the clock running.
     - moderate
     - Bench supply reads WAKE, RESET and INTEGRATE with the clock running and prints the
       worst. Bench scan runs the clock throughout.
     - Bench supply (row supply_active) and bench scan (row scan), both at tt.
   * - E5
     - The model row compared the model's gain, fitted from the transistors, with the same
       transistors' gain, which catches a fitting error and not a model that integrates
       wrongly.
     - moderate
     - Bench model also compares volts per charge at 1 nA from transients of the model and
       of the transistors, each with its dark run subtracted.
     - Bench model (row model_vpq, at most 2%) at every corner.
   * - E6
     - No noise estimate and no supply rejection in the datasheet, a README that never
       named PDK_ROOT, and a singular-matrix warning in every core bench.
     - moderate
     - Bench noise gives an estimate from .noise. The README names PDK_ROOT and the tool
       versions, and ``make main`` prints the applied current beside the recovered one. The
       gain resistor is drawn as one bent device, which removed the warning
       (doc/failures.rst).
     - Bench noise (no row, ``signoff sim signoff/indmux.toml noise``), the datasheet, and
       the run.log of bench gain, which holds no singular-matrix warning.

Review of the temperature-stable channel
----------------------------------------

With every row met on the extracted core after the channel's redesign, a reviewer who had no
part in it read the cells, benches and documents and ran small copies of the benches at one
corner at a time. F1 to F6 are fixed, or stand in signoff/pending, in the circuit described
in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Three modes 6 dB apart do not fit in 24 to 40 dB with the present gain (28.1 to 28.7
       dB) as the middle mode.
     - serious
     - Three modes 6 dB apart; the default moved to 31.8 to 32.1 dB, the low-gain mode gives
       25.8 to 26.0 dB and the high-gain mode 37.8 to 38.1 dB, at least 1.8 dB inside the
       band at every corner.
     - Rows gain, gain_low and gain_high at every corner, in CI's run on the extracted core,
       and make crossings (doc/crossings.rst): 25.68 to 26.15 dB and 37.67 to 38.19 dB in the
       outer modes at the eight crossings.
   * - F2
     - Segments of the gain resistor switched alone give mode ratios of 1.961 to 2.021 for a
       nominal 2, because the DC point moves with the mode.
     - serious
     - Four like segments with switches at R_L's avss end and a dummy switch in the fixed
       path; mode units of an eighth and three eighths of a bias unit hold the input
       device's current; the input side lifted to hundreds of times R_L (doc/failures.rst).
     - Row mode_ratio, 0.15 to 0.70% at the four corners against 1%, in CI's run.
   * - F3
     - Four cathodes at 1 uA in power-down drew 1.44 uA from avdd at fast_hot through the
       unbiased clamps, and a cathode fell to -0.47 V.
     - serious
     - Each channel has an NMOS (1/1 um) from its cathode to avss, on in power-down, drawn in
       the core. It returns the photocurrent from avss with the cathode a few mV below
       ground.
     - Bench pd_lit: rows pd_lit (at most 1 uA at fast_hot, 0.017 uA) and pd_lit_cathode (at
       least -0.05 V, lowest -4.2 mV at fast_hot), in CI's run on the extracted core.
   * - F4
     - 90% of the channel's noise power came from the bias, 4,200 to 4,740 electrons at the
       node.
     - serious
     - Every PMOS unit of the bias and the load is a long 8/16 um device over an rhigh
       source resistor, the beta multiplier runs two units a side with an 80/4 um NMOS unit
       and R_B in 16 stripes, and the small copies run at a quarter unit.
     - Bench noise: row noise, at most 2,000 electrons at every corner (1,560 to 1,690), with
       the five largest device shares printed at each corner.
   * - F5
     - The oxide list and its pending row predated the redesign, and make oxide judged gate
       pairs only.
     - moderate
     - make oxide judges every terminal pair of every hv MOS against avdd and was run on the
       present circuit. The load's cascode node, which floated to 4.09 V in power-down, is
       held at avdd there by XMpark. The pending row oxide_run was rewritten from the run.
     - make oxide (doc/oxide.rst), and signoff/pending, where oxide_run stays open at 4.065 V
       (a lit deselected cathode's clamp for about 1.5 us after pd falls).
   * - F6
     - The wake-up figures named no clock; slow_cold fails at 0.5 MHz. A fitted slope's
       noise was stated for two samples.
     - moderate
     - The datasheet states both conditions.
     - Row wake at 1 MHz; no kept bench runs slower clocks or two samples.
