mismatch: gain of channels 0 and 1 at their own auto-zeroed points
.include ../cells/indmux_afe.spice
.include photodiode.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd_d}

vhigh high_in 0 {vdd_d}
vlow low_in 0 0
xhigh high high_in dvdd 0 sg13g2_buf_1
xlow low low_in dvdd 0 sg13g2_buf_1
vrst0 rst0_in 0 {vdd_d}
vrow0 row0_in 0 {vdd_d}
vrst1 rst1_in 0 0
vrow1 row1_in 0 0
xrst0 rst0 rst0_in dvdd 0 sg13g2_buf_1
xrow0 row0 row0_in dvdd 0 sg13g2_buf_1
xrst1 rst1 rst1_in dvdd 0 sg13g2_buf_1
xrow1 row1 row1_in dvdd 0 sg13g2_buf_1

vforce0 force0 0 dc 0 ac 1
rforce0 force0 in0 1e13
vforce1 force1 0 dc 0 ac 1
rforce1 force1 in1 1e13
* deselected inputs lit and held at their clamp: a dark one floats at femtoamperes,
* and the operating point does not converge
ilit2 in2 0 dc 1n
ilit3 in3 0 dc 1n
xpd0 in0 0 photodiode
xpd1 in1 0 photodiode
xpd2 in2 0 photodiode
xpd3 in3 0 photodiode

xdut in0 in1 in2 in3 out drain rst0 rst1 low low high high high high row0 row1 low low low dvdd avdd 0 indmux_afe
cload out 0 10p

.control
set num_threads=1
op
* xch0_source is a net of the extracted core alone; the schematic names it xch0.source
let core_source_v = v(xdut.xcore.xch0_source)
print core_source_v
let logic_high = v(dvdd)
set high_value = $&logic_high
let zeroed = v(xdut.xcore.node0)
alter vforce0 dc = zeroed
alter rforce0 = 1
alter vrst0 dc = 0
ac dec 10 1 100
meas ac first_db find vdb(out) at=10
set first_value = $&first_db

alter vforce0 dc = 0
alter rforce0 = 1e13
alter vrst0 dc = 0
alter vrow0 dc = 0
alter vrst1 dc = $high_value
alter vrow1 dc = $high_value
op
let zeroed = v(xdut.xcore.node1)
alter vforce1 dc = zeroed
alter rforce1 = 1
alter vrst1 dc = 0
ac dec 10 1 100
meas ac second_db find vdb(out) at=10

let delta_db = $first_value - second_db
print delta_db
.endc
.end
