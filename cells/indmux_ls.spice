.subckt indmux_ls in out out_n dvdd avdd avss

* complement of in
xinv in_n in dvdd avss sg13g2_inv_1

* pull-downs
* 1.08 V of gate drive must beat the loads at ss and sf, -40 C, 3.6 V
xn1 node_x in avss avss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drain sees avdd, so l=0.6u
xn2 node_y in_n avss avss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drain sees avdd, so l=0.6u

* power-up keeper
* while avdd is up and dvdd is not, neither pull-down conducts. without this device node_x
* floated near mid-rail and its output buffer drew about 0.1 mA. the keeper pulls node_y low
* instead, so out is low and out_n high until dvdd comes up.
xk node_y node_x avss avss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ beats the limiter at power-up, off once node_x falls

* current limiters
* kept weak so the pull-down wins with wide margin. at ss and sf, -40 C, avdd 3.6 V and
* dvdd 1.08 V the shifter stops flipping between w=5u and w=5.5u.
xl1 limit_x avss avdd avdd sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 10x below the width that stops flipping
xl2 limit_y avss avdd avdd sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 10x below the width that stops flipping

* cross-coupled loads
xp1 node_x node_y limit_x avdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small gate load on node_y
xp2 node_y node_x limit_y avdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small gate load on node_x

* output buffers
xbn1 out node_x avss avss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 200 fF in under 4 ns at ss 125 C
xbp1 out node_x avdd avdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 200 fF in under 2 ns at ss 125 C
xbn2 out_n node_y avss avss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 200 fF in under 4 ns at ss 125 C
xbp2 out_n node_y avdd avdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 200 fF in under 2 ns at ss 125 C

.ends
