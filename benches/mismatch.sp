mismatch: gain and volts per charge of the four channels at their own auto-zeroed points
.include ../cells/indmux_afe.spice
.include photodiode.spice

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

* reset and row of each channel through kit buffers, channel 0 first
vrst0 rst0_in 0 {vdd_d}
vrow0 row0_in 0 {vdd_d}
vrst1 rst1_in 0 0
vrow1 row1_in 0 0
vrst2 rst2_in 0 0
vrow2 row2_in 0 0
vrst3 rst3_in 0 0
vrow3 row3_in 0 0
xrst0 rst0 rst0_in dvdd 0 sg13g2_buf_1
xrow0 row0 row0_in dvdd 0 sg13g2_buf_1
xrst1 rst1 rst1_in dvdd 0 sg13g2_buf_1
xrow1 row1 row1_in dvdd 0 sg13g2_buf_1
xrst2 rst2 rst2_in dvdd 0 sg13g2_buf_1
xrow2 row2 row2_in dvdd 0 sg13g2_buf_1
xrst3 rst3 rst3_in dvdd 0 sg13g2_buf_1
xrow3 row3 row3_in dvdd 0 sg13g2_buf_1

* each input is forced for the gain and driven by a current for the volts per charge
* deselected inputs lit and held at their clamp: a dark one floats at femtoamperes,
* and the operating point does not converge
vforce0 force0 0 dc 0 ac 0
rforce0 force0 in0 1e13
ilight0 in0 0 dc 0 ac 0
vforce1 force1 0 dc 0 ac 0
rforce1 force1 in1 1e13
ilight1 in1 0 dc 1n ac 0
vforce2 force2 0 dc 0 ac 0
rforce2 force2 in2 1e13
ilight2 in2 0 dc 1n ac 0
vforce3 force3 0 dc 0 ac 0
rforce3 force3 in3 1e13
ilight3 in3 0 dc 1n ac 0
xpd0 in0 0 photodiode
xpd1 in1 0 photodiode
xpd2 in2 0 photodiode
xpd3 in3 0 photodiode

xdut in0 in1 in2 in3 out drain rst0 rst1 rst2 rst3 high high high high row0 row1 row2 row3 low mlow mmid dvdd avdd 0 indmux_afe
cload out 0 10p

.control
set num_threads=1
op
* xch0_source is a net of the extracted core alone; the schematic names it xch0.source
let core_source_v = v(xdut.xcore.xch0_source)
print core_source_v
let logic_high = v(dvdd)
set high_value = $&logic_high

foreach ch 0 1 2 3
  * this channel alone selected, its reset closed
  alter ilight$ch dc = 0
  alter vrst$ch dc = $high_value
  alter vrow$ch dc = $high_value
  op
  let zeroed = v(xdut.xcore.node$ch)

  * gain, node forced at its auto-zeroed level
  alter vforce$ch dc = $&zeroed
  alter rforce$ch = 1
  alter vforce$ch ac = 1
  alter vrst$ch dc = 0
  ac dec 10 1 100
  meas ac gain$ch find vdb(out) at=10
  set gainplot$ch = $curplot

  * volts per charge, node held only by the large resistance
  * 1 GOhm rather than the 1e13 of the op, through which the 20 fA dark current would pull the
  * node 0.2 V off its auto-zeroed level. with C_T near 13 pF its pole lies near 12 Hz, so K is read at 1 kHz.
  alter rforce$ch = 1e9
  alter vforce$ch ac = 0
  alter ilight$ch ac = 1
  ac dec 10 100 10k
  meas ac transfer$ch find vm(out) at=1k
  set chargeplot$ch = $curplot

  * back to deselected and lit
  * only the sources that change are altered, because an operating point after a needless
  * toggle of the row sources fell back to a transient one.
  alter vforce$ch dc = 0
  alter rforce$ch = 1e13
  alter ilight$ch ac = 0
  alter ilight$ch dc = 1e-9
  alter vrow$ch dc = 0
end

* figures read back from each channel's own plot, since a string copy keeps six digits
let gain_0_db = {$gainplot0}.gain0
let gain_1_db = {$gainplot1}.gain1
let gain_2_db = {$gainplot2}.gain2
let gain_3_db = {$gainplot3}.gain3
let delta_db = gain_0_db - gain_1_db
let gains = vector(4)
let gains[0] = gain_0_db
let gains[1] = gain_1_db
let gains[2] = gain_2_db
let gains[3] = gain_3_db
let worst_pair_db = vecmax(gains) - vecmin(gains)

let volts_per_nc_0 = {$chargeplot0}.transfer0 * 2 * pi * 1e3 * 1e-9
let volts_per_nc_1 = {$chargeplot1}.transfer1 * 2 * pi * 1e3 * 1e-9
let volts_per_nc_2 = {$chargeplot2}.transfer2 * 2 * pi * 1e3 * 1e-9
let volts_per_nc_3 = {$chargeplot3}.transfer3 * 2 * pi * 1e3 * 1e-9
let charges = vector(4)
let charges[0] = volts_per_nc_0
let charges[1] = volts_per_nc_1
let charges[2] = volts_per_nc_2
let charges[3] = volts_per_nc_3
let volts_per_nc_spread_pct = 100 * (vecmax(charges) - vecmin(charges)) / mean(charges)

print gain_0_db gain_1_db gain_2_db gain_3_db
print worst_pair_db
print volts_per_nc_0 volts_per_nc_1 volts_per_nc_2 volts_per_nc_3
print volts_per_nc_spread_pct
print delta_db
.endc
.end
