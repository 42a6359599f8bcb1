wake: power-down release with reset held, from the clamp, out into 10 pF
.include ../cells/indmux_afe.spice
.include photodiode.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd_d}

vhigh high_in 0 {vdd_d}
vlow low_in 0 0
xhigh high high_in dvdd 0 sg13g2_buf_1
xlow low low_in dvdd 0 sg13g2_buf_1

* power-down released at 10 us
vpd pd_in 0 pwl(0 {vdd_d} 10u {vdd_d} 10.002u 0)
xpd bias_pd pd_in dvdd 0 sg13g2_buf_1

* 10 nA on the selected input pulls its node to the clamp while the load is off
iphoto in0 0 dc 10n
xpd0 in0 0 photodiode
xpd1 in1 0 photodiode
xpd2 in2 0 photodiode
xpd3 in3 0 photodiode

xdut in0 in1 in2 in3 out drain high low low low high high high high high low low low bias_pd dvdd avdd 0 indmux_afe
cload out 0 10p

.control
set num_threads=1
save v(out) v(xdut.xcore.node0)
tran 20n 70u 0 20n
meas tran clamp_v find v(xdut.xcore.node0) at=9u
meas tran final_v find v(out) at=70u
let band = abs(v(out) - final_v) - 0.01 * final_v
meas tran last_out_s when band=0 cross=last
let settle_us = (last_out_s - 10u) * 1e6
print settle_us
.endc
.end
