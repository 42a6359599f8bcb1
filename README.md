# indmux

indmux is a hard macro for an ambient-light sensor on IHP SG13G2. It reads four on-chip
photodiodes through one integrating channel, with sg13_hv MOS on a 3.0 to 3.6 V analog
supply from -40 to 125 C. Each photodiode discharges its own 10 pF integration node (two
5 pF cap_cmim units) at the gate of its own input device. The four input devices share one
drain and one cascode PMOS load, and each has its row-select transistor in its source, so
the multiplexer sits inside the common-source gain stage. Reset ties the selected gate to
the shared drain, which auto-zeroes the stage at every corner, and integration then moves
OUT upward. A PMOS source follower in its own well drives OUT into 10 pF. A self-biased beta
multiplier with a start-up sets every current, and a SystemVerilog sequencer on
sg13g2_stdcell restarts the bias, holds reset and releases the shutter through 13
cross-coupled level shifters.

```
 in0..in3 (photodiode cathodes)
    |  shutter
    +--------+------------------+ node: 2 x 5 pF cap_cmim + input gate
             |  reset T-switch  |
 avdd ---[cascode PMOS load]----+---- drain ---[PMOS follower, own well]--- out (10 pF)
          [rhigh shunt to avss] |
                           [input NMOS] x4, drains joined
                                |
                           [row-select NMOS] x4
                                |
                               avss
 bias: beta multiplier, start-up, power-down  -> pbias, pcasc, pfollow
 sequencer (sg13g2_stdcell, dvdd) -> 13 level shifters -> rst, sh, row, pd
```

The design, its ports and its figures are in doc/datasheet.rst. Design decisions that came
from failures are in doc/failures.rst, and the design review's findings with the run that
covers each are in doc/design_review.rst.

## Results

Every figure below comes from one run of `signoff run signoff/indmux.toml` on the
schematic (hand-written SPICE of every analog block with estimated wire loads, and the kit's
standard cells as transistors). In the whole-circuit rows (function, scan, supply) the
sequencer runs in d_cosim behind kit buffers, as described under Simulation notes. Nothing
is extracted from a layout yet. The limits are the
specification's.

| row | limit | tt | slow_cold | fast_hot | fast_warm |
|---|---|---|---|---|---|
| gain, node to OUT (dB) | 24 to 40 | 32.37 | 33.90 | 29.34 | 30.16 |
| recovery error, 300 pA to 10 nA (%) | at most 10 | 0.054 | 0.11 | 0.012 | 0.030 |
| recovery error at 100 pA (%) | at most 10 | 0.0048 | 0.0073 | (not a row) | 0.11 |
| crosstalk, 10 nA step on a deselected input (%) | at most 1 | 0.31 | 0.32 | 0.27 | 0.30 |
| wake-up to 1% with reset held (us) | at most 20 | 2.80 | 4.22 | 1.91 | 1.97 |
| avdd current, active (uA) | at most 40 at tt | 20.2 | | | |
| avdd current, power-down (uA) | at most 1 at fast_hot | | | 0.017 | |
| whole circuit, OUT swing at 1 nA (V) | at least 0.7 | 1.89 | 1.52 | 1.63 | 1.62 |
| whole circuit, four-channel scan error (%) | at most 10 at tt | 0.064 | | | |
| reset loop phase margin (deg) | at least 60 | 90.9 | 90.8 | 91.4 | 91.3 |
| bias start-up to 90% (us) | at most 10 | 0.90 | 1.05 | 0.84 | 0.77 |
| start-up current once up (nA) | at most 10 | 0.00018 | 0.0000093 | 0.064 | 0.014 |
| sequencer bench failures and unknowns | 0 | 0 and 0 | | | |
| channel-to-channel gain sigma, 20 seeds (dB, stretch) | at most 0.3 | 0.0053 | | | |

Four rows have no figure yet, because their parts are not built: the model's gain against
the transistors and the sequencer's OpenROAD flow (routing violations, setup and hold
slack). They stand in signoff/pending with every other part of the specification that is
not built, and CI prints that list.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machine (read
`signoff help`). It runs the benches at the locked corners and holds each figure to the
specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. While
signoff/pending holds a row the verdict is at best SIGNOFF OPEN.

The configuration is signoff/indmux.toml, of kind models, and it includes
signoff/indmux.limits.toml, the project's copy of the locked corners and rows.

## Use

Both commands do every set-up step on a fresh machine with the design tools (ngspice,
Yosys, Icarus Verilog and `signoff`), installing Debian's packages and a Python for the
measurement code under build/.

```
apt-get update && apt-get install -y make && make main
apt-get update && apt-get install -y make && make test
```

`make main` synthesises the sequencer and runs the whole circuit at tt with the four
channels read in turn (bench scan). It prints the recovered photocurrent of each channel
(recovered_N_na), with channel 0 as the calibration. `make test` runs the Python tests, the
sequencer's testbench on the RTL and on the gate netlist. `make signoff` runs the whole
sign-off, `make chart` remakes the gm*ro chart, and `make crossings` runs the level
shifter's bench at the process, supply and temperature crossings that no locked corner
holds.

CI (.ci/run) installs what it uses, runs `make test`, then `signoff run` on each
configuration in signoff/, and prints signoff/pending. On a clean clone with an empty HOME
it took 216 s of wall time on 8 cores (19 minutes of CPU), most of it in the sign-off run.

## Simulation notes

The whole-circuit benches (function, scan, supply) run the sequencer in ngspice's d_cosim
with Icarus, from the synthesised gate netlist and the kit's Verilog models, with a kit
buffer as transistors on each of its outputs, so that no ideal source drives an analog
block. The sequencer as 84 kit cells in transistors took 133 s of CPU for 40 clock cycles
alone (3.3 s a cycle at tt, step capped at 10 ns). The whole circuit with it ran 36 us, 34
clock cycles, in 112 s at tt with the step capped at 10 ns, and with any larger cap it
stopped with "timestep too small" at a clock edge (doc/failures.rst). With d_cosim, bench
function (700 us) takes about 100 s at one corner. Its transistor netlist,
cells/indmux_seq.spice, is generated from the RTL by `make seq-netlist` and stays the
macro's netlist in cells/indmux.spice. That netlist was checked only by a 2 us hand run at
tt, which held the macro in OFF under rst_n; no bench runs it.

## Layout

| path | contents |
|---|---|
| cells/ | one block a file, hand-written SPICE; indmux_seq.spice is generated |
| rtl/ | the sequencer, its testbench, its synthesis script and make rules |
| benches/ | ngspice decks, the photodiode bench model, the d_cosim stand-in of the sequencer |
| indmux/ | measurement code for the benches (slopes, windows, recovered current) |
| tools/ | the gm*ro chart, the gate netlist to SPICE converter, the crossing runs, plots |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| signoff/ | the configuration, the copy of the lock, and the pending list |
| doc/ | datasheet, design review, failures, plots |
