indmux datasheet
================

Operation
---------

indmux integrates the photocurrent of one of four photodiodes on that channel's 10 pF
node and presents the node, amplified, at OUT. Each node is two 5 pF cap_cmim units in
parallel at the gate of a 20/1 um sg13_hv_nmos input device. The four input devices share
one drain, loaded by a cascode PMOS current source (8/4 um under 8/1 um, 5 uA at tt) and
an rhigh resistor to avss that sets the gain. Each input device has its own row-select
NMOS (6/0.6 um) between its source and avss, so only the selected device carries the load
current and the multiplexer is part of the common-source stage.

While reset is held, a T-switch ties the selected gate to the drain. The input device is
then diode-connected, and the node settles where the device carries the load current less
the resistor's share. This is the auto-zeroed point, which follows process, supply and
temperature. When reset is released the photocurrent discharges the node, and the drain
and OUT rise by the stage gain times the fall of the node. A PMOS source follower (40/0.5
um, body on its source in its own n-well, 10 uA) drives OUT into 10 pF. The photocurrent is
read as the slope of OUT, converted with the volts per charge of the corner.

A deselected channel keeps its shutter closed and keeps integrating until its node clamps
near ground. Its T-switch then holds its midpoint at avss, so the clamp current comes from
avss and not from the shared drain.

The bias is a self-biased beta multiplier (K = 8, rppd 1/190 um) near weak inversion. It
makes pbias and pfollow, each of which sets 1.25 uA in a 2/4 um PMOS at tt, and pcasc for
the cascode. Its start-up draws only leakage once the bias is up and in power-down.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Function
   * - avdd, avss
     - supply
     - 3.0 to 3.6 V
     - analog supply, and the single ground (substrate)
   * - dvdd
     - supply
     - 1.08 to 1.32 V
     - sequencer and level-shifter inputs
   * - in0 to in3
     - analog in
     - avdd
     - photodiode cathodes
   * - out
     - analog out
     - avdd
     - follower output, 10 pF load
   * - clk
     - in
     - dvdd
     - sequencer clock, 1 MHz
   * - rst_n
     - in
     - dvdd
     - sequencer reset, asynchronous assert
   * - pd
     - in
     - dvdd
     - power-down request, cuts all bias at once with or without clk
   * - sel0, sel1
     - in
     - dvdd
     - channel select
   * - start
     - in
     - dvdd
     - begins a new reset and integration on the selected channel
   * - busy
     - out
     - dvdd
     - high in every state but INTEGRATE

Sequence
--------

.. list-table::
   :header-rows: 1

   * - State
     - Bias
     - Reset of selected
     - Shutter of selected
     - Leaves on
   * - OFF
     - off
     - on
     - off
     - pd low and rst_n high: WAKE at the next clock
   * - WAKE
     - on
     - on
     - off for 8 clocks, then on
     - 32 clocks: INTEGRATE
   * - RESET
     - on
     - on
     - off for 4 clocks, then on
     - 16 clocks: INTEGRATE
   * - INTEGRATE
     - on
     - off
     - on
     - start, or sel differing from the registered channel: RESET

pd enters OFF from every state without a clock edge, because it resets the state registers
asynchronously and reaches the power-down level shifter through a kit gate that ORs it with
the OFF state. The channel register is loaded on leaving OFF, on entry to RESET and at every
restart of the count, and a change of sel during WAKE or RESET restarts the count, so a
newly selected node always gets a full reset. Deselected channels keep their shutters on
and their reset off. The clock may stop during INTEGRATE and in OFF.

Figures
-------

The figures of the specification's rows at each corner are in the table of the README,
from `signoff run signoff/indmux.toml` on the schematic. The levels below come from the
same run.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - slow_cold
     - fast_hot
     - fast_warm
     - Bench
   * - auto-zeroed node (V)
     - 0.640
     - 0.720
     - 0.529
     - 0.559
     - gain
   * - OUT with reset held (V)
     - 1.297
     - 1.485
     - 1.038
     - 1.111
     - wake
   * - volts per charge at OUT (V/nC)
     - 3161
     - 3509
     - 2411
     - 2637
     - recovery
   * - off select device current (nA)
     - 3.0e-5
     - 3.4e-9
     - 0.074
     - 0.0078
     - crosstalk

A 0.7 V window at OUT is 0.22 pC at tt, or 220 us at 1 nA. At fast_hot the dark current of
the bench photodiode (97 pA) crosses the recovery window within the span of the 100 pA run,
so bench recovery takes the dark slope over the window there, and by a linear fit at the
other corners.

The active avdd current at tt is 20.2 uA: 5 uA in the stage, 10 uA in the follower and the
rest in the bias. The level shifters draw leakage only. In power-down at fast_hot the macro
draws 0.017 uA from avdd.

.. image:: plots/function_tt.png

The plot shows bench function at tt: the sequencer wakes the bias with reset held, busy
falls at 34.5 us, and OUT then integrates 1 nA until the follower meets the rail.

.. image:: plots/gmro_chart.png

The chart of gm*ro and gm/Id of sg13_hv_nmos (``make chart``) set the input device. At
1 um and 0.1 to 0.5 uA/um it gives 41 to 43 dB, above the 40 dB ceiling, so the gain is set
by the rhigh shunt together with r_o of the input device (doc/failures.rst).

Gate oxide
----------

At avdd of 3.6 V the gates of the switches, the level shifters and the bias power-down
devices see up to 3.6 V, 0.3 V above the 3.3 V rating of the hv oxide at 27 C. Every NMOS
whose oxide can see the full avdd has L of 0.6 um or more, and every such PMOS 0.5 um or
more. No run yet lists the devices above 3.3 V at fast_hot.

Not yet in this datasheet
-------------------------

Every figure is from the schematic. The drawn and extracted core, the Verilog-A model and
the sequencer's layout are not built, and signoff/pending lists them.
