recovery: photocurrent from the output slope, dark run, 1 nA calibration, then 100 pA to 10 nA on channel 0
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

* reset released at 20 us
vrst rst_in 0 pwl(0 {vdd_d} 20u {vdd_d} 20.002u 0)
xrst rst0 rst_in dvdd 0 sg13g2_buf_1

iphoto in0 0 dc 0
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

* each run lasts about 0.55 pC over its current, enough for 24 dB with margin
.control
set num_threads=1
save v(out) v(rst0) v(xdut.xcore.xch0_source)

alter iphoto dc = 0
tran 5u 11.02m 0 5u
* xch0_source is a net of the extracted core alone; the schematic names it xch0.source
meas tran core_source_v find v(xdut.xcore.xch0_source) at=10u
wrdata out_dark.txt v(out) v(rst0)
destroy all

alter iphoto dc = 1n
tran 0.5u 570u 0 0.5u
wrdata out_1n.txt v(out) v(rst0)
destroy all

alter iphoto dc = 100p
tran 5u 5.52m 0 5u
wrdata out_100p.txt v(out) v(rst0)
destroy all

alter iphoto dc = 300p
tran 2u 1.85m 0 2u
wrdata out_300p.txt v(out) v(rst0)
destroy all

alter iphoto dc = 3n
tran 0.2u 205u 0 0.2u
wrdata out_3n.txt v(out) v(rst0)
destroy all

alter iphoto dc = 10n
tran 0.1u 80u 0 0.1u
wrdata out_10n.txt v(out) v(rst0)
.endc
.end
