crosstalk: 10 nA step on deselected channel 1 while channel 0 integrates 1 nA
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

* reset released at 20 us; channel 1 is reset with channel 0 only in the reset-level case
vrst rst_in 0 pwl(0 {vdd_d} 20u {vdd_d} 20.002u 0)
xrst rst0 rst_in dvdd 0 sg13g2_buf_1
venable enable 0 {vdd_d}
xrst1 rst1 rst_in enable dvdd 0 sg13g2_and2_1

* photocurrents; the step on channel 1 comes at reset release
* in the clamp case 10 nA holds channel 1 at its clamp until release, and the base run then
* drops it, so both runs start from the clamp and differ by 10 nA over the window
iphoto in0 0 dc 1n
vscale scale 0 dc 0
vhold hold 0 dc 0
bstep in1 0 I = 10n * (v(scale) + (v(hold) - v(scale)) * (1 - min(max((time - 20u) / 10n, 0), 1)))
* deselected inputs lit and held at their clamp: a dark one floats at femtoamperes,
* and the operating point does not converge
ilit2 in2 0 dc 1n
ilit3 in3 0 dc 1n
xpd0 in0 0 photodiode
xpd1 in1 0 photodiode
xpd2 in2 0 photodiode
xpd3 in3 0 photodiode

xdut in0 in1 in2 in3 out drain rst0 rst1 low low high high high high high low low low low mlow mmid dvdd avdd 0 indmux_afe
cload out 0 10p

.control
set num_threads=1
op
* xch0_source is a net of the extracted core alone; the schematic names it xch0.source
let core_source_v = v(xdut.xcore.xch0_source)
print core_source_v
save v(out) v(rst0) v(xdut.xcore.node1)

alter vscale dc = 0
tran 0.5u 570u 0 0.5u
wrdata out_reset_base.txt v(out) v(rst0)
meas tran reset_start_v find v(xdut.xcore.node1) at=19u
destroy all
alter vscale dc = 1
tran 0.5u 570u 0 0.5u
wrdata out_reset_step.txt v(out) v(rst0)
destroy all

alter venable dc = 0
alter vhold dc = 1
alter vscale dc = 0
tran 0.5u 570u 0 0.5u
wrdata out_clamp_base.txt v(out) v(rst0)
meas tran clamp_start_v find v(xdut.xcore.node1) at=19u
destroy all
alter vscale dc = 1
tran 0.5u 570u 0 0.5u
wrdata out_clamp_step.txt v(out) v(rst0)
.endc
.end
