gain: small-signal gain from the integration node to out at the auto-zeroed point
.include ../cells/indmux_afe.spice
.include photodiode.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd_d}

* digital controls through kit buffers
vhigh high_in 0 {vdd_d}
vlow low_in 0 0
vrst rst_in 0 {vdd_d}
xhigh high high_in dvdd 0 sg13g2_buf_1
xlow low low_in dvdd 0 sg13g2_buf_1
* gain mode, 0 low, 1 the default, 2 high (signoff sim --at mode=0)
.param mode = 1
vmlow mlow_in 0 {mode == 0 ? vdd_d : 0}
vmmid mmid_in 0 {mode == 1 ? vdd_d : 0}
xmlow mlow mlow_in dvdd 0 sg13g2_buf_1
xmmid mmid mmid_in dvdd 0 sg13g2_buf_1
xrst rst0 rst_in dvdd 0 sg13g2_buf_1

* node forced only for the small-signal run
vforce force 0 dc 0 ac 1
rforce force in0 1e13
xpd0 in0 0 photodiode
* deselected inputs lit and held at their clamp: a dark one floats at femtoamperes,
* and the operating point does not converge
ilit1 in1 0 dc 1n
ilit2 in2 0 dc 1n
ilit3 in3 0 dc 1n
xpd1 in1 0 photodiode
xpd2 in2 0 photodiode
xpd3 in3 0 photodiode

xdut in0 in1 in2 in3 out drain rst0 low low low high high high high high low low low low mlow mmid dvdd avdd 0 indmux_afe
cload out 0 10p

.control
set num_threads=1
op
* xch0_source is a net of the extracted core alone; the schematic names it xch0.source
let core_source_v = v(xdut.xcore.xch0_source)
print core_source_v
let zeroed = v(xdut.xcore.node0)
print zeroed v(out) v(drain)
alter vforce dc = zeroed
alter rforce = 1
alter vrst dc = 0
ac dec 10 1 1meg
meas ac gain_db find vdb(out) at=10
meas ac drain_gain_db find vdb(drain) at=10
.endc
.end
