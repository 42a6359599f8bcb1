Core layout
===========

The core (indmux_core: the four channels, the input cascode, the cascode load with its mode
units, the degeneration resistor and the gain resistor's segments with their switches) is drawn
by layout/indmux_core.py, a klayout.db script that places the kit's PCells one at a time
and draws its own wires. ``make layout`` writes build/gds/indmux_core.gds, which is never
committed. The core measures 250.8 x 152.6 um (37,783 um2). Every other block is simulated
from its schematic.

.. image:: plots/indmux_core_layout.png

The plot is made by ``make layout-plot`` from the built GDS.

Floorplan
---------

The eight 5 pF cap_cmim units form two rows of four, with a pitch of 62.7 um. The band
between the rows holds one unit of devices for each channel: input device, select device,
T-switch, shutter, cathode clamp and power-down switch, each channel in the same
orientation. Channel i owns the top unit of column i and the bottom unit of column 3 - i, so
the two units of a channel lie on a diagonal and the array is common-centroid. Each input
drain steps up to a Metal5 bus (mid), and the select devices' four fingers join below them
on a Metal5 bus (tail). Both buses cross the node spines from above, clear of the shields'
gaps. The input cascode (40/4 um in two fingers, with a 20/4 um dummy on each side) no longer
fits the band, and sits under the top unit of column 1 between its own ties, under thick
oxide. Its drain drops on Metal3 to the drain bus and its sources to the mid bus.

Under the top row of columns 0 and 1 a row of rhigh devices of one width (0.5 um) holds the
gain resistor's four segments, each one PCell of ten 54.39 um stripes with both heads at the
bottom, in the order third, first, second, fourth, with the 0.5 x 18 um degeneration
resistor beside them and a 55 um dummy at each end. The kit's model counts each segment
549.996 um long, and Magic reads 554.52 um, 0.82% longer and within the 1% of LVS; the four
are drawn alike, so their ratio does not depend on that reading. Drawing each segment as one
device rather than straight stripes in series leaves no joint inside a segment
(doc/failures.rst). The three mode switches (10/0.6 um, the low-gain and default-mode
switches and the dummy that is always on) stand alike in one row in the band slot of column
0, below the resistor row, with their sources on a tie strip joined to the bottom tie row.
Their gates come up from the mode_low and mode_mid pins, and the dummy's from the avdd bus.

The power-down switch (1 x 1 um) sits in the tie ring below the clamp. Its drain joins the
cathode's Metal1 between the clamp and the shutter, and its source goes down to the ring. Its
gate rises on Metal3 to the pd bus, which runs on Metal4 along the band 1.5 um above the
vclamp bus and reaches the top edge on Metal2 in column 1, at 37.3 um from its left edge.

The load's cascode device stays in the band, in the n-well strip of column 2, and its source
rises on Metal3 to the four current-source units under the top units of columns 2 and 3. The
units (pmosHV, 8/16 um) stand side by side in one n-well in the same orientation, at a pitch
of 17.4 um, with a dummy at each end whose gate, source and drain are on avdd. An n-well tie
runs along the top of the row. The drains meet on a Metal1 bar below the row and the gates on
a Metal1 bar above it, which goes up to the pbias pin. Above the row the four unit resistors
(rhigh, 1 um wide) are stacked 1 um apart in the same orientation, between two straight dummy
stripes tied to avss. Each resistor is one PCell of two 95.39 um stripes and one bend, with
both heads at the left end. The minus heads share a Metal2 bar to avdd, and each plus head
reaches its own unit's source through a Metal4 leg at the left end and a Metal3 track above
the row.

The two mode units (pmosHV 1/16 and 2/16 um, an eighth and a quarter of a unit) stand in a
second row above units 1 and 2, in the same n-well and orientation, and their resistors (rhigh
0.5 um wide, eight stripes of 95.41 um and four of 95.49 um) lie below the unit resistors,
heads on the left, bent like them. Their three PMOS switches (2/0.5 um) sit in the n-well
strip of column 2 above XMpark, the park of the cascode node in power-down, with their drains
on the cascode riser and their gates from the mode_low_n and mode_mid_n pins.

The kit counts the bend so that each unit resistor is 192.0 um long, and Magic reads 192.96 um,
0.5% longer and within the 1% of LVS. Magic counts 2 w + ps for a bend, more than the kit, so
with four stripes of 1 um the two lengths would lie 1.5% apart and no stripe length would
satisfy both.

Note that the row lies under the Metal2 control lines of channels 2 and 3, so the gates of
the outer units and the pbias bar cross the in, sh, rst and row lines of those channels. The
largest of these couplings is 0.60 fF, from rst3 to pbias.

Isolation and matching
----------------------

- Channels are not interdigitated, and every channel's wiring to the drain is the same.
- The node wiring runs on Metal3 spines and lanes with avss strips beside them and an avss
  plane on Metal2 below. avss TopMetal1 guards lie between the top plates of adjacent units.
- Each input and select device has a dummy on both sides, with gate, source and drain on
  avss. The dummies sit beside every channel's devices, not only at the ends of the row,
  so that the four channel units stay identical.
- The node-side diffusions of each channel (shutter, T-switch, cathode clamp and power-down
  switch) sit in their own substrate-tie ring.
- An n-well strip tied to avdd runs the full height at the left of each channel column.
  These are strips rather than closed rings.

Some node metal is not shielded. The TopMetal1 tabs, the Metal5 landing islands and the via
stacks at device terminals have no avss beside them, and the Metal4 risers of the bottom
units cross the lanes of other channels. These crossings give the largest coupling
between nodes in the table below.

Checks
------

The figures of this section and the next come from ``signoff run signoff/indmux_core.toml``,
``make rules`` and ``signoff extract signoff/indmux_core.toml`` on the GDS that the present
script draws. The sign-off finds no DRC error in the kit's deck and matches the layout to the
schematic (LVS, 74 devices and 29 ports), and the gain row on the extracted core holds at
every corner in the default mode.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, node to OUT (dB)
     - With the degeneration strap planted (dB)
   * - tt
     - 32.00
     - 48.36
   * - slow_cold
     - 32.05
     - 48.74
   * - fast_hot
     - 31.80
     - 38.15
   * - fast_warm
     - 31.88
     - 40.56

The capacitor unit wired to another channel's node is caught by LVS, and the strap that
bypasses the degeneration resistor by the gain row at tt, slow_cold and fast_warm.

The project's own rule script (``make rules``, run in CI) measures LU.b and the wide-metal
spacing rules on the built GDS. It finds no violation, and the farthest N+ point outside an
n-well lies 10.9 um from a substrate tie, at the input cascode.

Node coupling
-------------

``python3 tools/coupling.py`` reads the netlist that ``signoff extract
signoff/indmux_core.toml`` writes (capacitance only) and prints every pair. The budget of
the plan is 4 fF for each pair.

.. list-table::
   :header-rows: 1

   * - Pair
     - Extracted (fF)
   * - node0 to node1, node0 to node2, node1 to node3, node2 to node3
     - 0.104
   * - node0 to node3, node1 to node2
     - 0.125
   * - node0, node1, node2, node3 to drain
     - 0.168, 0.219, 0.160, 0.159
   * - mode_low, mode_mid to node0
     - 0.042, 0.037
   * - mode_low_n, mode_mid_n to node2
     - 0.0095, 0.0081
   * - tap1 and tap4 to node0 (tap2 and tap3 to no node)
     - 0.0068
   * - any input pin to another channel's node
     - none extracted

The input drains now sit on mid rather than on drain, so most of what a node couples to the
stage's output goes to mid (0.70 fF at most), where the cascode holds the voltage still.

pd couples 0.25 to 0.27 fF to each node and 9.4 fF to the vclamp bus beside it. pd stays
still through a conversion.

With the extracted core in place of the 4 fF estimates of the schematic, the crosstalk row
of ``signoff run signoff/indmux.toml`` fell from 0.31% to under 0.01% of the swing (README).
