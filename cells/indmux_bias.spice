.subckt indmux_bias pd pd_n pbias pcasc pfollow vclamp avdd avss

* beta multiplier
* K = 8 with the rppd in the source of the wide side, near weak inversion so
* that the current is close to n Vt ln(8) / R (1.25 uA at tt).
* the pmos pair is the w=2u l=4u unit that the core and follower copy.
xmn1 nbias nbias avss avss sg13_hv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xmn2a pbias nbias nres avss sg13_hv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xmn2b pbias nbias nres avss sg13_hv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xmn2c pbias nbias nres avss sg13_hv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xmn2d pbias nbias nres avss sg13_hv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xmn2e pbias nbias nres avss sg13_hv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xmn2f pbias nbias nres avss sg13_hv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xmn2g pbias nbias nres avss sg13_hv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xmn2h pbias nbias nres avss sg13_hv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xres nres avss avss rppd w=1u l=190u
xmp1 nbias pbias avdd avdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp2 pbias pbias avdd avdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* follower bias
* the copy is 36u rather than 40u because its drain sits near 2.2 V against
* 0.56 V on xmn1, which alone would raise pfollow's unit current by 12%.
xmn3 pfollow nbias avss avss sg13_hv_nmos w=36u l=2u as=12.2p ad=12.2p ps=72.7u pd=72.7u
xmp3 pfollow pfollow avdd avdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cascode bias
* l=12u leaves 0.32 V (slow_cold) to 0.5 V (fast_hot) across the w=8u l=4u
* source, at least 90 mV above its saturation voltage.
xmn4 pcasc nbias avss avss sg13_hv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xmp4 pcasc pcasc avdd avdd sg13_hv_pmos w=2u l=12u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cathode clamp bias
* one pmos unit into a wide diode in weak inversion. the clamp devices copy it at 1/80 of its
* w/l, so a clamped cathode sits within tens of millivolts of ground at 10 na.
xmp5 vclamp pbias avdd avdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn5 vclamp vclamp avss avss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u

* decoupling
* mim rather than mos capacitors: a mos capacitor on a node held at its rail in power-down is
* depleted, and the power-down switches' edges then kicked pbias, pcasc and pfollow up to
* 89 mV above avdd and vclamp 75 mV below avss
xcb pbias avdd cap_cmim w=25u l=25u
xcc pcasc avdd cap_cmim w=25u l=25u
xcf pfollow avdd cap_cmim w=25u l=25u
xcv vclamp avss cap_cmim w=25u l=25u
xcn nbias avss cap_cmim w=25u l=25u

* power-down
xpdb pbias pd_n avdd avdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdc pcasc pd_n avdd avdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdf pfollow pd_n avdd avdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdv vclamp pd avss avss sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdn nbias pd avss avss sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* start-up
* starty is set high by xcy at power-up and by xmreset in power-down, and
* then xmstart pulls pbias down. the sense pair (twice xmn1) pulls starty
* low against the weak keeper only once the nmos side carries current, not
* as soon as pbias moves, so xmstart cannot let go of a loop that has not
* started. sense exceeds keeper at least 3.5 times at the operating point.
* xmstart is weak and long to limit the current overshoot at wake-up.
* the inverter is l=4u because with l=1u its fast edge stopped ngspice with
* 'timestep too small' at fast_hot.
xmstart pbias starty nstart avss sg13_hv_nmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsten nstart pd_n avss avss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsensea starty nbias avss avss sg13_hv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xsenseb starty nbias avss avss sg13_hv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xkeep starty startx avdd avdd sg13_hv_pmos w=0.3u l=80u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmreset starty pd_n avdd avdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp startx starty avdd avdd sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvn startx starty avss avss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcy avdd starty cap_cmim w=10u l=10u

.ends indmux_bias
