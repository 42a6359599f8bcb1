psrr: 100 mV avdd step halfway through the 1 nA window of channel 0, against the same run without it
.include ../cells/indmux_afe.spice
.include photodiode.spice
.options abstol=1e-15

* avdd steps toward the middle of the supply range, up from 3.0 and 3.3 V and down from 3.6 V,
* with a 1 us edge at the time held on node at
.param step = {vdd < 3.45 ? 0.1 : -0.1}
vat at 0 dc 1
von on 0 dc 0
bavdd avdd 0 V = {vdd} + v(on) * {step} * min(max((time - v(at)) / 1u, 0), 1)
vdvdd dvdd 0 {vdd_d}

vhigh high_in 0 {vdd_d}
vlow low_in 0 0
xhigh high high_in dvdd 0 sg13g2_buf_1
xlow low low_in dvdd 0 sg13g2_buf_1
* gain mode, 0 low, 1 the default, 2 high (signoff sim --at mode=0)
.param mode = 1
vmlow mlow_in 0 {mode == 0 ? vdd_d : 0}
vmmid mmid_in 0 {mode == 1 ? vdd_d : 0}
xmlow mlow mlow_in dvdd 0 sg13g2_buf_1
xmmid mmid mmid_in dvdd 0 sg13g2_buf_1

* reset released at 20 us
vrst rst_in 0 pwl(0 {vdd_d} 20u {vdd_d} 20.002u 0)
xrst rst0 rst_in dvdd 0 sg13g2_buf_1

iphoto in0 0 dc 1n
* deselected inputs lit and held at their clamp: a dark one floats at femtoamperes,
* and the operating point does not converge
ilit1 in1 0 dc 1n
ilit2 in2 0 dc 1n
ilit3 in3 0 dc 1n
xpd0 in0 0 photodiode
xpd1 in1 0 photodiode
xpd2 in2 0 photodiode
xpd3 in3 0 photodiode

xdut in0 in1 in2 in3 out drain rst0 low low low high high high high high low low low low mlow mmid dvdd avdd 0 indmux_afe
cload out 0 10p

* the step time is the middle of the window that the run without the step crosses, so it
* follows each corner's volts per charge
.control
set num_threads=1
save v(out) v(rst0) v(avdd) v(xdut.xcore.xch0_source)

tran 0.5u 570u 0 0.5u
* xch0_source exists in the extracted core alone (the schematic names it xch0.source)
meas tran core_source_v find v(xdut.xcore.xch0_source) at=10u
meas tran out_az find v(out) at=19.5u
let bottom = out_az + 0.05
let top = out_az + 0.75
meas tran window_start when v(out)=$&bottom rise=1 td=20u
meas tran window_stop when v(out)=$&top rise=1 td=20u
let middle = (window_start + window_stop) / 2
wrdata out_flat.txt v(out) v(rst0) v(avdd)

alter vat dc = $&middle
alter von dc = 1
tran 0.5u 570u 0 0.5u
wrdata out_step.txt v(out) v(rst0) v(avdd)
.endc
.end
