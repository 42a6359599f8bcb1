* indmux core: four channels on one drain with the cascode load

.include indmux_channel.spice

.subckt indmux_core in0 in1 in2 in3 drain pbias pcasc rst0 rst1 rst2 rst3
+ sh0 sh1 sh2 sh3 row0 row1 row2 row3 vclamp avdd avss
Xch0 in0 node0 drain rst0 sh0 row0 vclamp avdd avss indmux_channel
Xch1 in1 node1 drain rst1 sh1 row1 vclamp avdd avss indmux_channel
Xch2 in2 node2 drain rst2 sh2 row2 vclamp avdd avss indmux_channel
Xch3 in3 node3 drain rst3 sh3 row3 vclamp avdd avss indmux_channel

* cascode load
XMsrc cascode pbias avdd avdd sg13_hv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 4 bias units, 5 ua
XMcas drain pcasc cascode avdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* gain setting shunt
XRload drain avss avss rhigh w=0.5u l=260u ; lowers the load to set the gain with ro of the input device
.ends indmux_core
