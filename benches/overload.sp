overload: channel 2 integrates 1 nA while deselected channel 1 steps from 1 nA to 1 uA at the start of the window
.include ../cells/indmux_afe.spice
.include photodiode.spice
.options abstol=1e-15

vavdd avdd 0 {vdd}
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

* reset of channel 2 released at 20 us
vrst rst_in 0 pwl(0 {vdd_d} 20u {vdd_d} 20.002u 0)
xrst rst2 rst_in dvdd 0 sg13g2_buf_1

* photocurrents
iphoto in2 0 dc 1n
* channel 1 rises from 1 nA to 1 uA over 1 us, starting at the time held on node at
vat at 0 dc 1
von on 0 dc 0
bstep in1 0 I = 1n + v(on) * (1u - 1n) * min(max((time - v(at)) / 1u, 0), 1)
* deselected inputs lit and held at their clamp: a dark one floats at femtoamperes,
* and the operating point does not converge
ilit0 in0 0 dc 1n
ilit3 in3 0 dc 1n
xpd0 in0 0 photodiode
xpd1 in1 0 photodiode
xpd2 in2 0 photodiode
xpd3 in3 0 photodiode

xdut in0 in1 in2 in3 out drain low low rst2 low high high high high low low high low low mlow mmid dvdd avdd 0 indmux_afe
cload out 0 10p

* the step time is the start of the window that the run without the step crosses
.control
set num_threads=1
save v(out) v(rst2) v(in1) v(at) v(xdut.xcore.xch0_source)

tran 0.5u 570u 0 0.5u
* xch0_source exists in the extracted core alone (the schematic names it xch0.source)
meas tran core_source_v find v(xdut.xcore.xch0_source) at=10u
meas tran out_az find v(out) at=19.5u
let bottom = out_az + 0.05
meas tran window_start when v(out)=$&bottom rise=1 td=20u
wrdata out_base.txt v(out) v(rst2) v(in1) v(at)

alter vat dc = $&window_start
alter von dc = 1
tran 0.5u 570u 0 0.5u
wrdata out_step.txt v(out) v(rst2) v(in1) v(at)
.endc
.end
