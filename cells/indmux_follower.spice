* indmux output follower

.subckt indmux_follower drain out pfollow avdd avss
XMsrc out pfollow avdd avdd sg13_hv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; 8 bias units, 10 ua
XMf avss drain out out sg13_hv_pmos w=40u l=0.5u ng=4 as=10.2p ad=10.2p ps=45.4u pd=45.4u ; own well on the source, near weak inversion for headroom
XCw out avss cparasitic c=50f
.ends indmux_follower
