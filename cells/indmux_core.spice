* indmux core: four channels on one drain with the cascode load

.include indmux_channel.spice

.subckt indmux_core in0 in1 in2 in3 drain pbias pcasc ncasc rst0 rst1 rst2 rst3
+ sh0 sh1 sh2 sh3 row0 row1 row2 row3 vclamp pd pd_n mode_low mode_mid mode_low_n mode_mid_n avdd avss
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

* mode units
* each mode's gain resistor draws v_az / R_L from the drain, which the input device would lose
* and its 1/gm move with. an eighth unit joins the load in the default mode and, with a quarter
* unit, three eighths in the low-gain mode, so the input device's current stays as in the
* high-gain mode (v_az / 4 R_seg is 0.13 ua at tt, an eighth unit 0.127 ua).
XMcompa compa pbias unitca avdd sg13_hv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; eighth of a unit
XRunitca unitca avdd avss rhigh w=0.5u l=768u
XMswa1 cascode mode_low_n compa avdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMswa2 cascode mode_mid_n compa avdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMcompb compb pbias unitcb avdd sg13_hv_pmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; quarter of a unit
XRunitcb unitcb avdd avss rhigh w=0.5u l=384u
XMswb cascode mode_low_n compb avdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input cascode
* the gain resistor must set the output resistance, so the input side is cascoded to many
* times its value and r_o of the input device no longer enters the gain. at l 1u the input
* side gave about 50 times R_L at fast_hot, and the high-gain mode lost 2% to it.
XMncas drain ncasc mid avss sg13_hv_nmos w=40u l=4u ng=2 as=6.8p ad=7.6p ps=42.04u pd=41.52u ; density of the ncasc diode

* degeneration and gain resistor
* gain = R_L / (n rsrc + 1/gm), all rhigh like the bias resistor, and gm, near ln K / R_B, tracks them
XRsrc tail avss avss rhigh w=0.5u l=18u ; a few times 1/gm of the input device, linearises it
* R_L is four like segments from drain, switched to avss at a tap: the first alone in the
* low-gain mode, two in the default mode and all four in the high-gain mode, where the
* dummy switch puts the same on-resistance in the path
XRl1 drain tap1 avss rhigh w=0.5u l=550u ; drawn as one bent device, like each segment
XRl2 tap1 tap2 avss rhigh w=0.5u l=550u
XRl3 tap2 tap3 avss rhigh w=0.5u l=550u
XRl4 tap3 tap4 avss rhigh w=0.5u l=550u
XMslow tap1 mode_low avss avss sg13_hv_nmos w=10u l=0.6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; about 1 kohm, 0.1% of a segment
XMsmid tap2 mode_mid avss avss sg13_hv_nmos w=10u l=0.6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMsfix tap4 avdd avss avss sg13_hv_nmos w=10u l=0.6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends indmux_core
