Core layout
===========

The core (indmux_core: the four channels, the input cascode, the cascode load, the
degeneration resistor and the gain resistor) is drawn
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
T-switch, shutter and cathode clamp, each channel in the same orientation. Channel i owns
the top unit of column i and the bottom unit of column 3 - i, so the two units of a
channel lie on a diagonal and the array is common-centroid. Each input drain steps up to a
Metal5 bus (mid), and the select devices' four fingers join below them on a Metal5 bus
(tail). Both buses cross the node spines from above, clear of the shields' gaps. The input
cascode sits in the band just left of the middle, drawn like an input device with dummies,
and the cascode load at the right. Under the top row of column 0 a row of rhigh devices of
one width (0.5 um) holds the gain resistor as one PCell with 15 stripes of 51.3 um, the
0.5 x 18 um degeneration resistor beside it, and a 52 um dummy at each end. Drawing the gain
resistor as one device rather than straight segments in series leaves no joint between
resistor instances (doc/failures.rst).

Isolation and matching
----------------------

- Channels are not interdigitated, and every channel's wiring to the drain is the same.
- The node wiring runs on Metal3 spines and lanes with avss strips beside them and an avss
  plane on Metal2 below. avss TopMetal1 guards lie between the top plates of adjacent units.
- Each input and select device has a dummy on both sides, with gate, source and drain on
  avss. The dummies sit beside every channel's devices, not only at the ends of the row,
  so that the four channel units stay identical.
- The node-side diffusions of each channel (shutter, T-switch and cathode clamp) sit in
  their own substrate-tie ring.
- An n-well strip tied to avdd runs the full height at the left of each channel column.
  These are strips rather than closed rings.

Some node metal is not shielded. The TopMetal1 tabs, the Metal5 landing islands and the via
stacks at device terminals have no avss beside them, and the Metal4 risers of the bottom
units cross the lanes of other channels. These crossings give the largest coupling
between nodes in the table below.

Checks
------

``signoff run signoff/indmux_core.toml`` finds no DRC error in the kit's deck, matches the
layout to the schematic (LVS), and meets the gain row at every corner on the extracted core.
The project's own rule script (``make rules``, run in CI) measures LU.b and the wide-metal
spacing rules on the built GDS. It finds no violation, and the farthest N+ point outside an
n-well lies 6.55 um from a substrate tie.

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
     - 0.168, 0.160, 0.160, 0.159
   * - any input pin to another channel's node
     - none extracted

The input drains now sit on mid rather than on drain, so most of what a node couples to the
stage's output goes to mid (0.70 fF at most), where the cascode holds the voltage still.

With the extracted core in place of the 4 fF estimates of the schematic, the crosstalk row
of ``signoff run signoff/indmux.toml`` fell from 0.31% to under 0.01% of the swing (README).
