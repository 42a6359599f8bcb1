* indmux channel: integration node, input device, row select, reset and shutter

.subckt indmux_tswitch a b on avdd avss
* series pair, midpoint held at avss while off
XMa a on mid avss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small, injection under 1 mV at the node
XMb mid on b avss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate sees full avdd, so l 0.6u
XMm mid off avss avss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, only carries the clamp current of a deselected node

* break before make
* off is made here from on by an inverter whose threshold sits near the nmos threshold, so the
* midpoint is grounded only once the pair is off. driven from the shifter's complement it came
* on first and pulled the node 8 mV low at every release.
XMip off on avdd avdd sg13_hv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, sets the low threshold
XMin off on avss avss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends indmux_tswitch

.subckt indmux_channel in node mid tail drain rst sh row vclamp pd avdd avss
* integration capacitor, two units in parallel
XC1 node avss cap_cmim w=57.7u l=57.7u ; 5 pF, under the 5625 um2 limit of one mim device
XC2 node avss cap_cmim w=57.7u l=57.7u

* input device with row select in its source
XMin mid node source avss sg13_hv_nmos w=20u l=1u ng=2 as=3.4p ad=3.8p ps=22.04u pd=21.52u ; moderate inversion near 0.17 ua/um, l 1u keeps cgd small
XMrow source row tail avss sg13_hv_nmos w=24u l=0.6u ng=4 as=4.08p ad=5.28p ps=28.08u pd=36.72u ; in series with the degeneration, so its avdd-driven gate must move the gain little

* reset to the shared drain
Xreset drain node rst avdd avss indmux_tswitch

* shutter from the photodiode cathode
XMsh in sh node avss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cathode clamp
* a lit deselected cathode is held just above ground from avdd rather than by its own junction,
* so no oxide sees more than avdd and no clamp current enters the substrate. at eight times the
* w/l of the vclamp diode, which carries a quarter unit, it carries 1 ua with the cathode still above ground, and with the cathode
* at the auto-zeroed level it draws under 1 fa even at fast_hot.
XMclamp avdd vclamp in avss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* cathode to avss in power-down
* with the clamp unbiased, a lit cathode would fall to its junction and draw its photocurrent
* from avdd through the clamp. this device returns it from avss instead, a few mV below ground
* at 1 ua, and its leakage when off adds to the dark current of the node.
XMoff in pd avss avss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends indmux_channel
