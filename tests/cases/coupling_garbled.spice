* indmux_core, hand-written: a capacitor with an unreadable value
.subckt indmux_core in0 in1 in2 in3 drain avss
Cw0 node0 node1 1f
Cw1 node2 node3 l.5f
Cw2 in0 in1 in2 in3 drain 1f
.ends indmux_core
