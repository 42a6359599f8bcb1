Design failures
===============

Each entry gives what failed, its cause and its fix. Each names the run that made its
figures: a bench of ``signoff run`` or ``signoff sim``, a make target, or a hand run of
ngspice on a copy of a deck, which is not kept. Figures before the core was drawn are from
the schematic; later ones are from the extracted core with the other blocks as schematics.

Gain above 40 dB with the cascode load alone
--------------------------------------------

The chart of gm*ro of sg13_hv_nmos (``make chart``, doc/plots/gmro_chart.png) gives 41 to
43 dB at L = 1 um and 0.1 to 0.5 uA/um at tt and slow_cold, and 37 dB even at L = 0.6 um.
With a cascode load much larger than r_o of the input device, and the follower close to
unity gain in its own well, no L of 1 um or more stays under the 40 dB ceiling at
slow_cold. The load's output resistance is therefore lowered on purpose: an rhigh resistor
(0.5 x 260 um, about 700 kOhm) from the drain to avss sets the gain together with r_o of
the input device. The input device carries the load current less the resistor's share, and
in weak inversion gm R then follows a ratio of currents and resistors, so the spread over
corners is small (29.3 dB at fast_hot to 33.9 dB at slow_cold in bench gain of the sign-off
run).

Operating point lost with a dark current source
-----------------------------------------------

The first photodiode model had the dark current as a plain current source. A deselected
node, with its reset and select devices off, then has no DC path but reverse junctions,
and the operating point of bench gain (``signoff sim``, tt) failed with every node at nan. The dark current is now the
saturation current of the photodiode junction itself, I = I_dark (1 - exp(-V/Vt)). It
gives the dark current of the bench model under reverse bias and clamps the cathode when
it is pulled below the anode, as the junction does.

Bias start-up that locked the bias off
--------------------------------------

In hand runs of bench startup, a start-up whose latch was set by a PMOS on pbias flipped within nanoseconds of the
start-up device pulling pbias down, before any current flowed in the loop, and left the
beta multiplier in its zero-current state with the start-up disabled. The latch node is
now pulled by two NMOS on the NMOS gate line, so it flips only once the NMOS side carries
current, and a weak long PMOS holds it until then.

Start-up inverter stalled the simulator
---------------------------------------

With L = 1 um the start-up inverter stopped bench startup with "timestep too small" at
fast_hot. It is now L = 4 um.

Follower bias copy running high
-------------------------------

In bench startup at tt the NMOS copy feeding pfollow, whose drain sits near 2.2 V, ran 12%
high at the full
width of 40 um. It is 36 um, and pfollow matches pbias within 3%.

Level shifter output undefined with dvdd off
--------------------------------------------

In bench ls, with avdd up and dvdd still off, neither pull-down conducts, node_x floated near mid-rail,
and its output inverter drew 74 to 130 uA per shifter (about 1.5 mA for 13). A weak NMOS
keeper (0.5/2 um, gated by node_x) now holds the output low in that state, and avdd draws
under 1 nA per shifter there.

Sequencer as transistors stalls the whole-circuit transient
-----------------------------------------------------------

The sequencer's 84 kit cells (before the synchronisers) as transistors ran in 133 s of CPU for 40 clock cycles alone
(3.3 s a cycle, step capped at 10 ns, tt, a hand run of benches/seq_smoke.sp). In hand runs
of bench function at tt the whole-circuit transient ran 36 us in 112 s with the step capped
at 10 ns, and otherwise stopped with
"timestep too small" on a clock buffer at a clock edge with the step capped at 20 ns, 50
ns, 100 ns and 1 us, with the trapezoidal and the gear method, with a supply ramp and from
a transient operating point. The whole-circuit benches therefore run the sequencer in
d_cosim (Icarus) behind kit buffers as transistors, so that no ideal source drives an
analog block. The transistor netlist cells/indmux_seq.spice stays the macro's netlist.

Reset T-switch made before it broke
-----------------------------------

The first T-switch took the gate of its midpoint device from the complement output of the
reset level shifter. That output rises in about 1 ns while the true output falls in about
5 ns, so at every reset release the midpoint was grounded while the series pair still
conducted, and the node lost 8.8 mV (0.37 V at OUT at tt, a hand run of bench recovery's circuit). The step took about half of the
recovery window, and it set the worst error of bench recovery (6.1% at 100 pA, slow_cold).
The midpoint gate is now made inside the T-switch by an inverter with a weak long PMOS, whose
threshold lies near the NMOS threshold, so the midpoint is grounded only once the pair is
off, and released before the pair turns on. The step at release is now 0.55 mV at the node
(charge injection alone, the same hand run), and the worst recovery error at 100 pA in the
sign-off run is 0.11%.

Sequencer inputs read as unknown under gear
-------------------------------------------

In hand runs of benches/cosim_smoke.sp, the first d_cosim stand-in of the sequencer had
input bridges with two thresholds (0.54 and
0.66 V). Under the gear method a time point inside a clock edge then read as unknown, the
flip-flops latched it, and the outputs after WAKE were wrong. The input bridges now have a
single threshold at half of dvdd.

Operating point lost with the cathode clamp
-------------------------------------------

With the cathode clamp in place, the operating points of benches gain, loop, recovery,
crosstalk and mismatch failed gmin and source stepping at tt and slow_cold and fell back to
a transient operating point (``signoff sim``). In bench loop that left the node 2.2 V away
from the far side of the 1 GH break, and the loop gain came out at -94 dB. A dark deselected
input is held only by the clamp's subthreshold current against 20 fA of dark current, a
node of about 10^12 ohm. The deselected inputs of these benches are now lit at 1 nA, so they
sit at their clamps, and every operating point converges by gmin stepping.

Reset and shutter gates above avdd after power-down
---------------------------------------------------

The first oxide run (``make oxide``, ss, -40 C, 3.6 V) showed a deselected shutter at
3.93 V for microseconds when the shutters turned on at WAKE clock 8, and the reset pair at
3.85 V. In power-down a lit cathode pulls its node below ground through the shutter, and the
node then waits there until a gate at avdd meets it. Every reset switch is now on in OFF, and
an NMOS holds the drain at avss in power-down, so every node waits at ground. The pd level
shifter now takes the complement of bias_pd, because its power-up keeper otherwise left the
bias running, with the drain at 2.4 V, until dvdd came up. The whole-circuit benches raise
dvdd before avdd, as the datasheet requires.

Bias nodes kicked past the rails at power-down edges
----------------------------------------------------

In the same run, releasing pd kicked pbias 89 mV above avdd and vclamp 75 mV below avss. The
decoupling capacitors were MOS gates, which are depleted while their node sits at its rail in
power-down. They were replaced by 10 x 10 um cap_cmim units (bias devices then at 3.683 V
across the oxide), and then by 25 x 25 um units, with power-down switches of half the width
and nbias decoupled too (3.634 V). What remains comes from the start-up transient after the
release: nbias dips about 30 mV below avss for under 0.5 us. A 50 x 50 um unit on nbias
halved that, but slowed the start-up to 3.3 us at slow_cold, and was not kept. The start-up
now takes 1.4 to 2.4 us over the corners, where it took 0.8 to 1.1 us, with a current
overshoot of 9 to 15% instead of 23 to 61% (bench startup). The oxide row stays in
signoff/pending (doc/oxide.rst).

Whole-circuit ramp stopped under the trapezoidal method
-------------------------------------------------------

Bench wake, which starts from a supply ramp so that its operating point is the trivial one,
stopped with "timestep too small" on the clock gate at 2.07 us at fast_warm (``signoff run``)
and on an inverter at 0.13 us with a faster ramp. Both kit cells were switching with dvdd
under 0.3 V. The bench now uses the gear method, which costs about twice the time points.

Crosstalk bench named a schematic device
----------------------------------------

Bench crosstalk printed the current of an off select device through its schematic instance
name. The extracted core renumbers its devices, so the line would void every run. The
current is now printed by bench leakage, which runs on the schematic
(``signoff sim signoff/indmux.toml leakage --schematic --corner fast_hot``, 0.067 nA).

Core layout: DRC and LVS
------------------------

The first versions of layout/indmux_core.py failed as follows (``signoff run
signoff/indmux_core.toml``), each fixed in the script:

- Tie contacts merged into bars (CntB.a, CntB.a1, CntB.b2, Cnt.b, M1.c1), because the tie
  strip beside the input devices overlapped the band's tie row. The strip now starts where
  the row ends.
- N-well 0.62 um from a substrate tie inside thick oxide (NW.f1), and an n-well tie too
  close to the well edge (NW.e1). The well edges were moved in and the tie shortened.
- Metal1 spacing at the select device (M1.b), where a second gate contact was drawn above it.
- Metal3 spacing at the shield breaks (M3.b), where shield end caps came within 0.2 um of
  node branches, and a Metal2 notch of 0.15 um (M2.b) at the reset branch.
- LVS shorted the T-switch midpoint and a select drain to avss: a local coordinate was used
  where a global one was meant, and a Metal1 strip ran down to the tie row.
- LVS found the top tie row, the top capacitor plates and the resistor's avss end joined to
  the rest of avss only through the substrate. The Metal2 shield under each node now also
  joins the top and bottom tie rows.

The extracted gain resistor's five segments print OSDI "V(i1,c) voltage is greater than
specified by vmax" warnings. The gain on the extracted core (32.38 dB at tt) is within
0.01 dB of the schematic's single 260 um device, which prints none.

Rule script: a separation check that hid wide pairs
---------------------------------------------------

The first version of tools/rules.py passed two 0.5 um Metal1 lines 0.2 um apart, as the
kit's own deck does, because KLayout's separation check is shielded by default and a wide
line's own edges hide its neighbour. Shielding is now off. The kit's deck also flags only
N+ areas that lie wholly beyond 20 um of a tie, while the script flags any part beyond
20 um, as LU.b is worded. Its first farthest-point search took 36 s on a 300 x 180 um test
layout, and now takes 2.2 s with arcs only at convex tie corners.

Sequencer bench under Icarus
----------------------------

Icarus's $isunknown on a concatenation returned true for known values, so the bench uses
a reduction XOR compared with x. After a forced net is released, the gates it drives update
later in the same time step, so checks wait 1 ns after a release. Forcing one flop's
delayed clock in the kit's Verilog clocked every flop on that net, because the delayed nets
alias the cell's ports, so the gate-level bench forces the channel flops' output nets.

Macro with the sequencer as transistors
---------------------------------------

``make macro`` runs cells/indmux.spice, the sequencer as 76 kit cells in transistors, at tt
through WAKE into INTEGRATE. Its operating point went to nan under gmin and source stepping,
and now converges with rshunt of 1e12. Its transient stopped with "timestep too small" on
the clock buffer 0.6 to 0.9 ns into a clock edge, at 14 to 30.5 us depending on the variant,
and a 0.3 ns shift of the clock moved or removed the stop. A 5 ns step cap, 5 ns clock edges,
the trapezoidal method, itl4 of 100, maxord of 1 and a supply ramp did not help, and reltol
of 1e-3 ran through but miscounted. KLU together with a 1 kohm clock source resistance ran
to 40 us twice and to 31 us once, so the deck uses both, and it is not shown to be robust.
The run that reached INTEGRATE took 338 s of analysis time (busy fell at 34.5 us, with rst0,
sh0 and row0 at the core at 0, 3.3 and 3.3 V at 39 us).

Crossing decks
--------------

The first crossing runs of bench startup failed with "unknown subckt", because that bench
includes no cell, and tools/crossings.py now adds every cell that a bench uses. An
``alter @vforce$ch[acmag]`` in bench mismatch was read by ngspice as an index into a
variable and changed the DC value, which gave gains of -36 dB, so the bench alters each
source by its own name.

Model limit that lowered the gain at the auto-zeroed level
----------------------------------------------------------

The first channel model bent OUT into its upper limit with a soft minimum,
out_max - k ln(1 + exp((out_max - out_linear) / k)), fitted to the node sweep of bench
model. Where the bend is wide the slope at the auto-zeroed level is already below the
stage gain, by 1 / (1 + exp(-(out_max - out_az) / k)). With the planted load_width fault
(tests/faults/load_width.patch) the fit gave k = 0.56 V, and the model's gain at tt fell
0.64 dB short of the transistors' (``signoff sim`` bench model, tt, on a patched copy). The
model now scales the linear rise by its own bend, rise = u / (1 + \|u / h\|^p)^(1/p) with
h = out_max - out_az, so the slope at the auto-zeroed level is the fitted gain whatever the
bend. The same run then gives 0.003 dB.

Planted fault not caught at every corner
----------------------------------------

The first choice of the circuit fault that must move a figure of the model tied the
follower's n-well to avdd. Body effect lifted out_az by 0.53 V and lowered the gain by
2.3 dB at tt (bench model on a patched copy), but bench function still read 0.76 V of
linear swing at tt and 0.78 V at slow_cold (``signoff sim``, patched copy), above the 0.7 V
limit, so the fault was caught only at the fast corners. The swing ends where the input
device starves as drain rises, not at the follower, so a follower fault moves both ends of
the swing together. The fault now halves the width of the load's current source in the
layout, which halves the drain's room and leaves 0.33 to 0.39 V of swing at every corner
(same runs).

Stock flow re-encoding the Gray state
-------------------------------------

The first run of the sequencer through the kit's stock OpenROAD flow (``make flow``)
synthesised the two-bit Gray-coded state as a four-bit one-hot register (state_q[3:0]),
because the flow's Yosys extracts and recodes state machines. busy and rst decode the state
bits, and with two bits changing at a transition they could glitch. flow/config.mk now
passes -nofsm in SYNTH_ARGS, as rtl/synth.tcl does, so the routed sequencer keeps the
encoding of the RTL.

Conversion gain that fell with temperature
------------------------------------------

The gain stage above, gm of the input device times the rhigh shunt and r_o, gave 33.13 dB at
-40 C and 30.65 dB at 125 C in bench gain at tt, and volts per charge moved by up to 18% from
its 27 C value. gm falls with temperature at a fixed current, and the shunt took a share of
the load current that followed the drain level. The stage is now degenerated by an rhigh
resistor in the select devices' common tail and cascoded above the input drains, so the
gain resistor alone loads the transconductance 1 / (n R_src + 1/gm), and the beta
multiplier's resistor is rhigh as well. A first schematic with a 6/0.6 um select device gave
3.3% of gain drift from -40 to 125 C (hand runs of a copy of the gain deck), and bench drift
on the extracted core now gives about 2% at each process.
The rest comes from the slope factor n, which multiplies R_src because the input device's
body is on avss, and from the input device's inversion level, which rises with temperature.
A tenth of the gain resistor in rppd, whose temperature coefficient is near zero, took the
drift of a schematic run below 0.7% (hand runs of a copy of the drift deck at tt, ss and ff),
but it was not drawn.

Supply step through the select device's gate
--------------------------------------------

With the cascoded beta multiplier the settled shift of OUT after a 100 mV avdd step was
still 0.28% of 0.7 V at fast_hot (hand runs of a copy of the psrr deck, schematic). The
bias current moved by 1.7e-5 and the load by 5e-5, but the input device's current fell by
2 nA. The select device's gate is driven from avdd, and with the degeneration its
on-resistance is part of the gain setting, so a lower avdd raised it. At 24/0.6 um in four
fingers instead of 6/0.6 um the shift fell to 0.03% in the same run. The input cascode's
bias branch is cascoded as well, although that moved the figure only from 0.29 to 0.28%.

Floating input drains in power-down
-----------------------------------

The first bias pulled ncasc to avss in power-down. The input cascode was then off and the
input drains (mid) floated with nothing but junction leakage, femtoamperes at -40 C, and
bench function at slow_cold stopped with 'timestep too small' at 3.8 us, where pd first
rises (``signoff sim``, schematic). A 1 GOhm resistor from mid to avss in a copy of the
deck let it run. ncasc is now held at avdd in power-down, so the cascode ties mid to the
drain, which is held at avss.

Power-down current through the ncasc diode
------------------------------------------

With ncasc held at avdd, the diode that makes ncasc conducted from avdd through its six
bias resistors, and bench supply read 11 uA in power-down at fast_hot against the 1 uA
limit (``signoff sim``, schematic). An NMOS switch driven by pd_n now opens that branch in
power-down, and the same run reads 0.013 uA.

Model volts per charge at 125 C
-------------------------------

Bench model first compared the slopes of the model and of the transistors at 1 nA without
dark runs. At fast_hot the transistors' slope was 2.37% steeper (the clean run of
``signoff run --only faults``), because their node loses a few picoamperes to device leakage
at 125 C that the model does not hold. Volts per charge is defined everywhere in the
project after dark subtraction, so both sides now subtract their own dark run, and the same
corner gives 0.67% (``signoff sim`` bench model, fast_hot).

Singular matrix at the gain resistor's joints
---------------------------------------------

Every bench on the extracted core warned "singular matrix: check node" at the nodes that
join two straight segments of the gain resistor, and ngspice then found the operating point
by gmin stepping. The warning came with the segments hanging from the drain, not with a
detached chain fed by a current source, nor with ideal resistors, and it disappeared with
.option noopiter, so it arises in the first Newton iterations of the operating point. There
the OSDI resistor model reports terminal voltages above 1e10 V, and a node that only joins
two r3_cmc instances has no usable pivot. The gain resistor is now drawn as one rhigh PCell
with 14 bends, so the extracted netlist holds one device and no such joint, and the warning
is gone (hand runs of copies of the gain deck). The operating point is the same within
0.02 dB of gain.

Planted faults made moot by the redesign
----------------------------------------

A gain-resistor segment drawn at a tenth of its length now moves the gain by about 0.5 dB,
and the load's current source at half its width barely moves it, because the gain is a
ratio of resistors and no longer depends on the load current. Neither would be caught.
The core's configuration now bypasses the degeneration resistor with a metal strap
(degeneration_strap), which lifts the gain to 40.7 to 44.7 dB over the corners, and
signoff/indmux.toml draws the degeneration resistor as rppd (degeneration_type), which keeps
the gain at 39.4 dB at tt but breaks the temperature tracking, so bench drift reads 12.8 to
15.4% (``signoff run --only faults``).

Bias noise barely moved by larger devices alone
-----------------------------------------------

Bench noise gave 4,200 to 4,740 electrons at the node, 90% of the power from the bias. Making
every PMOS of the pbias mirror 8/16 um and the load 32/16 um at the same W/L (16 times the
gate area) cut the PMOS flicker, but the total only fell to 2,260 to 2,400 electrons,
because the thermal noise of the PMOS and of R_B and the flicker of the NMOS pair were left
(hand runs of copies of the noise deck at the four corners, extracted core with the load
edited in its netlist). Each PMOS unit now has an rhigh resistor in its source, which cuts
its flicker and thermal noise by 1 + gm R, and the beta multiplier runs two units a side,
which halves the relative noise of its current, with the pcasc, pfollow and vclamp copies
at a quarter unit so the active current stays at 15 uA. Bench noise now reads 1,560 to
1,690 electrons (``signoff sim``, extracted core).

Start-up slowed by the quarter-unit branches
--------------------------------------------

With the pcasc copy at a quarter unit and its 25 x 25 um decoupling capacitor kept, pcasc
took about 4 us to fall at each release of pd, and bench startup read 11.2 us at slow_cold
against the 10 us row (hand runs of copies of the startup deck). The quarter-unit nodes now
have 12.5 x 12.5 um capacitors, and bench startup reads under 6 us at every corner.

Operating point lost at slow_cold in the noise deck
---------------------------------------------------

With the larger bias, ngspice could not find the operating point of the noise deck at
slow_cold without its transient op, whose 1 GH hold inductor is not a short, so the node
was left 0.75 V from its auto-zeroed level and the deck read -113 dB. Removing the start-up
latch's feedback let the operating point converge, which showed the latch as the part that
the solver cannot resolve. The cause was a copy of the noise deck with the extracted core of
the earlier load and resistors edited into its netlist: the same bias on the drawn core with
its new load converges directly at every corner in bench noise and bench gain, so the
start-up keeps its latch (``signoff sim`` benches noise and gain, slow_cold).

Beta multiplier current following avdd
--------------------------------------

With the source resistors in the beta multiplier's PMOS, the stacked cascode diode under
xmp2 left pcasb about 0.6 V at slow_cold, level with the NMOS cascode's source, so xmn2cas
sat in triode. The bias current then moved 0.67% per 100 mV of avdd (an operating point of
the bias alone at 3.0 and 3.1 V), bench drift read 5.8% at slow_cold and bench psrr 1.78%.
Both PMOS cascodes now take pcasc, the diode is closed over xmp2c so that xmn2cas works from
pbias, and the start-up pulls pcasc as well as pbias. The same operating points move the
bias current by under 0.03% per 100 mV, bench drift reads 2.5 to 2.8% and bench psrr 0.16
to 0.25% (``signoff sim``, extracted core).

pcasc pulled to avss in power-down
----------------------------------

In power-down the load's cascode node floats once the units and XMcas are off, and the
power-down edges kick it to 4.09 V, 0.49 V above avdd, against the grounded drain
(``make oxide``, slow_cold at 3.6 V). Pulling pcasc to avss instead of avdd in power-down,
so that XMcas ties that node to the drain, drew the pcasc diode's current from avdd through
its source resistor into the pull-down, and bench supply read 2.53 uA in power-down at
fast_hot against the specification's 1 uA (``signoff sim``, extracted core). A PMOS switch
that opens the pcasc diode's branch in power-down brought it down to 1.26 uA, still over the
limit, because the four load units then hold the full avdd from source to drain and leak at
125 C where they held almost none with their drains floating up. Neither was kept.

A third arrangement is kept: a small PMOS (XMpark, 0.5/0.5 um) from avdd to the cascode node,
gated by pd_n, holds that node at avdd in power-down, so that no unit sees a voltage and
XMcas sees avdd from source to drain. Bench supply still reads 0.017 uA in power-down at
fast_hot (``signoff sim``, extracted core), and make oxide gives XMcas 3.656 V drain to
source at slow_cold and 3.6 V, down from 4.068 V. What is left above avdd is 5 to 166 mV on
39 of 614 rows, the worst a lit deselected cathode in the 1 uA run: the power-down device
lets go of it when pd falls, and for about 1.5 us, until vclamp has come up, it falls to
its junction (-0.47 V), so its clamp sees 4.065 V drain to source. A wider park (2/0.5 um)
moved the kick of the power-down edge from XMpark (3.731 to 3.646 V gate to drain) to XMcas
(3.675 to 3.747 V drain to source) at fast_hot and was not kept. The rows stand under
oxide_run in signoff/pending.

Wake stopped at slow_cold by the lit cathode
--------------------------------------------

With the power-down devices on the cathodes, bench wake at slow_cold stopped 3.1 us into
the avdd ramp with "timestep too small" at in0, as the device took the lit cathode off its
junction (the sign-off run before CI's). At reltol 1e-4 instead of 1e-3 the same deck runs
through and gives 13.85 us (hand runs of a copy of the deck), and bench wake now sets
1e-4.

Supply step at the fast corners after the quieter bias
------------------------------------------------------

With the quieter bias, bench psrr reads 0.254% at fast_hot and 0.229% at fast_warm against
the project's 0.2% (CI's run). The settled shift is an offset set during the 1 us edge of
the step: the floating node of channel 0 moves 79 uV at fast_hot and stays there, and the
stage multiplies it. Larger decoupling of pcasc and ncasc, full-unit vclamp and ncasc
branches, and the power-down devices removed from the netlist each leave it at 0.254 to
0.258% (hand runs of copies of the deck at fast_hot).

The same deck on the schematic core reads 0.141% at fast_hot (a hand run of the signoff sim
folder with --schematic), so the layout added the rest. The extracted core held 3.06 fF
from in0 to sh0: the input pin and the shutter gate ran side by side on Metal2, 1 um apart,
over the 90 um to the top edge, and the shutter gate sits at avdd while it is on, so every
avdd step moved the cathode and the node it is joined to. A grounded Metal2 line between
the two, tied to the band's top tie row, gives 0.160% at fast_hot and 0.133% at fast_warm
(``signoff sim``, extracted core).

Model volts per charge at fast_hot after the quieter bias
---------------------------------------------------------

Bench model reads 2.33% at fast_hot against the project's 2% (CI's run). The model's gain
agrees within 0.0011 dB at the auto-zeroed point, but the transistors' slope rises 2.4%
from the bottom of the 0.7 V window to its top at fast_hot (bench function), which the
model's single gain does not follow. Removing the power-down devices from the netlist gives
2.31% (a hand run of the model bench on a copy of its netlist), so their leakage is not the
cause. The DC sweep of the same bench shows the cause: the gain from the node to OUT rises
from 25.34 at v_az to 26.02 at 20 mV below it and 26.26 at 35 mV. The model now carries a
gain that changes along the depth as a cubic, fitted to the sweep over the window's depths,
and reads 0.019% at fast_hot (``signoff sim``, extracted core).

Mode ratio held down by the input side's output resistance
----------------------------------------------------------

With R_L split into segments of 550 um and the input cascode bias as it was, the AC gain at
the auto-zeroed point gave ratios of 1.940 and 1.902 between adjacent modes at tt and 1.914
and 1.872 at fast_hot against the segments' 2 (hand runs of copies of bench gain on the
schematic core). The drain's output resistance on the input side was 104 MOhm at tt and 43
MOhm at fast_hot, only 28 and 19 times the default mode's R_L, because the input device's
drain sat 0.11 V above its degenerated source, at the edge of saturation. The ncasc diode's
lift from six to eight bias resistors, the diode at 5/4 um and the input cascode at 40/4 um
in two fingers, both at the same density, put it 0.22 V above and raised the input side to
2.6 GOhm at tt and 0.8 GOhm at fast_hot. The ratios then read 2.015 and 2.005 at tt and
2.020 and 2.007 at slow_cold, now above 2, because each mode's R_L draws v_az / R_L from the
drain and the input device's current fell with it. The mode units (an eighth of a unit in the
default mode, three eighths in the low-gain mode) hold that current, and the ratios read
1.999 and 1.997 at tt and 1.994 and 1.991 at fast_hot (same hand runs).

Volts per charge read through the release transient
---------------------------------------------------

Bench modes first took each mode's dark run as a slope fitted over the lit window, as bench
recovery does, and read the ratio of the high-gain to the default mode at 2.016 at tt and
2.036 at fast_hot (``signoff sim --schematic``). After the release of reset OUT rises about
5 mV within a few microseconds in the high-gain mode, in the dark and lit runs alike, and the
line fitted to the dark run over the 110 us window did not take it out. The bench now takes
off the dark run's rise between the lit window's two times, as a host subtracts a dark frame
read at the same instants, and reads 2.001 and 1.998 from the same runs. Bench model uses
the same subtraction, and fits the gain within 80 mV of OUT where 3 mV of the node would
bend OUT, and its high-gain mode at fast_hot went from 2.18% to 1.07% (``signoff sim
--schematic``).

Supply step after the default gain rose
---------------------------------------

With the default mode at 31.8 to 32.1 dB, bench psrr reads 0.263% at fast_hot and 0.218% at
fast_warm against the project's 0.2%, and the high-gain mode 0.28 to 0.56% at every corner
(``signoff run``, extracted core). The shift is about 47 uV at the node at fast_hot, as at 28
dB, and OUT carries it times the gain. Copies of the deck at fast_hot with one gate held at a
fixed 3.6 V rather than the level shifter's avdd read 0.121% for the shutter of channel 0 and
0.116% for its row-select device: the two gates that sit at avdd while the channel
integrates carry the step in about equal parts. Decoupling pbias to avdd removed the 46 mV
jump but not the shift, a row-select device two and four times wider gave 0.191% and
0.156%, and a shutter of 0.5/0.6 um instead of 1/0.6 um gave 0.193%, each leaving the other
gate's part and the high-gain mode above 0.3%. None was kept.

Fix: the shutter and row-select shifters now run from vgate, a rail that the bias makes from
its own current (two NMOS diodes fed by a PMOS mirror), so it does not follow avdd. Copies of
the deck with those eight shifters on a fixed source read 0.026% at fast_hot for any level
from 1.8 to 3.6 V. At 1.6 V on slow_cold the shutter was nearly off and the 1 nA window
shortened by 18%, and at 1.4 V on fast_hot by 17%, which sets the lower bound of row
rail_level (1.9 V). With the rail in the bias, bench psrr reads 0.002 to 0.022% in every mode
at every corner (``signoff sim --at mode=0,1,2``, extracted core).

Bench startup without a dip window
----------------------------------

With the new ncasc lift, the load current after the power-down release at fast_hot rose to
its end at 200 us without an overshoot, so its peak fell on the run's last point, the window
for the dip after it was empty, and ngspice gave exactly 0, which signoff refuses (the
sign-off run before CI's). A current that peaks at the end now has no dip, and bench startup
reads 5.28 us at fast_hot (``signoff sim``, schematic bias).

Outer-mode scans read in the default mode
-----------------------------------------

Bench scan in the low- and high-gain modes read 53% and 104% (the sign-off run before CI's):
after rst_n with pd low, the first WAKE loads the mode from a synchroniser that is still
cleared, so channel 0, the calibration, integrated in the default mode and the others in the
chosen one. The sequencer keeps that behaviour, which the datasheet states, and the bench now
holds pd for three clocks past rst_n, as a host must; it reads 1.2% and 2.2% (CI's run).

Oxide run stopped by the lit cathode
------------------------------------

After the gain modes, the 1 uA run of ``make oxide`` stopped at 2.8 us with "timestep too
small" on in0 at slow_cold and 3.6 V, as bench wake had done (above), while the power-down
device took the lit cathode off its junction during the avdd ramp. Bench oxide now runs at
reltol 1e-4, and the three runs list 42 of 684 rows above avdd. The new ones are the default
mode's unit switch XMswa2, whose drain is the load's cascode node, at 3.742 V at the
power-down edge, where that node is kicked 0.14 V above avdd before XMpark holds it. They
stand under oxide_run in signoff/pending.

Fault build lost to the kit's temporary files
---------------------------------------------

In one CI run the capacitor_owner fault of signoff/indmux_core.toml failed to build, and so
was no catch: klayout stopped with "No such file or directory: '/tmp/ntap1_code_pre.py'"
and then had no cmim PCell. The kit's PCell library writes each preprocessed module to the
temporary folder under a fixed name and deletes it after loading, and signoff builds the two
faults' layouts side by side, so one build deleted what the other was reading. Every klayout
run of layout/layout.mk now gets a temporary folder of its own (TMPDIR from mktemp -d).

Gate rail too low for the shutter at slow_cold
----------------------------------------------

The first gate rail, two 1/4 um NMOS diodes, sat at 2.24 V at slow_cold and rose with
temperature. Psrr fell to 0.002 to 0.022% in every mode, but row mode_ratio read 1.256% at
slow_cold against 1% (the sign-off run after the rail went in): the low-gain mode's volts per
charge fell by 0.6% while the others stayed. Copies of bench modes at slow_cold gave 1.256%
again with the row-select shifters back on avdd and 0.695% with a rail of 2.70 V, so the
shutter's drive was the cause. A stack of three diodes (10/4, 20/4, 20/4 um) gives 2.75 V at
slow_cold and 2.34 V at fast_hot, falling with temperature, and mode_ratio is back at 0.695%.

Whole-circuit benches stopped at 2 ns at fast_warm
--------------------------------------------------

With the gate rail in the bias, benches function and pd_lit stopped at fast_warm with "timestep
too small" on a reset shifter's output at 2 ns. Both started from full supplies, so the
operating point was taken with the sequencer's outputs still unknown (half of dvdd, or low),
and at 1.5 ns its reset outputs flipped the pd and reset shifters at once, their nodes
undershooting avss by 0.34 V. The failure followed any change of the matrix (the rail's
devices, a different initial step), not the rail's function. Damping the trapezoidal rule
(xmu 0.4), a shunt on every node, more iterations, a smaller step or low unknown outputs did
not help; gear reversed time in the sequencer's co-simulation at tt, and reltol 1e-4 passed but
made bench function twelve times slower at slow_cold. Both benches now ramp avdd from 1 to
11 us after dvdd, as at power-up, and so does bench supply, which stopped in the same way at
fast_hot in a later CI run (its WAKE window now starts 20 clocks into WAKE, past the ramp), so the first flips meet unpowered shifters; a dvdd ramp as
well stopped the run at tt on the clock gate's inner node at 80 ns.

Sequencer pins placed twice
---------------------------

The pin constraints of flow/io.tcl were first given both to the floorplan and again before pin
placement, and the flow stopped with PPL-0104 (pins assigned to multiple groups), because the
floorplan's constraints are kept in the database. They are given once, to the floorplan.

Routed netlist with its ports sorted
------------------------------------

The macro's netlist of the sequencer now comes from the flow's final netlist, so that LVS sees
the flow's buffers and hold cells. OpenROAD writes the ports sorted by name, which moved every
port of cells/indmux_seq.spice. rtl/spice.tcl now puts them back in the order of the
synthesised netlist, whose ports follow the RTL, and refuses a netlist whose port set differs.

Macro: dvdd shorted to avss
---------------------------

The first LVS of the whole macro found dvdd and avss shorted. The bias had been placed beside
the shifters' row without regard to the sequencer above that row, and the two overlapped by
5 um, metal on metal. The bias now stands clear of both, 6 um right of the sequencer.

Macro: notches and odd vias at the sequencer's pins
---------------------------------------------------

The joins from the sequencer's pins to the shifters' inputs, which differ by up to 0.24 um
because the flow places pins on its 0.48 um grid, were first drawn with a Metal2 to Metal3 via
at each end: where the two ends lay closer than a via, the two squares merged into one via of
the wrong size (V2.a, V2.b). The 0.3 um line beside the flow's 0.2 um pin also left a notch
(M2.b). The joins now jog on Metal2 alone and end as wide as the pin.

Bench startup on the drawn bias
-------------------------------

Bench startup summed the start-up devices' currents through probes named after the schematic's
devices, and on the extracted bias, whose devices are numbered, every run stopped with "no such
vector". It is now a command bench, indmux/startup.py, that finds the start-up devices by their
model and nets in the netlist that signoff hands it, checks each against the schematic's width
and length, and fills the probes into benches/startup.sp. xmstartc, left out of the sum until
then, is now in it.

Drawing the bias, the follower and the shifter
----------------------------------------------

- Bias: pcasc shorted to avss, because the ring's Metal1 to Metal3 vias landed on pin lines
  where they cross the ring; no via now lies under a pin. Metal3 lines from above and below
  the track channel met in two places and were moved. The bent rhigh PCells drew shapes off
  the 5 nm grid with stripe lengths computed to 1 nm; they are now rounded to 0.01 um. LVS
  then found the xmg2 diode without its gate-to-drain via, xpdn's drain short of the nbias
  bus, and the fifth row's sources joined to avss only through the substrate, which the
  match of ``signoff run`` found and ``signoff extract`` did not.
- Level shifter: the tie row's 0.3 um Metal1 met the inverter's 0.44 um rail in steps under
  0.18 um, which the deck reads as notches (M1.b); the tie's Metal1 is now as tall as the rail.
- Follower: wire() extends a line by half its width past its ends, so the 1 um out line ended
  0.3 um outside the cell; pin lines are now rectangles that end inside the edge. The operating
  point of bench follower at slow_cold falls back on a transient op with the bias not started,
  so its ac figures there are void (gain -64 dB); bench follower_step waits 20 us before its
  first edge and reads OUT's output resistance from a current step in the transient.

Sequencer as kit transistors stuck in WAKE
------------------------------------------

A first ``make example`` ran the macro's netlist, with the sequencer as kit transistors, through
200 us at tt: OUT stayed at its auto-zeroed level, because busy never fell and the shutters never
opened. A deck of the sequencer alone in ngspice, with the synthesised or the routed netlist,
showed the same: WAKE began at 2.5 us, but at 12 us the shutters were still off and at 36 us
busy was still high, while Icarus ran both netlists to INTEGRATE at 34.5 us as the RTL does
(a short testbench of rst_n release with the clock running). The routed one also stopped once
on "timestep too small" at the clock input at 2.2 us. The cause was not found. ``make example``
runs the analog front end with the sequencer in d_cosim instead, as the benches do, and the
transistor netlist serves LVS.

Wake-up past 20 us with a slower clock
--------------------------------------

Every run of bench wake clocks the sequencer at 1 MHz, and at slow_cold it gives a wake-up
to 1% of 15.6 us (row wake in CI's run of 2fbc439, and ``signoff sim`` of the same bench;
extracted core, the other blocks from their schematics).
Copies of the bench with only the clock's period lengthened and the run extended (not kept)
gave 13.9 us at 0.71 MHz and 20.3 us at 0.5 MHz, over the specification's 20 us. The cause
is the shutters, which turn on at WAKE clock 8: the cathode's charge sharing then moves OUT,
and at these two clocks OUT took 2.4 and 3.8 us to return within 1% after that step, which
came eight clock periods after WAKE's first edge. The circuit is unchanged; the datasheet's
recommended operating conditions give the wake-up figures at clk 1 MHz and the failure at
0.5 MHz.
