loop: phase margin of the reset loop, broken at the reset switch of channel 0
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

xpd0 in0 0 photodiode
* deselected inputs lit and held at their clamp: a dark one floats at femtoamperes,
* and the operating point does not converge
ilit1 in1 0 dc 1n
ilit2 in2 0 dc 1n
ilit3 in3 0 dc 1n
xpd1 in1 0 photodiode
xpd2 in2 0 photodiode
xpd3 in3 0 photodiode

* the real reset switch stays open; a copy of it closes the loop through the break
xdut in0 in1 in2 in3 out drain low low low low high high high high high low low low low mlow mmid dvdd avdd 0 indmux_afe
cload out 0 10p
.nodeset v(in0)=0.64 v(return)=0.64 v(drain)=0.64 v(in1)=0.45 v(in2)=0.45 v(in3)=0.45 v(xdut.vclamp)=0.61 v(xdut.pbias)=2.22 v(xdut.pcasc)=1.86 v(xdut.xbias.nbias)=0.56
vclose close 0 {vdd}
xcopy drain return close avdd 0 indmux_tswitch

* the returned side carries the load of the node it replaces
xcr1 return 0 cap_cmim w=57.7u l=57.7u
xcr2 return 0 cap_cmim w=57.7u l=57.7u
xcrw return 0 cparasitic c=200f
xpdr return 0 photodiode

* break: dc through the inductor, ac into the node
lbreak return xdut.xcore.node0 1g
cinject inject xdut.xcore.node0 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
op
* xch0_source is a net of the extracted core alone; the schematic names it xch0.source
let core_source_v = v(xdut.xcore.xch0_source)
print core_source_v
ac dec 20 1 100meg
let loop = -v(return) / v(xdut.xcore.node0)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac dc_gain_db find loop_db at=1
meas ac crossover_hz when loop_db=0
meas ac crossover_deg find loop_deg at=crossover_hz
let phase_margin_deg = 180 + crossover_deg
print phase_margin_deg
.endc
.end
