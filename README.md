# indmux

indmux is a hard macro for an ambient-light sensor on IHP SG13G2. It reads four on-chip
photodiodes through one integrating channel, with sg13_hv MOS on a 3.0 to 3.6 V analog
supply from -40 to 125 C. Each photodiode discharges its own 10 pF integration node (two
5 pF cap_cmim units) at the gate of its own input device. Each input device has its
row-select transistor in its source, so the multiplexer sits inside the common-source gain
stage. The select devices meet at one degeneration resistor, and the input drains meet at one
NMOS cascode under the cascode PMOS load and the gain resistor. Both resistors are rhigh, as
is the bias resistor that sets gm, so the conversion gain is a ratio of like resistors and
holds its 27 C value within about 2% from -40 to 125 C. Reset ties the selected gate to the
shared drain, which auto-zeroes the stage at every corner, and integration then moves OUT
upward. A PMOS source follower in its own well drives OUT into 10 pF. A self-biased beta
multiplier with cascodes and a start-up sets every current independently of avdd from long,
degenerated PMOS units that keep the bias quiet, and holds each lit cathode above ground
through a clamp device, up to 1 uA. In power-down a device on each cathode returns its
photocurrent from avss, so daylight does not raise the power-down current, and a SystemVerilog sequencer on sg13g2_stdcell restarts the bias,
holds reset and releases the shutter through 15 cross-coupled level shifters. Pins gain1 and
gain0 pick one of three gain modes 6 dB apart, each switching like segments of the gain
resistor, and the three together cover 25 pA to 40 nA.

```
 in0..in3 (photodiode cathodes, each with a clamp from avdd)
    |  shutter
    +--------+------------------+ node: 2 x 5 pF cap_cmim + input gate
             |  reset T-switch  |
 avdd ---[cascode PMOS load]----+---- drain ---[PMOS follower, own well]--- out (10 pF)
          [rhigh gain resistor] |   (1, 2 or 4 segments by gain mode)
                           [NMOS cascode] (ncasc)
                                |  mid
                           [input NMOS] x4, drains joined
                                |
                           [row-select NMOS] x4, sources joined
                                |  tail
                           [rhigh degeneration]
                                |
                               avss
 bias: cascoded beta multiplier (rhigh), start-up, power-down
       -> pbias, pcasc, ncasc, pfollow, vclamp, vgate (gate rail of the sh and row shifters)
 sequencer (sg13g2_stdcell, dvdd) -> 15 level shifters -> rst, sh, row, pd, gain mode
```

Every analog block (the core, the bias, the follower and the level shifter) is drawn by a
klayout.db script. The core is simulated from its extraction in every bench, and the other
blocks from their schematics, because with them extracted the whole-circuit decks' operating
point does not converge (signoff/pending); each drawn block is checked extracted in its own
configuration. The sequencer is taken through the kit's stock OpenROAD flow. A top-level script places them all with its own wires
into the whole macro, which has its LEF abstract (written by Magic), a Verilog blackbox and its
SPICE netlist. A Verilog-A model of the channel is fitted to the transistors at each corner. The
design, its ports, its figures, the model and what a chip team needs to integrate the macro are
in doc/datasheet.rst, the layouts in doc/layout.rst, and long records on the model in
doc/model_records.rst. Design decisions that
came from failures are in doc/failures.rst, and the design review's findings with the run
that covers each are in doc/design_review.rst.

## Results

Every figure below comes from one run of `signoff run signoff/indmux.toml` (CI's run on a
clean clone), written here by `make figures`, with the core
extracted from its layout (capacitance only) and the bias, follower, level shifters and kit
cells from their schematics. signoff's own table labels these rows "on the schematic"
because those blocks are given no layout in that configuration (leaves_extracted in
signoff/pending); each bench that holds the core also prints a net that
only the extracted core has (core_source_v). In the whole-circuit rows (wake, function, scan, supply) the
sequencer runs in d_cosim behind kit buffers, as described under Simulation notes. The
limits are the specification's.

<!-- figures begin -->
| row | limit | tt | slow_cold | fast_hot | fast_warm |
|---|---|---|---|---|---|
| gain, node to OUT (dB) | 24 to 40 | 32 | 32.05 | 31.78 | 31.87 |
| recovery error, 300 pA to 10 nA (%) | at most 10 | 2.174 | 3.413 | 1.093 | 1.382 |
| recovery error at 100 pA (%) | at most 10 | 0.00575 | 0.00619 |  | 0.01592 |
| crosstalk, 10 nA step on a deselected input (%) | at most 1 | 0.005171 | 0.005653 | 0.005346 | 0.006258 |
| wake-up to 1% with reset held (us) | at most 20 | 9.935 | 15.6 | 10.21 | 10.24 |
| avdd current, active (uA) | at most 40 at tt | 16.58 |  |  |  |
| avdd current, power-down (uA) | at most 1 at fast_hot |  |  | 0.0159 |  |
| whole circuit, linear OUT swing at 1 nA (V) | at least 0.7 | 1.59 | 1.27 | 1.55 | 1.72 |
| whole circuit, four-channel scan error (%) | at most 10 at tt | 1.859 |  |  |  |
| reset loop phase margin (deg) | at least 60 | 91.44 | 91.47 | 91.34 | 91.36 |
| bias start-up to 90% (us) | at most 10 | 2.86 | 2.314 | 5.313 | 3.652 |
| start-up current once up (nA) | at most 10 | 0.0001676 | 0.0004282 | 0.06416 | 0.01356 |
| model gain against the transistors (dB) | at most 1 | 0.0001 | 0.0001 | 0.0014 | 0.0004 |
| sequencer bench failures | at most 0 | 0 |  |  |  |
| sequencer unknown outputs after reset | at most 0 | 0 |  |  |  |
| sequencer flow, routing and DRC violations | at most 0 | 0 |  |  |  |
| sequencer flow, worst setup slack (ns) | at least 0 | 99.5 |  |  |  |
| sequencer flow, worst hold slack (ns) | at least 0 | 0.1492 |  |  |  |
| channel-to-channel gain sigma, 20 seeds (dB, stretch) | at most 0.3 | 0.002202 |  |  |  |
| four-channel scan error, low-gain mode (%, project) | at most 10 at tt | 1.244 |  |  |  |
| four-channel scan error, high-gain mode (%, project) | at most 10 at tt | 2.141 |  |  |  |
| volts per charge, worst change from 27 C over -40 to 125 C (%, project) | at most 5 | 1.802 | 1.77 | 1.872 | 1.872 |
| OUT shift after a 100 mV avdd step, share of 0.7 V (%, project) | at most 0.2 | 0.01005 | 0.009116 | 0.01793 | 0.0159 |
| lowest deselected cathode at 1 uA (V, project) | at least -0.05 | 0.0307 | 0.001879 | 0.09472 | 0.0729 |
| OUT shift by 1 uA on a deselected input (%, project) | at most 1 | 0.01099 | 0.008174 | 0.01522 | 0.01389 |
| model volts per charge against the transistors (%, project) | at most 2 | 0.00727 | 0.0105 | 0.026 | 0.00925 |
| avdd current in power-down, four cathodes at 1 uA (uA, project) | at most 1 at fast_hot |  |  | 0.01594 |  |
| lowest cathode in power-down, four at 1 uA (V, project) | at least -0.05 | -0.003364 | -0.002794 | -0.004218 | -0.003671 |
| circuit noise at the node, estimate from .noise (e rms, project) | at most 2000 | 1637 | 1673 | 1696 | 1571 |
| gain in the low-gain mode (dB, project) | 24 to 40 | 25.98 | 26.02 | 25.79 | 25.87 |
| gain in the high-gain mode (dB, project) | 24 to 40 | 38.01 | 38.07 | 37.77 | 37.86 |
| volts per charge ratio of adjacent modes against 2 (%, project) | at most 1 | 0.3048 | 0.6948 | 0.1966 | 0.1552 |
| recovery error at 25 pA, high-gain mode (%, project) | at most 10 | 0.03988 | 0.1663 |  | 0.03812 |
| recovery error at 40 nA, low-gain mode (%, project) | at most 10 | 3.263 | 7.397 | 0.7771 | 1.05 |
| drift as above, low- and high-gain modes, the worse (%, project) | at most 5 | 2.168 | 2.03 | 2.312 | 2.312 |
| avdd step as above, low- and high-gain modes, the worse (%, project) | at most 0.2 | 0.01769 | 0.0164 | 0.02396 | 0.02269 |
| model volts per charge as above, low- and high-gain modes, the worse (%, project) | at most 2 | 0.0513 | 0.032 | 1.07 | 0.363 |
| noise as above, low- and high-gain modes, the worse (e rms, project) | at most 2000 | 1705 | 1749 | 1759 | 1631 |
| gate rail of the shutter and row-select shifters (V, project) | at least 1.9 | 2.53 | 2.748 | 2.343 | 2.372 |
| avdd less the gate rail (V, project) | at least 0.2 | 0.77 | 0.2523 | 1.257 | 1.228 |
<!-- figures end -->

The wake-up row holds with clk at 1 MHz, the clock of every run of bench wake. The shutters
turn on at WAKE clock 8, so a slower clock delays their step on OUT, and at 0.5 MHz the
slow_cold wake-up fails the 20 us limit, in a run on the extracted core that the indmux
datasheet describes under Recommended operating conditions.

Rows marked project are the project's own, beyond the specification: volts per charge
over temperature (bench drift), the shift of OUT after an avdd step (bench psrr), a
deselected input lit at 1 uA (bench overload), the model's volts per charge (bench
model), the avdd current and the lowest cathode in power-down with all four inputs lit at
1 uA (bench pd_lit), and the circuit noise at the node (bench noise, an estimate from
.noise, which also prints the five devices with the largest shares), and the gain modes:
gain in the low- and high-gain modes (bench gain), the ratio of volts per charge between
adjacent modes (bench modes), the far ends of the outer modes, 25 pA and 40 nA (bench
recovery_modes), the scan in each mode, and drift, psrr, the model and noise in the outer
modes. The model's parameters at each corner and in each mode, the modes' volts per charge
and the sequencer's routed area are in the datasheet, from the same run.

`signoff run signoff/indmux_core.toml` checks the drawn core alone: no DRC error, an LVS
match, and the gain row on the extracted core at every corner (the same figures as above),
and it plants two faults in the core's layout script, both caught: a capacitor unit wired to
another channel's node (LVS) and a metal strap that bypasses the degeneration resistor
(gain row). signoff/indmux.toml plants three more: the degeneration resistor drawn as rppd
in the core's layout, which moves the model's gain and breaks the temperature tracking and is
caught by bench drift at every corner, a RESET count one clock short in the RTL, and the
decode of the gain pins swapped in the RTL, both caught by bench logic.

Each drawn leaf has a configuration of its own, with DRC, LVS and one row on that block
alone: signoff/indmux_bias.toml the lock's start-up rows on the extracted bias,
signoff/indmux_follower.toml the follower's settling of a 1 V step into 10 pF within 5 us, and
signoff/indmux_ls.toml both edges of the level shifter within 50 ns at dvdd 1.08 V and avdd
3.6 V. signoff/indmux_macro.toml checks the whole drawn macro with the sequencer's routed
cells: DRC, LVS against cells/indmux.spice, its LEF, and the power-down current of the whole
extracted macro with the clock stopped, and plants one fault in the top level, the pcasc
track drawn from the core's pin alone, which LVS catches.

signoff/pending holds three rows of the project's own: oxide_run, the list of hv devices whose
terminal pairs exceed avdd in whole-circuit runs; leaves_extracted, the drawn bias, follower and level shifter left out of the
layouts of signoff/indmux.toml because the operating point does not converge with them
extracted, with what was tried; and the kit's DRC deck, which misses a Metal1 spacing and part
of LU.b, so that tools/rules.py stands in for those rules. CI prints that list.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machine (read
`signoff help`). It runs the benches at the locked corners and holds each figure to the
specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. A row
listed in signoff/pending makes the verdict at best SIGNOFF OPEN. In CI every configuration
ends in SIGNOFF PASS. oxide_run and drc_deck are checks of the project's own that signoff
does not run, leaves_extracted is a build step not yet done, and CI prints them.

The configuration signoff/indmux.toml, of kind models, holds every row of the
specification. It includes signoff/indmux.limits.toml, the project's copy of the locked
corners and rows, and gives the core its layout, so that every bench simulates it
extracted; the other blocks run from their schematics (leaves_extracted in signoff/pending). Bench model, bench startup and bench
flow are command benches: the first fits and checks the channel model at each corner, the
second finds the start-up devices in the netlist it is given, and the third prints the
figures of the sequencer's flow. signoff/indmux_core.toml, signoff/indmux_bias.toml,
signoff/indmux_follower.toml, signoff/indmux_ls.toml and signoff/indmux_macro.toml, of kind
analog, include their locked limits files and check the drawn blocks and the macro. The six
planted faults are patches under tests/faults/.

## Use

Both commands do every set-up step on a fresh design machine. They install make and, through
`make setup`, Debian's python3-venv, python3-numpy, python3-pytest and python3-matplotlib,
and make build/venv from /usr/bin/python3 with the system's packages visible, for the
measurement code. The venv takes the Python module of the installed KLayout, and pip adds
klayout 0.30.12 only where that module cannot be imported. The design tools are not
installed and must be on the machine: ngspice, Yosys, Icarus Verilog, KLayout, Magic, netgen,
OpenVAF, OpenROAD with the stock flow in FLOW_HOME (for bench flow) and `signoff`.
PDK_ROOT must name the root of the PDKs, the folder that holds ihp-sg13g2 (on the design
machine `echo $PDK_ROOT` gives /opt/pdk). Every kit file is reached through it.

```
apt-get update && apt-get install -y make && make main
apt-get update && apt-get install -y make && make test
```

The last run used the versions below, each as its own version command reports it on the
design machine. The Python packages are read with
`build/venv/bin/python3 -c "import numpy, pytest, matplotlib, klayout; print(numpy.__version__, pytest.__version__, matplotlib.__version__, klayout.__version__)"`.

| tool | version | command | source |
|---|---|---|---|
| ngspice | 45 | `ngspice --version` | design machine |
| Yosys | 0.69+post | `yosys -V` | design machine |
| Icarus Verilog | 13.0 (stable) | `iverilog -V` | design machine |
| KLayout | 0.30.8 | `klayout -v` | design machine |
| Magic | 8.3.629 | `magic --version` | design machine |
| netgen | 1.5.321 | `netgen -batch quit` | design machine |
| OpenVAF | OpenVAF-reloaded, version reported as unknown | `openvaf --version` | design machine |
| OpenROAD | 26Q2 | `openroad -version` | design machine |
| signoff | 1.6c | `signoff --version` | design machine |
| Python | 3.13.5 | `build/venv/bin/python3 --version` | /usr/bin/python3 of the design machine, the base of build/venv (Debian python3-venv, `make setup`) |
| numpy | 2.2.4 | `numpy.__version__` | Debian python3-numpy, `make setup` |
| pytest | 8.3.5 | `pytest.__version__` | Debian python3-pytest, `make setup` |
| matplotlib | 3.10.1+dfsg1 | `matplotlib.__version__` | Debian python3-matplotlib, `make setup` |
| klayout (Python) | 0.30.8 | `klayout.__version__` | the module of the installed KLayout (/usr/lib/klayout/pymod); pip's klayout 0.30.12 where it is missing |

The design machine also holds Debian's Icarus Verilog 12.0 in /usr/bin. The one in
/usr/local/bin, 13.0, comes first on PATH and is the one used.

`make main` synthesises the sequencer, draws the core and runs the whole circuit at tt with
the four channels read in turn (bench scan), with the clock running throughout. It says what
it runs and about how long that takes before the simulation starts. At the end it prints
the applied and the recovered photocurrent of each channel and says that channel 0 is the calibration, whose slope sets volts
per charge, so it recovers its applied 10 nA exactly. The figures (slope_N_v_per_ms,
recovered_N_na, error_N_pct and error_pct) come before those lines. Bench scan at tt in CI's run
of the commit that brought the gain modes printed:

```
channel 0 is the calibration: its slope sets volts per charge, so it recovers its applied current exactly
channel 0: applied 10 nA, recovered 10 nA
channel 1: applied 5 nA, recovered 4.915 nA
channel 2: applied 2.5 nA, recovered 2.453 nA
channel 3: applied 7.5 nA, recovered 7.393 nA
```

`make main` typically takes about 5 minutes of wall time, nearly all of it in the one
simulation. `make test` builds everything
that plain `make` builds and runs the Python tests and the sequencer's testbench on the RTL
and on the gate netlist. Other targets:

| target | what it does |
|---|---|
| `make signoff` | the whole sign-off of signoff/indmux.toml |
| `make layout` | draws the core, the bias, the follower and the level shifter into build/gds/ |
| `make layout-macro` | draws the whole macro into build/gds/indmux.gds, after the blocks and the sequencer's flow |
| `make lef` | the macro's LEF abstract, build/lef/indmux.lef, written by Magic from the built GDS |
| `make example` | one integration of 1 nA in a plain ngspice deck with the kit's typical models, outside signoff |
| `make rules` | the project's LU.b and wide-metal spacing script on the drawn core, bias and level shifter (run by CI) |
| `make plots` | every plot of doc/plots, each from the run in its caption |
| `make model` | compiles the channel's Verilog-A model with OpenVAF (part of plain `make`) |
| `make -j4 model-records` | fits the model at each corner and runs the long records of doc/model_records.rst |
| `make flow` | the sequencer through the kit's stock OpenROAD flow, with its figures |
| `make figures` | the tables of doc/figures.rst and of this README from the last `make signoff` |
| `make chart` | the gm*ro chart |
| `make crossings` | every block's shortest bench at the crossings that no locked corner holds (doc/crossings.rst) |
| `make oxide` | every terminal pair of every hv device against avdd over whole-circuit runs, one with 1 uA on a deselected input (doc/oxide.rst) |
| `make macro` | the macro with the sequencer as kit transistors, at tt |

CI (.ci/run) installs make with apt-get and runs `make setup`, which installs the rest as
above, and expects the design tools on the machine. It then runs `make test` and `make
rules`, then `signoff run` on each configuration in signoff/, and prints signoff/pending. On
a clean clone with an empty HOME it took 1142 s of wall time on 8 cores, most of it in the
sign-off of indmux (910 s for the rows and 180 s for its three planted faults).

## Simulation notes

The whole-circuit benches (wake, function, scan, supply) run the sequencer in ngspice's
d_cosim with Icarus, from the synthesised gate netlist and the kit's Verilog models, with a
kit buffer as transistors on each of its outputs, so that no ideal source drives an analog
block. The sequencer as kit cells in transistors stalls the whole-circuit transient at clock
edges (doc/failures.rst). Its transistor netlist, cells/indmux_seq.spice (176 cells), is
written by `make seq-netlist` from the flow's final netlist, so that it matches the macro's
layout, and stays the macro's netlist in cells/indmux.spice, which LVS of the whole macro
matches and `make macro` runs at tt, outside CI. In ngspice that netlist's sequencer does not get
through WAKE (doc/failures.rst), so `make example` runs the analog front end with the sequencer
in d_cosim, as the benches do. ngspice warns "redefinition of .subckt sg13g2_inv_1" in signoff's runs, because signoff's
cells file carries the kit inverter once for each block that uses it; both copies are the
kit's own. Bench wake starts from a supply ramp,
dvdd before avdd, and runs under the gear method; bench function (700 us) takes about
100 s at one corner.

## Layout

| path | contents |
|---|---|
| cells/ | one block a file, hand-written SPICE; indmux_seq.spice is generated; indmux.v is the macro's Verilog blackbox |
| layout/ | the klayout.db scripts of the core, the bias, the follower, the level shifter and the macro, what they share, the LEF script, the make rules and the plot |
| examples/ | a plain ngspice deck of one integration, for a chip team (`make example`) |
| rtl/ | the sequencer, its testbench, its synthesis and SPICE netlist scripts, its make rules |
| model/ | the channel's Verilog-A model |
| flow/ | the sequencer's configuration, constraints and timing script for the stock OpenROAD flow |
| benches/ | ngspice decks, the photodiode bench model, the d_cosim stand-in of the sequencer |
| indmux/ | measurement code for the benches (slopes, windows, swing, oxide stress, the model's fit, the flow's figures) |
| tools/ | the gm*ro chart, the kit cells' SPICE pin order, crossings, oxide, coupling, rules, plots, model records, figure tables |
| tests/ | pytest tests, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the configurations, the copies of the lock, and the pending list |
| doc/ | datasheet and its figure tables, layout, design review, failures, crossings, oxide list, model records, plots |
