indmux datasheet
================

Design
------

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

A deselected channel keeps its shutter on and keeps integrating until its cathode clamps
near ground. Each cathode has a clamp NMOS (0.5/4 um) from avdd whose gate, vclamp, comes
from a diode in weak inversion in the bias with 80 times its W/L. A lit cathode, and its
node through the shutter, therefore settles a few tens of millivolts above ground (27 to
79 mV at 10 nA over the corners), the clamp current comes from avdd rather than from a
forward-biased junction, and no switch or input gate sees more than avdd across its oxide.
At the auto-zeroed level the clamp draws femtoamperes.

The bias is a self-biased beta multiplier (K = 8, rppd 1/190 um) near weak inversion. It
makes pbias and pfollow, each of which sets 1.25 uA in a 2/4 um PMOS at tt, pcasc for the
cascode and vclamp for the cathode clamps. Its start-up draws only leakage once the bias is
up and in power-down. The bias nodes are decoupled by 25 x 25 um cap_cmim units. In
power-down an NMOS holds the drain at avss.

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
     - Reset switches
     - Shutters
     - Leaves on
   * - OFF
     - off
     - all on
     - all off
     - pd low and rst_n high: WAKE at the next clock
   * - WAKE
     - on
     - selected on
     - all off for 8 clocks, then all on
     - 32 clocks: INTEGRATE
   * - RESET
     - on
     - selected on
     - selected off for 4 clocks, then on; deselected on
     - 16 clocks: INTEGRATE
   * - INTEGRATE
     - on
     - all off
     - all on
     - start, or a channel register other than sel: RESET

pd enters OFF from every state without a clock edge, because it clears the state and
shutter registers asynchronously and reaches the power-down level shifter through a kit
gate that ORs it with the OFF state. In OFF every node is held at the grounded drain and
every cathode is left to its own junction, because the cathode clamps have no bias there.
The channel register is loaded at every clock in OFF, on entry to RESET and at every
restart of the count, and a change of sel during WAKE or RESET restarts the count, so a
newly selected node always gets a full reset. Any channel register other than the one-hot
code of the synchronised sel counts as a change, so the register mends itself. The state is
a two-bit Gray code, so that every clocked transition changes one bit. The clock may stop
during INTEGRATE and in OFF.

Pin timing
----------

sel0, sel1 and start pass two-flop synchronisers clocked by clk, so they need no setup or
hold time to clk.

.. list-table::
   :header-rows: 1

   * - Pin
     - Timing
   * - sel0, sel1
     - A change takes effect at the third rising edge of clk after it. If the two bits are
       caught at different edges, the channel between them is selected for one clock, and
       the final channel still gets a full reset. A change late in a count (WAKE count 30 or
       more, RESET count 14 or more) lets busy fall for one or two clocks on the old channel
       before RESET starts on the new one, so the host must wait 3 clocks after changing sel
       before it reads busy.
   * - start
     - Level-sensitive. It must be high at one rising edge at least, so it is held for one
       clock period, and low again by the 15th rising edge after busy rises, or a second
       RESET follows. busy rises at the third rising edge after start. start is ignored
       outside INTEGRATE.
   * - pd, rst_n
     - Asserted asynchronously, with or without clk. WAKE starts at the first rising edge
       after release, or one edge later if the release falls in that edge's recovery window.
       rst_n also returns the channel register to channel 0, which follows sel at the third
       edge.

Power-up
--------

dvdd must be up before avdd rises. Without dvdd the level shifters' keepers hold every
switch off and the bias powered down. Under light the cathodes and nodes of an unpowered
macro sit below ground, and with dvdd up first every reset switch turns on and the drain is
grounded as avdd rises, so the nodes are returned to ground before their gates reach
avdd. The whole-circuit benches raise dvdd within 1 us and then avdd over 10 us.

Characteristics
---------------

The tables below come from one run of ``signoff run signoff/indmux.toml``, CI's run on a
clean clone of the commit that brought the channel model and the flow (324 s of wall time),
with the core extracted from its layout (capacitance only) and the bias,
follower, level shifters and kit cells simulated from their schematics. ``make figures``
writes them from that run into doc/figures.rst and into the README's table. The limits are
the specification's, and a blank cell is a corner at which the specification has no row.

.. include:: figures.rst

The levels below are read from the logs of the same run's benches, on the extracted core.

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
     - 3200
     - 3556
     - 2437
     - 2666
     - recovery
   * - lit cathode at its clamp, 10 nA (mV)
     - 47
     - 27
     - 79
     - 68
     - crosstalk
   * - linear OUT swing at 1 nA (V)
     - 1.14
     - 1.26
     - 0.92
     - 0.92
     - function
   * - slope at the top of the 0.7 V window (% of its bottom)
     - 96.2
     - 97.4
     - 93.5
     - 93.5
     - function

A 0.7 V window at OUT is 0.22 pC at tt, or 220 us at 1 nA. At fast_hot the dark current of
the bench photodiode (97 pA) crosses the recovery window within the span of the 100 pA run,
so bench recovery takes the dark slope over the window there, and by a linear fit at the
other corners. Bench recovery subtracts the dark slope from the 1 nA slope, and bench model
does not, so bench model's volts per charge of the transistors is about 10% higher at
fast_hot, where the dark current is 10% of 1 nA. An off select device carries 0.067 nA at fast_hot (bench leakage on the schematic).

Channel matching comes from bench mismatch (20 fixed-seed mismatch samples at tt, extracted
core). The gain of channel 0 less channel 1 has a sigma of 0.0060 dB, the worst of the six
channel pairs in one sample is at most 0.017 dB, and the four channels' volts per charge,
which the capacitor units set, spread by 0.26 to 0.44% (max less min over mean) in one
sample. Without mismatch the extracted core already spreads 0.32%, so the layout sets most
of it.

The active avdd current at tt is 21.5 uA: 5 uA in the stage, 10 uA in the follower and the
rest in the bias, including 1.25 uA for vclamp. The level shifters draw leakage only. In
power-down at fast_hot the macro draws 0.017 uA from avdd.

Curves
------

.. image:: plots/recovery_tt.png

OUT of channel 0 against time from the release of reset at 100 pA, 1 nA and 10 nA, from
bench recovery at tt on the extracted core (``make plots-recovery``, run
build/plots/recovery_tt). The shaded band is the recovery window, 0.05 to 0.75 V above OUT
at the release. OUT steps by about 35 mV within 0.5 us of the release, below the window.

.. image:: plots/gain_temperature.png

Gain from the node to OUT against temperature at each process corner, each at its own
supply, from bench gain on the extracted core (``make plots-gain``, runs
build/plots/gain_tt, gain_slow_cold and gain_fast_hot, at -40, 0, 27, 85 and 125 C). The
gain falls about 2.5 dB from -40 C to 125 C at each process corner.

.. image:: plots/wake_tt.png

Wake-up at tt, from bench wake on the extracted core (``make plots-wake``, run
build/plots/wake_tt): OUT and node 0 from the release of pd with 10 nA on the selected
input, reset held. The dip at about 8.5 us comes where the shutters come on at WAKE clock 8
and the clamped cathode shares its charge with the node. OUT is within 1% of its final
value from 9.0 us, and busy falls at 32.5 us.

.. image:: plots/function_tt.png

The plot shows bench function at tt (``make plots-function``): the sequencer wakes the bias
with reset held, busy falls, and OUT then integrates 1 nA until the follower meets the rail.

.. image:: plots/gmro_chart.png

The chart of gm*ro and gm/Id of sg13_hv_nmos (``make chart``) set the input device. At
1 um and 0.1 to 0.5 uA/um it gives 41 to 43 dB, above the 40 dB ceiling, so the gain is set
by the rhigh shunt together with r_o of the input device (doc/failures.rst).

Channel model
-------------

model/indmux_channel.va is a Verilog-A model of one channel, compiled for ngspice by
OpenVAF (``make model``). Its ports are node, rst, row, out and avss, and it is continuous
in time. With step = V(node) - v_az and u = -gain step, the equations are:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Equation
   * - OUT
     - out_az + u / (1 + \|u / h\|^p)^(1/p), with h = out_max - out_az and p the sharpness
   * - node charge
     - c_node step + c_gd (step - drain step), where drain moves by (OUT - out_az) gain_drain / gain
   * - reset
     - a conductance g_reset / (1 + exp(-(V(rst) - v_on) / v_width)) from the node to v_az
   * - output drive
     - g_out / (1 + exp(-(V(row) - v_on) / v_width)) towards the OUT level, so four models can share OUT
   * - clamp
     - a lit node left to integrate stops near v_floor

The slope of OUT at the auto-zeroed level is the gain, whatever the bend. In the linear
range the integration capacitance is c_node + c_gd (1 + gain_drain), where the second term
is the Miller part. The photodiode's own 2.5 pF lies outside the model, as in the benches.

Bench model (``python3 -m indmux.model``, a command bench whose cells are the core, the
bias, the follower and the level shifters) fits the parameters at each corner from the
front end with the extracted core. An operating point with reset held gives v_az and
v_floor (a deselected node lit at 1 nA), and an AC current into the node gives g_reset.
With reset open and the node held at v_az, an AC run at 10 Hz gives gain_drain, and two AC
runs at 100 Hz with drain free and with drain held by 1 F give the node capacitance with and
without its Miller part. A DC sweep of the node from v_az - 0.15 V gives out_az and gain
(from a quadratic fit within 3 mV of v_az) and out_max and p (least squares over the sweep).
v_on is half of avdd, and v_width (50 mV), g_out (1 mS) and the clamp's conductance (1 uS)
are set, not fitted. The bench then runs the model. model.gain_error_db is the difference
between the model's AC gain at 10 Hz and the transistors' at that corner, and it also prints
the volts per charge of both, each from 1 nA integrated from the release of reset over the
recovery window. The fitted parameters at each corner are in the table above.

out_max is the asymptote of the model's bend, not the rail. At the fast corners, where OUT
bends early and gently, it lies above avdd, and the model should not be read within about
0.3 V of avdd. ``make -j4 model-records`` runs records that are too long for CI on the model
at each corner: recovery from 10 pA to 100 nA, and a scan of four channels over 32 rounds.
Their results, misses included, are in doc/model_records.rst.

Sequencer
---------

The sequencer (rtl/indmux_seq.sv) is synthesised by Yosys onto sg13g2_stdcell
(``make seq-netlist``). The gate netlist runs in the whole-circuit benches through d_cosim,
and Yosys's write_spice turns it into cells/indmux_seq.spice (76 cells), the macro's
netlist, with the pins of each kit cell in the order of the kit's SPICE netlist. Bench logic
runs its self-checking testbench on the RTL.

Bench flow (``make flow``) takes the same RTL through the kit's stock OpenROAD flow for
ihp-sg13g2 with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries and a 5% derate
on early and late delays. Its figures are in the table "Sequencer layout" above. Timing is
read after the flow with one corner's Liberty at a time and the flow's extraction. rst_n and
pd are asynchronous and carry a 200 ns bound, and the other inputs and outputs have 100 ns of
external delay in a 1000 ns clock, so the setup slack reflects that budget rather than the
logic. The routed sequencer holds 128 cells, against 76 in the netlist of rtl/synth.tcl,
because the flow adds its own buffering, the clock tree and hold buffers on the synchroniser
inputs. The violations count the detailed router's markers, the antenna nets that
OpenROAD's check_antennas finds, and the items of the kit's KLayout DRC deck run with
--no_density, because density is judged on the whole chip. The routed
sequencer is a separate layout from the drawn core, and the macro's top level is not drawn.

Gate oxide
----------

At avdd of 3.6 V the gates of the switches, the level shifters and the bias power-down
devices see up to 3.6 V, 0.3 V above the 3.3 V rating of the hv oxide at 27 C. Every NMOS
whose oxide can see the full avdd has L of 0.6 um or more, and every such PMOS 0.5 um or
more. ``make oxide`` lists every hv device whose gate-source, gate-drain or drain-source
voltage exceeds 3.3 V over a whole-circuit run at fast_hot and at ss, -40 C and 3.6 V
(doc/oxide.rst), and every one has those lengths. Held for 10 ns or longer, the shutters
see at most 3.598 V and the input devices 3.370 V. For under 0.5 us after the release of pd,
some bias devices see up to 34 mV above avdd, which signoff/pending lists.

Layout
------

The core measures 250.8 x 152.6 um (37,783 um2). Its floorplan, shielding, checks and node
coupling are in doc/layout.rst.

.. image:: plots/indmux_core_layout.png

The plot is made by ``make layout-plot`` from the GDS that ``make layout`` draws.
