.subckt indmux_bias pd pd_n pbias pcasc ncasc pfollow vclamp avdd avss

* beta multiplier
* K = 8 with an rhigh resistor in the source of the wide side, near weak inversion, so the
* current is close to n Vt ln(8) / R (0.96 uA at tt) and every copy's gm follows 1/R of the
* core's rhigh gain resistor.
xmn1 nbias nbias avss avss sg13_hv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xmn2a nside nbias nres avss sg13_hv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xmn2b nside nbias nres avss sg13_hv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xmn2c nside nbias nres avss sg13_hv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xmn2d nside nbias nres avss sg13_hv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xmn2e nside nbias nres avss sg13_hv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xmn2f nside nbias nres avss sg13_hv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xmn2g nside nbias nres avss sg13_hv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xmn2h nside nbias nres avss sg13_hv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xres nres avss avss rhigh w=0.5u l=18u
xmp1 pside pbias avdd avdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp2 pbias pbias avdd avdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* beta multiplier cascodes
* each side's cascode is stacked on the other side's diode, so the drains of xmn1 and xmn2 sit
* at the same level, as do those of xmp1 and xmp2, and the current no longer follows avdd
xmn1c ncasb ncasb nbias avss sg13_hv_nmos w=40u l=1u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xmn2cas pcasb ncasb nside avss sg13_hv_nmos w=40u l=1u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xmp2c pcasb pcasb pbias avdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp1c ncasb pcasb pside avdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* follower bias
xmn3 pfollow nbias avss avss sg13_hv_nmos w=36u l=2u as=12.2p ad=12.2p ps=72.7u pd=72.7u
xmp3 pfollow pfollow avdd avdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* load cascode bias
* l=12u leaves 0.32 V (slow_cold) to 0.5 V (fast_hot) across the w=8u l=4u
* source, at least 90 mV above its saturation voltage.
xmn4 pcasc nbias avss avss sg13_hv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xmp4 pcasc pcasc avdd avdd sg13_hv_pmos w=2u l=12u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input cascode bias
* a diode at the core cascode's density on six bias resistors: the input device's drain then
* sits about 0.15 V (at tt, proportional to absolute temperature) above its degenerated source
* its pmos is cascoded too, because the input device's current follows its drain level
xmp6 ncascp pbias avdd avdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp6c ncasc pcasb ncascp avdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn6 ncasc ncasc nlift avss sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrlift nlift liftoff avss rhigh w=0.5u l=108u
* cut in power-down, where ncasc is held at avdd
xpdl liftoff pd_n avss avss sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cathode clamp bias
xmp5 vclamp pbias avdd avdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn5 vclamp vclamp avss avss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half the clamps' w/l

* decoupling
* mim rather than mos capacitors: a mos capacitor on a node held at its rail in power-down is
* depleted, and the power-down switches' edges then kicked pbias, pcasc and pfollow up to
* 89 mV above avdd and vclamp 75 mV below avss
xcb pbias avdd cap_cmim w=25u l=25u
xcc pcasc avdd cap_cmim w=25u l=25u
xcf pfollow avdd cap_cmim w=25u l=25u
xcv vclamp avss cap_cmim w=25u l=25u
xcn nbias avss cap_cmim w=25u l=25u
xck ncasc avss cap_cmim w=25u l=25u

* power-down
xpdb pbias pd_n avdd avdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdc pcasc pd_n avdd avdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdf pfollow pd_n avdd avdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdv vclamp pd avss avss sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdn nbias pd avss avss sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ncasc goes to avdd rather than avss, so the core's cascode stays on and ties mid to the
* drain held at avss. left floating, mid stopped the whole-circuit transient at slow_cold.
xpdk ncasc pd_n avdd avdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* start-up
* starty is set high by xcy at power-up and by xmreset in power-down, and
* then xmstart pulls pcasb down, which opens both pmos sides at once. the sense pair (twice
* xmn1) pulls starty low against the weak keeper only once the nmos side carries current, not
* as soon as pbias moves, so xmstart cannot let go of a loop that has not
* started. sense exceeds keeper at least 3.5 times at the operating point.
* xmstart is weak and long to limit the current overshoot at wake-up.
* the inverter is l=4u because with l=1u its fast edge stopped ngspice with
* 'timestep too small' at fast_hot.
xmstart pcasb starty nstart avss sg13_hv_nmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsten nstart pd_n avss avss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsensea starty nbias avss avss sg13_hv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xsenseb starty nbias avss avss sg13_hv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xkeep starty startx avdd avdd sg13_hv_pmos w=0.3u l=80u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmreset starty pd_n avdd avdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp startx starty avdd avdd sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvn startx starty avss avss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcy avdd starty cap_cmim w=10u l=10u

.ends indmux_bias
