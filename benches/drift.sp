drift: volts per charge of channel 0 at 1 nA after dark subtraction, at four temperatures of the corner's process and supply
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

* the dark runs need only the span of the 1 nA window, over which their slope is fitted
* reset re-reads the deck, which puts back the corner's temperature, drops every alter and
* forgets the save list, so each run sets all three again
.control
set num_threads=1

* -40 C
reset
save v(out) v(rst0) v(xdut.xcore.xch0_source)
option temp=-40
tran 2u 600u 0 2u
* xch0_source exists in the extracted core alone (the schematic names it xch0.source)
meas tran core_source_v find v(xdut.xcore.xch0_source) at=10u
wrdata out_dark_-40c.txt v(out) v(rst0)
reset
save v(out) v(rst0)
option temp=-40
alter iphoto dc = 1n
tran 0.5u 570u 0 0.5u
wrdata out_1n_-40c.txt v(out) v(rst0)

* 27 C
reset
save v(out) v(rst0)
option temp=27
tran 2u 600u 0 2u
wrdata out_dark_27c.txt v(out) v(rst0)
reset
save v(out) v(rst0)
option temp=27
alter iphoto dc = 1n
tran 0.5u 570u 0 0.5u
wrdata out_1n_27c.txt v(out) v(rst0)

* 85 C
reset
save v(out) v(rst0)
option temp=85
tran 2u 600u 0 2u
wrdata out_dark_85c.txt v(out) v(rst0)
reset
save v(out) v(rst0)
option temp=85
alter iphoto dc = 1n
tran 0.5u 570u 0 0.5u
wrdata out_1n_85c.txt v(out) v(rst0)

* 125 C
reset
save v(out) v(rst0)
option temp=125
tran 2u 600u 0 2u
wrdata out_dark_125c.txt v(out) v(rst0)
reset
save v(out) v(rst0)
option temp=125
alter iphoto dc = 1n
tran 0.5u 570u 0 0.5u
wrdata out_1n_125c.txt v(out) v(rst0)
.endc
.end
