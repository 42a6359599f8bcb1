* indmux_core, hand-written for the coupling tests
.subckt indmux_core in0 in1 in2 in3 drain avss
X0 drain node0 xch0_source avss sg13_hv_nmos w=10u l=1u
Cw0 node0 node1 1.5e-15
Cw1 node1 node0 0.5f
Cw2 node0 xch2_node 0.25f
Cw3 node3 node1 3.2f
Cw4 drain node0 0.9f
Cw5 node3 drain 4.5f
Cw6 in0 node1 0.3f
Cw7 in1 node0 0.7f
Cw8 in2 avss 5f
Cw9 in0 node0 2f
Cw10 xch2_node avss 1p
+
.ends indmux_core
