recovery_modes: the current at the far end of a gain mode, converted with that mode's volts per charge at 1 nA
.include ../cells/indmux_afe.spice
.include photodiode.spice
.options abstol=1e-15

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd_d}

vhigh high_in 0 {vdd_d}
vlow low_in 0 0
xhigh high high_in dvdd 0 sg13g2_buf_1
xlow low low_in dvdd 0 sg13g2_buf_1
* gain mode, 0 low with 40 nA, 2 high with 25 pA (signoff sim --at mode=2)
.param mode = 0
vmlow mlow_in 0 {mode == 0 ? vdd_d : 0}
vmmid mmid_in 0 {mode == 1 ? vdd_d : 0}
xmlow mlow mlow_in dvdd 0 sg13g2_buf_1
xmmid mmid mmid_in dvdd 0 sg13g2_buf_1

* the edge current and run lengths that its window needs, the dark run spanning the longest window
.param edge = {mode == 0 ? 40n : 25p}
.param edge_stop = {mode == 0 ? 60u : 6.2m}
.param edge_step = {mode == 0 ? 0.02u : 5u}
.param dark_stop = {mode == 0 ? 720u : 6.2m}
.param dark_step = {mode == 0 ? 0.5u : 5u}
.csparam edge={edge}
.csparam edge_stop={edge_stop}
.csparam edge_step={edge_step}
.csparam dark_stop={dark_stop}
.csparam dark_step={dark_step}

vrst rst_in 0 pwl(0 {vdd_d} 20u {vdd_d} 20.002u 0)
xrst rst0 rst_in dvdd 0 sg13g2_buf_1

iphoto in0 0 dc 0
ilit1 in1 0 dc 1n
ilit2 in2 0 dc 1n
ilit3 in3 0 dc 1n
xpd0 in0 0 photodiode
xpd1 in1 0 photodiode
xpd2 in2 0 photodiode
xpd3 in3 0 photodiode

xdut in0 in1 in2 in3 out drain rst0 low low low high high high high high low low low low mlow mmid dvdd avdd 0 indmux_afe
cload out 0 10p

.control
set num_threads=1
save v(out) v(rst0)

alter iphoto dc = 0
tran $&dark_step $&dark_stop 0 $&dark_step
wrdata out_dark.txt v(out) v(rst0)
destroy all

alter iphoto dc = 1n
tran 0.5u 720u 0 0.5u
wrdata out_1n.txt v(out) v(rst0)
destroy all

alter iphoto dc = $&edge
tran $&edge_step $&edge_stop 0 $&edge_step
wrdata out_edge.txt v(out) v(rst0)
.endc
.end
