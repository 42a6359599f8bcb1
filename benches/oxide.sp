oxide: whole macro through every state with lit, clamped deselected channels and a saturated output
.include indmux_cosim.spice
.include photodiode.spice
* trapezoidal, which takes half the time points of gear here
* reltol 1e-4: at 1e-3 the lit cathode's power-down device stopped the 1 uA run at slow_cold
* with "timestep too small" on in0 as avdd ramped
.options method=trap reltol=1e-4

vavdd avdd 0 pwl(0 0 1u 0 11u {vdd})
vdvdd dvdd 0 pwl(0 0 1u {vdd_d})

* off until 150 us, wake, integrate to the rail, restart, channel 1, integrate, power-down at 420 us
vclock clock_in 0 pulse(0 {vdd_d} 0.5u 2n 2n 0.498u 1u)
vclocken clock_enable 0 pwl(0 0 147.25u 0 147.252u {vdd_d} 186.25u {vdd_d} 186.252u 0
+ 259.25u 0 259.252u {vdd_d} 282.25u {vdd_d} 282.252u 0 299.25u 0 299.252u {vdd_d} 322.25u {vdd_d} 322.252u 0)
xclock clk clock_in clock_enable dvdd 0 sg13g2_and2_1
vreset reset_in 0 pwl(0 0 20.2u 0 20.202u {vdd_d})
xreset rst_n reset_in dvdd 0 sg13g2_buf_1
vpd pd_in 0 pwl(0 {vdd_d} 150u {vdd_d} 150.002u 0 420u 0 420.002u {vdd_d})
xpd pd pd_in dvdd 0 sg13g2_buf_1
vstart start_in 0 pwl(0 0 260.2u 0 260.202u {vdd_d} 263.2u {vdd_d} 263.202u 0)
xstart start start_in dvdd 0 sg13g2_buf_1
vsel0 sel0_in 0 pwl(0 0 300.2u 0 300.202u {vdd_d})
xsel0 sel0 sel0_in dvdd 0 sg13g2_buf_1
vlow low_in 0 0
xlow low low_in dvdd 0 sg13g2_buf_1
xbusy busy_n busy dvdd 0 sg13g2_inv_1

* every input lit; channels 2 and 3 are never selected and sit at their clamps
* overload=1 (signoff sim --at overload=1) drives channel 3 with 1 uA for the whole run
.param overload = 0
iphoto0 in0 0 dc 10n
iphoto1 in1 0 dc 10n
iphoto2 in2 0 dc 10n
iphoto3 in3 0 dc {overload > 0.5 ? 1u : 1n}
xpd0 in0 0 photodiode
xpd1 in1 0 photodiode
xpd2 in2 0 photodiode
xpd3 in3 0 photodiode

xdut in0 in1 in2 in3 out clk rst_n pd sel0 low start low low busy dvdd avdd 0 indmux_cosim
cload out 0 10p

.control
set num_threads=1
save allv
tran 0.1u 460u 0 0.5u
write oxide.raw
meas tran saturated_v max v(out) from=186u to=260u
meas tran busy_end_v find v(busy) at=459u
meas tran cathode3_min_v min v(in3)
.endc
.end
