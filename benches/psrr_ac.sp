psrr_ac: gain from avdd to out of channel 0 during integration, reset open and the node at its auto-zeroed level
.include ../cells/indmux_afe.spice
.include photodiode.spice

vavdd avdd 0 dc {vdd} ac 1
vdvdd dvdd 0 {vdd_d}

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

* the cathode, and through the shutter the node, is held at its auto-zeroed level through
* 1 TH. that is a short at the operating point and 6 Tohm at 1 Hz, several hundred times the
* node's own impedance, so from 1 Hz up the node floats as it does while integrating.
vhold hold 0 dc 0
rhold hold choke 1e15
lhold choke in0 1e12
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
* xch0_source exists in the extracted core alone (the schematic names it xch0.source)
let core_source_v = v(xdut.xcore.xch0_source)
print core_source_v
let zeroed = v(in0)
let out_az = v(out)
print zeroed out_az

alter vhold dc = zeroed
alter rhold = 1m
alter vrst dc = 0
op
let out_open = v(out)
print out_open
ac dec 20 1 10meg
let supply_db = vdb(out)
meas ac supply_1hz_db find supply_db at=1
meas ac supply_1khz_db find supply_db at=1k
meas ac supply_max_db max supply_db
wrdata psrr_ac.txt supply_db
.endc
.end
