* indmux core: four channels on one drain with the cascode load

.include indmux_channel.spice

.subckt indmux_core in0 in1 in2 in3 drain pbias pcasc ncasc rst0 rst1 rst2 rst3
+ sh0 sh1 sh2 sh3 row0 row1 row2 row3 vclamp pd pd_n avdd avss
Xch0 in0 node0 mid tail drain rst0 sh0 row0 vclamp pd avdd avss indmux_channel
Xch1 in1 node1 mid tail drain rst1 sh1 row1 vclamp pd avdd avss indmux_channel
Xch2 in2 node2 mid tail drain rst2 sh2 row2 vclamp pd avdd avss indmux_channel
Xch3 in3 node3 mid tail drain rst3 sh3 row3 vclamp pd avdd avss indmux_channel

* cascode load
* four copies of the bias unit, each a long pmos over an rhigh source resistor, so the load
* is a 4:1 ratio of like devices and the resistors cut its flicker noise
XMsrca cascode pbias unita avdd sg13_hv_pmos w=8u l=16u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; long for low flicker, 0.96 ua each at tt
XMsrcb cascode pbias unitb avdd sg13_hv_pmos w=8u l=16u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMsrcc cascode pbias unitc avdd sg13_hv_pmos w=8u l=16u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMsrcd cascode pbias unitd avdd sg13_hv_pmos w=8u l=16u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRunita unita avdd avss rhigh w=1u l=192u ; about 0.25 V at tt
XRunitb unitb avdd avss rhigh w=1u l=192u
XRunitc unitc avdd avss rhigh w=1u l=192u
XRunitd unitd avdd avss rhigh w=1u l=192u
XMcas drain pcasc cascode avdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* the cascode node to avdd in power-down
* with the units and XMcas off it floated, and the power-down edges kicked it 0.49 V above
* avdd against the grounded drain. held at avdd, no unit sees a voltage and XMcas sees avdd.
XMpark cascode pd_n avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; smallest, off with its gate at avdd while active

* input cascode
* the gain resistor must set the output resistance, so the input side is cascoded to many
* times its value and r_o of the input device no longer enters the gain
XMncas drain ncasc mid avss sg13_hv_nmos w=20u l=1u ng=2 as=3.4p ad=3.8p ps=22.04u pd=21.52u ; density of the ncasc diode

* degeneration and gain resistor
* gain = rload / (n rsrc + 1/gm), all rhigh like the bias resistor, and gm, near ln K / R_B, tracks them
XRsrc tail avss avss rhigh w=0.5u l=18u ; a few times 1/gm of the input device, linearises it
XRload drain avss avss rhigh w=0.5u l=780u ; drawn as one device in 15 stripes
.ends indmux_core
