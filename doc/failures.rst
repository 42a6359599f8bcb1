Design failures
===============

Each entry gives what failed, its cause and its fix. Figures are from the schematic. Each
names the run that made it: a bench of ``signoff run signoff/indmux.toml`` or ``signoff sim``,
or a hand run of ngspice on a copy of a deck, which is not kept.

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

The sequencer's 84 kit cells as transistors ran in 133 s of CPU for 40 clock cycles alone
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
