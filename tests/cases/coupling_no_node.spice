* indmux_core, hand-written: channel 3 has no node net
.subckt indmux_core in0 in1 in2 in3 drain avss
Cw0 node0 node1 1f
Cw1 node2 drain 1f
Cw2 in3 drain 1f
.ends indmux_core
